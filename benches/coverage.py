"""Trim coverage of one sample at its process"""

import os

from measure import nominal
from measure.records import figure, run
from measure.trial import Channel
from measure.trim import LAST, MIDDLE, NEAR, ClippedCode, tune

TUNING = {"temp": 27.0, "vdd": 1.8}


def main():
    process = os.environ["SIGNOFF_PROCESS"]
    sample = int(os.environ.get("SIGNOFF_SEED") or 0)
    channel = Channel(**TUNING)
    tuning = nominal.thresholds(process, **TUNING)
    try:
        # Tune from the nominal map, as the trim bench does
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

        # Measure the ends of the range on the nominal channel only
        ends = {}
        if not sample:
            for end in (0, LAST):
                print(f"search at code {end}", flush=True)
                ends[end] = channel.threshold(end, tuning[end], NEAR)
    finally:
        channel.close()

    print(figure("range_setting", channel.conditions["setting"]))
    print(figure("untuned_e", untuned[MIDDLE]))
    print(figure("tuned_code", code))
    print(figure("tuned_e", tuned))
    for end, found in ends.items():
        print(figure(f"code{end}_e", found))
    print(figure("trials", channel.trials))


if __name__ == "__main__":
    run(main)
