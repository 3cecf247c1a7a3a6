"""Time-walk with the code chosen at 27 C"""

import os

from measure import MeasurementError, nominal
from measure.records import figure, run
from measure.trial import Channel
from measure.trim import ClippedCode, tune

SMALL, LARGE = 1700.0, 20000.0
TUNING = {"temp": 27.0, "vdd": 1.8}
# time step of the two timed trials
TIMING_STEP = 1e-9


def main():
    vdd, temp, process = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]), os.environ["SIGNOFF_PROCESS"]
    channel = Channel(vdd, temp)
    try:
        # Choose the code at 27 C and 1.8 V on this process, as a chip is tuned once
        try:
            code, tuned = tune(lambda code, guess, width: channel.threshold(code, guess, width, **TUNING),
                               nominal=nominal.thresholds(process, **TUNING),
                               fires=lambda code, charge: channel.fire(charge, code, **TUNING) is not None)
        except ClippedCode as clipped:
            print(figure("clipped_code", clipped.code))
            raise
        print(f"code {code} tuned to {tuned:.0f} e", flush=True)
        print(figure("range_setting", channel.conditions["setting"]))
        print(figure("tuned_code", code))
        print(figure("tuned_threshold_e", tuned))

        # Fire at this corner's supply and temperature
        small = channel.fire(SMALL, code, step=TIMING_STEP)
        large = channel.fire(LARGE, code, step=TIMING_STEP)
    finally:
        channel.close()
    for charge, delay in ((SMALL, small), (LARGE, large)):
        if delay is None:
            raise MeasurementError(f"the channel did not fire at {charge:g} e with code {code}")

    print(figure("delay_small_ns", small * 1e9))
    print(figure("delay_large_ns", large * 1e9))
    print(figure("walk_ns", (small - large) * 1e9))
    print(figure("trials", channel.trials))


if __name__ == "__main__":
    run(main)
