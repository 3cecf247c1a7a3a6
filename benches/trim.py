"""Trim of one mismatch sample"""

import os

from measure import nominal
from measure.records import figure, run
from measure.trial import Channel
from measure.trim import MIDDLE, ClippedCode, tune

TUNING = {"temp": 27.0, "vdd": 1.8}
# conditions at which the code chosen at 27 C and 1.8 V is kept, by figure
KEPT = {"tuned_cold_e": {"temp": -40.0, "vdd": 1.8}, "tuned_hot_e": {"temp": 80.0, "vdd": 1.8},
        "tuned_low_supply_e": {"temp": 27.0, "vdd": 1.62}, "tuned_high_supply_e": {"temp": 27.0, "vdd": 1.98}}
# Each kept threshold starts from the nominal channel's shift, +-60 e, and is found to 20 e, which adds under
# 1 e to a dispersion of 60 e and saves one transient each.
KEPT_WIDTH = 60.0
KEPT_RESOLUTION = 20.0


def main():
    process = os.environ["SIGNOFF_PROCESS"]
    channel = Channel(**TUNING)
    tuning = nominal.thresholds(process, **TUNING)
    try:
        # Choose the code at 27 C and 1.8 V from measured thresholds
        untuned = {}

        def threshold(code, guess, width):
            found = channel.threshold(code, guess, width)
            untuned.setdefault(code, found)
            return found

        try:
            code, tuned = tune(threshold, nominal=tuning, fires=lambda code, charge: channel.fire(charge, code) is not None)
        except ClippedCode as clipped:
            print(figure("untuned_e", untuned[MIDDLE]))
            print(figure("clipped_code", clipped.code))
            raise
        print(f"code {code} tuned to {tuned:.0f} e", flush=True)

        # Keep the code at the ends of the temperature and supply ranges
        kept = {}
        for name, conditions in KEPT.items():
            shift = nominal.thresholds(process, **conditions)[code] - tuning[code]
            kept[name] = channel.threshold(code, tuned + shift, KEPT_WIDTH, KEPT_RESOLUTION, **conditions)
    finally:
        channel.close()

    print(figure("untuned_e", untuned[MIDDLE]))
    print(figure("trim_code", code))
    print(figure("tuned_e", tuned))
    for name, found in kept.items():
        print(figure(name, found))
    print(figure("trials", channel.trials))


if __name__ == "__main__":
    run(main)
