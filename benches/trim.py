"""Trim of one mismatch sample"""

import os

from measure import MeasurementError
from measure.records import figure, run
from measure.search import bisect
from measure.trial import Channel
from measure.trim import TARGET, code_for

RESOLUTION = 10.0
MIDDLE = 16
UNTUNED = (600.0, 3000.0)
# nominal trim step in electrons, from the threshold bench at typical (span over 31)
LSB = 54.0
# tuned searches stay within this many electrons of the target
NARROW = 150.0


def main():
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    channel = Channel(vdd, temp)
    try:
        # Untuned threshold at the middle code
        untuned = bisect(channel.fires(MIDDLE), *UNTUNED, RESOLUTION)
        code = code_for(TARGET, untuned, LSB, MIDDLE)
        print(f"code {code} chosen at {temp:g} C", flush=True)

        # Check the chosen code once
        if channel.fire(TARGET + NARROW, code) is None:
            raise MeasurementError(f"code {code} does not fire at {TARGET + NARROW:g} e")

        # Keep the code at both ends of the temperature range
        tuned = {}
        for name, cold_or_hot in (("cold", -40.0), ("hot", 80.0)):
            tuned[name] = bisect(channel.fires(code, temp=cold_or_hot), TARGET - NARROW, TARGET + NARROW, RESOLUTION)
    finally:
        channel.close()

    print(figure("untuned_e", untuned))
    print(figure("trim_code", code))
    print(figure("tuned_cold_e", tuned["cold"]))
    print(figure("tuned_hot_e", tuned["hot"]))
    print(figure("trials", channel.trials))


if __name__ == "__main__":
    run(main)
