"""Trim of one mismatch sample"""

import os

from measure.records import figure, run
from measure.trial import Channel
from measure.trim import MIDDLE, TARGET, ClippedCode, tune


def main():
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    channel = Channel(vdd, temp)
    try:
        # Choose the code at 27 C from measured thresholds
        untuned = {}

        def threshold(code, guess):
            found = channel.threshold(code, guess)
            if code == MIDDLE:
                untuned["e"] = found
            return found
        try:
            code, tuned = tune(threshold)
        except ClippedCode as clipped:
            print(figure("untuned_e", untuned["e"]))
            print(figure("clipped_code", clipped.code))
            raise
        print(f"code {code} tuned to {tuned:.0f} e at {temp:g} C", flush=True)

        # Keep the code at both ends of the temperature range
        cold = channel.threshold(code, TARGET, temp=-40.0)
        hot = channel.threshold(code, TARGET, temp=80.0)
    finally:
        channel.close()

    print(figure("untuned_e", untuned["e"]))
    print(figure("trim_code", code))
    print(figure("tuned_e", tuned))
    print(figure("tuned_cold_e", cold))
    print(figure("tuned_hot_e", hot))
    print(figure("trials", channel.trials))


if __name__ == "__main__":
    run(main)
