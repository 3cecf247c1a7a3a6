"""Time-walk with the code chosen at 27 C"""

import os

from measure import MeasurementError
from measure.records import figure, run
from measure.search import bisect
from measure.trial import Channel
from measure.trim import TARGET, code_for

RESOLUTION = 10.0
MIDDLE = 16
BRACKET = (500.0, 4000.0)
# nominal trim step in electrons, from the threshold bench at typical (span over 31)
LSB = 54.0
SMALL, LARGE = 1700.0, 20000.0


def main():
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    channel = Channel(vdd, temp)
    try:
        # Choose the code at 27 C and 1.8 V on this process, as a chip is tuned once
        middle = bisect(channel.fires(MIDDLE, vdd=1.8, temp=27.0), *BRACKET, RESOLUTION)
        code = code_for(TARGET, middle, LSB, MIDDLE)

        # Fire at this corner's supply and temperature
        small = channel.fire(SMALL, code)
        large = channel.fire(LARGE, code)
    finally:
        channel.close()
    for charge, delay in ((SMALL, small), (LARGE, large)):
        if delay is None:
            raise MeasurementError(f"the channel did not fire at {charge:g} e with code {code}")

    print(figure("tuned_code", code))
    print(figure("delay_small_ns", small * 1e9))
    print(figure("delay_large_ns", large * 1e9))
    print(figure("walk_ns", (small - large) * 1e9))


if __name__ == "__main__":
    run(main)
