"""Start-up settling time of the bias mirror, from the startup bench's record."""

from pathlib import Path

import numpy as np

from . import MeasurementError
from .records import figure, printed, read_table, run, run_folder

TOLERANCE = 0.05
# the final value is the mean over this last part of the record
FINAL_SHARE = 0.05
# largest change over that part for the current to count as settled
DRIFT = 0.01
# the final current must lie this close to the unit current of the operating point
STARTED = 0.3
# an operating point below this unit current is itself a dead bias
LIVE = 10e-9


def settle_time(time, current, ramp_end, unit, tolerance=TOLERANCE):
    """Time after the ramp's end from which current stays within tolerance of its final value.

    The final value must be the running bias, within STARTED of the unit current at the operating point.
    """
    time, current = np.asarray(time, float), np.asarray(current, float)
    if len(time) < 10 or time[-1] <= ramp_end:
        raise MeasurementError("the record ends before the ramp does")
    if not unit >= LIVE:
        raise MeasurementError(f"the operating point's unit current is {unit:.3g} A: its bias is dead too")
    tail = time >= time[-1] - FINAL_SHARE * (time[-1] - time[0])
    final = current[tail].mean()
    if not abs(final / unit - 1) <= STARTED:
        raise MeasurementError(f"the mirror carries {final:.3g} A at the end, against {unit:.3g} A at the operating point: the bias did not start")
    outside = np.abs(current / final - 1) > tolerance
    if outside[tail].any() or abs(current[tail][-1] - current[tail][0]) > DRIFT * final:
        raise MeasurementError("the mirror current still moves at the end of the record")
    last = time[outside].max() if outside.any() else time[0]
    return max(0.0, float(last - ramp_end))


def main(folder):
    folder = Path(folder)
    time, columns = read_table(folder / "startup.txt", ("fast", "slow"))
    unit = printed(folder / "run.log", "unit_current")
    for name in ("fast", "slow"):
        ramp_end = printed(folder / "run.log", f"{name}_ramp_end")
        print(figure("settle_us", settle_time(time, columns[name], ramp_end, unit) * 1e6))


if __name__ == "__main__":
    run(lambda: main(run_folder()))
