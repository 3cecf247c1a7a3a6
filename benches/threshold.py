"""Threshold search"""

import os

from measure.records import figure, run
from measure.search import bisect
from measure.trial import Channel

RESOLUTION = 10.0

# search brackets in electrons, wide enough for every corner
BRACKETS = {0: (200.0, 1500.0), 16: (800.0, 2400.0), 31: (1500.0, 3500.0)}


def main():
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    channel = Channel(vdd, temp)
    try:
        found = {}
        for code, (low, high) in BRACKETS.items():
            print(f"bisection at code {code}", flush=True)
            found[code] = bisect(channel.fires(code), low, high, RESOLUTION)

        # Baseline shift from 10 nA of leakage at 80 C must not move the threshold
        print("bisection at code 16 with 10 nA at 80 C", flush=True)
        leaky = bisect(channel.fires(16, leakage=10e-9, temp=80.0), *BRACKETS[16], RESOLUTION)
    finally:
        channel.close()

    print(figure("threshold_e", found[16]))
    print(figure("threshold_code0_e", found[0]))
    print(figure("threshold_code31_e", found[31]))
    print(figure("span_e", found[31] - found[0]))
    print(figure("lsb_e", (found[31] - found[0]) / 31))
    print(figure("threshold_leak_e", leaky))
    print(figure("trials", channel.trials))


if __name__ == "__main__":
    run(main)
