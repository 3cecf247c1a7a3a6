"""Threshold search"""

import os

from measure import nominal
from measure.records import figure, run
from measure.trial import Channel

CODES = (0, 16, 31)
# Each search starts from the nominal map at 27 C and 1.8 V, +-250 e, and moves to where the corner puts it.
WIDTH = 250.0


def main():
    vdd, temp, process = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]), os.environ["SIGNOFF_PROCESS"]
    channel = Channel(vdd, temp)
    guesses = nominal.thresholds(process)
    try:
        found = {}
        for code in CODES:
            print(f"search at code {code}", flush=True)
            found[code] = channel.threshold(code, guesses[code], WIDTH)

        # Baseline shift from 10 nA of leakage at 80 C must not move the threshold
        print("search at code 16 with 10 nA at 80 C", flush=True)
        leaky = channel.threshold(16, found[16], WIDTH, leakage=10e-9, temp=80.0)
    finally:
        channel.close()

    print(figure("range_setting", channel.conditions["setting"]))
    print(figure("threshold_e", found[16]))
    print(figure("threshold_code0_e", found[0]))
    print(figure("threshold_code31_e", found[31]))
    print(figure("span_e", found[31] - found[0]))
    print(figure("lsb_e", (found[31] - found[0]) / 31))
    print(figure("threshold_leak_e", leaky))
    print(figure("trials", channel.trials))


if __name__ == "__main__":
    run(main)
