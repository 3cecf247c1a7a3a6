"""Hit pulses after a slow crossing, from the crossing bench's record."""

from pathlib import Path

import numpy as np

from . import MeasurementError
from .edges import Misfire, rising_edges
from .records import figure, printed, read_table, run, run_folder

# hit must be low this long before the edge, and over this last part of the record
QUIET = 10e-6
SETTLED = 50e-6


def pulses(time, hit, edge, level, quiet=QUIET, settled=SETTLED):
    """Rising edges of hit after the edge, with hit low before it and low again at the end."""
    time, hit = np.asarray(time, float), np.asarray(hit, float)
    if len(time) != len(hit) or len(time) < 2:
        raise MeasurementError("a waveform needs two or more points, with a time for each")
    if time[0] > edge - quiet or time[-1] < edge + settled:
        raise MeasurementError(f"the record from {time[0]:.4g} s to {time[-1]:.4g} s does not cover the quiet time and the settling")
    before = (time >= edge - quiet) & (time <= edge)
    if np.any(hit[before] >= level):
        raise Misfire("hit was high before the edge")
    if np.any(hit[time >= time[-1] - settled] >= level):
        raise MeasurementError("hit is still high at the end of the record, so its pulses can't be counted")
    edges = rising_edges(time, hit, level)
    return int(np.count_nonzero(edges > edge))


def main(folder):
    folder = Path(folder)
    time, columns = read_table(folder / "crossing.txt", ("hit", "vdda"))
    level = 0.5 * float(np.median(columns["vdda"]))
    print(figure("pulses", pulses(time, columns["hit"], printed(folder / "run.log", "edge_start"), level)))


if __name__ == "__main__":
    run(lambda: main(run_folder()))
