"""Trim of one mismatch sample"""

import os

from measure import MeasurementError
from measure.records import figure, run
from measure.search import BracketError, bisect
from measure.trial import Channel
from measure.trim import TARGET, code_for

RESOLUTION = 10.0
MIDDLE = 16
UNTUNED = (300.0, 3500.0)
# nominal trim step in electrons, from the threshold bench at typical (span over 31)
LSB = 54.0
# tuned searches start within this many electrons of the target
NARROW = 300.0
# and fall back to the whole range for a sample that drifts further
WIDE = (200.0, 3500.0)


def main():
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    channel = Channel(vdd, temp)
    try:
        # Untuned threshold at the middle code
        untuned = bisect(channel.fires(MIDDLE), *UNTUNED, RESOLUTION)
        code = code_for(TARGET, untuned, LSB, MIDDLE)
        print(f"code {code} chosen at {temp:g} C", flush=True)

        # Check the chosen code once, unless it was clipped at an end of the range
        if 0 < code < 31 and channel.fire(TARGET + NARROW, code) is None:
            raise MeasurementError(f"code {code} does not fire at {TARGET + NARROW:g} e")

        # Keep the code at both ends of the temperature range
        tuned = {}
        for name, cold_or_hot in (("cold", -40.0), ("hot", 80.0)):
            fires = channel.fires(code, temp=cold_or_hot)
            try:
                tuned[name] = bisect(fires, TARGET - NARROW, TARGET + NARROW, RESOLUTION)
            except BracketError as error:
                print(f"{error}; searching the whole range", flush=True)
                tuned[name] = bisect(fires, *WIDE, RESOLUTION)
    finally:
        channel.close()

    print(figure("untuned_e", untuned))
    print(figure("trim_code", code))
    print(figure("tuned_cold_e", tuned["cold"]))
    print(figure("tuned_hot_e", tuned["hot"]))
    print(figure("trials", channel.trials))


if __name__ == "__main__":
    run(main)
