"""Readiness after power-up, from the ready bench's two records."""

from pathlib import Path

import numpy as np

from . import MeasurementError
from .edges import rising_edges
from .hit import BITS, count
from .records import figure, printed, read_table, run, run_folder

QUIET = 200e-9


def falling_edges(time, value, level):
    return rising_edges(time, -np.asarray(value, float), -level)


def ready_time(time, hit, ramp_end, injection, level, quiet=QUIET):
    """Time after the ramp's end from which hit stays low until the injection."""
    time, hit = np.asarray(time, float), np.asarray(hit, float)
    if len(time) != len(hit) or len(time) < 2:
        raise MeasurementError("a waveform needs two or more points, with a time for each")
    if time[0] > ramp_end or time[-1] <= injection or injection - quiet <= ramp_end:
        raise MeasurementError(f"the record from {time[0]:.4g} s to {time[-1]:.4g} s does not hold the ramp's end and the injection")
    window = (time >= ramp_end) & (time <= injection)
    if np.any(hit[window & (time >= injection - quiet)] >= level):
        raise MeasurementError("hit never settles low before the injection")
    if not np.any(hit[window] >= level):
        return 0.0
    falls = falling_edges(time[window], hit[window], level)
    last = falls.max() if len(falls) else time[window][0]
    return float(max(0.0, last - ramp_end))


def pulse_width(time, hit, injection, level):
    """Width of the one pulse of hit after the injection."""
    rises = rising_edges(time, hit, level)
    falls = falling_edges(time, hit, level)
    rises, falls = rises[rises > injection], falls[falls > injection]
    if len(rises) != 1 or len(falls) != 1 or falls[0] < rises[0]:
        raise MeasurementError(f"hit rose {len(rises)} and fell {len(falls)} times after the injection, not once each")
    return float(falls[0] - rises[0])


def released(time, flag, ramp_end, injection, level):
    """Time after the ramp's end at which the power-up flag fell for the last time before the injection."""
    time, flag = np.asarray(time, float), np.asarray(flag, float)
    if np.interp(injection, time, flag) >= level:
        raise MeasurementError("the power-up flag still holds vbl at vref at the injection")
    window = (time >= ramp_end) & (time <= injection)
    falls = falling_edges(time[window], flag[window], level)
    return float(max(0.0, falls.max() - ramp_end)) if len(falls) else 0.0


def main(folder):
    folder = Path(folder)
    log = folder / "run.log"
    ramp_end, injection, rest_injection = (printed(log, name) for name in ("ramp_end", "injection", "rest_injection"))
    names = ("hit", "valid", "vdda") + BITS
    time, powerup = read_table(folder / "powerup.txt", names + ("xchannel.xcomparator.precharge",))
    rest_time, rest = read_table(folder / "rest.txt", names)
    level = 0.5 * float(np.median(rest["vdda"]))

    ready = ready_time(time, powerup["hit"], ramp_end, injection, level)
    release = released(time, powerup["xchannel.xcomparator.precharge"], ramp_end, injection, level)
    counts = [count(t, record["hit"], record["valid"], [record[name] for name in BITS], start, level)
              for t, record, start in ((time, powerup, injection), (rest_time, rest, rest_injection))]
    widths = [pulse_width(t, record["hit"], start, level)
              for t, record, start in ((time, powerup, injection), (rest_time, rest, rest_injection))]

    print(figure("ready_us", ready * 1e6))
    print(figure("release_us", release * 1e6))
    print(figure("tot_powerup_counts", counts[0]))
    print(figure("tot_rest_counts", counts[1]))
    print(figure("tot_difference_counts", abs(counts[0] - counts[1])))
    print(figure("width_difference_ns", abs(widths[0] - widths[1]) * 1e9))


if __name__ == "__main__":
    run(lambda: main(run_folder()))
