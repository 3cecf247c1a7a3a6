"""Time-walk with the code chosen at 27 C"""

import os

from measure import MeasurementError
from measure.records import figure, run
from measure.trial import Channel
from measure.trim import ClippedCode, tune

SMALL, LARGE = 1700.0, 20000.0


def main():
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    channel = Channel(vdd, temp)
    try:
        # Choose the code at 27 C and 1.8 V on this process, as a chip is tuned once
        try:
            code, tuned = tune(lambda code, guess: channel.threshold(code, guess, vdd=1.8, temp=27.0))
        except ClippedCode as clipped:
            print(figure("clipped_code", clipped.code))
            raise
        print(f"code {code} tuned to {tuned:.0f} e", flush=True)

        # Fire at this corner's supply and temperature
        small = channel.fire(SMALL, code)
        large = channel.fire(LARGE, code)
    finally:
        channel.close()
    for charge, delay in ((SMALL, small), (LARGE, large)):
        if delay is None:
            raise MeasurementError(f"the channel did not fire at {charge:g} e with code {code}")

    print(figure("tuned_code", code))
    print(figure("tuned_threshold_e", tuned))
    print(figure("delay_small_ns", small * 1e9))
    print(figure("delay_large_ns", large * 1e9))
    print(figure("walk_ns", (small - large) * 1e9))
    print(figure("trials", channel.trials))


if __name__ == "__main__":
    run(main)
