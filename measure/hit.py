"""ToT count of one hit, from the hit bench's record."""

from pathlib import Path

import numpy as np

from . import MeasurementError
from .edges import firing_time, rising_edges
from .records import figure, printed, read_table, run, run_folder

BITS = ("tot0", "tot1", "tot2", "tot3")


def count(time, hit, valid, bits, injection, level):
    """The count that the counter latched for the one hit after the injection."""
    if firing_time(time, hit, injection, level) is None:
        raise MeasurementError("hit never rose after the injection")
    pulses = rising_edges(time, valid, level)
    pulses = pulses[pulses > injection]
    if len(pulses) != 1:
        raise MeasurementError(f"valid rose {len(pulses)} times after the injection, not once")
    # Read the count in the middle of the valid cycle, since tot changes on the same edge as valid
    moment = pulses[0] + 10e-9
    if moment > time[-1]:
        raise MeasurementError("the record ends inside the valid cycle")
    return sum(int(np.interp(moment, time, bit) >= level) << place for place, bit in enumerate(bits))


def injection_time(log):
    """The injection time that the deck printed as 'injection = seconds'."""
    return printed(log, "injection")


def main(folder):
    folder = Path(folder)
    time, columns = read_table(folder / "hit.txt", ("hit", "valid", "vdda") + BITS)
    level = 0.5 * float(np.median(columns["vdda"]))
    injection = injection_time(folder / "run.log")
    tot = count(time, columns["hit"], columns["valid"], [columns[name] for name in BITS], injection, level)
    print(figure("tot_counts", tot))


if __name__ == "__main__":
    run(lambda: main(run_folder()))
