"""Reading what ngspice wrote, and printing figures."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import MeasurementError


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such record")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path}: the record holds no data")
    header = [word.lower() for word in lines[0].split()]
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise MeasurementError(f"{path}:{number}: {len(words)} columns where the header names {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in '{line.strip()[:60]}'") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: the record holds a value that is not finite")
    columns = {}
    for name in names:
        if name.lower() not in header:
            raise MeasurementError(f"{path}: no column {name} (there are {', '.join(header)})")
        columns[name] = table[:, header.index(name.lower())]
    scale = table[:, 0]
    if np.any(np.diff(scale) < 0):
        raise MeasurementError(f"{path}: the scale column does not rise")
    return scale, columns


def figure(name, value):
    """One line 'name = number', as the sign-off reads it."""
    if value is None or not math.isfinite(value):
        raise MeasurementError(f"{name} has no finite value")
    return f"{name} = {value:.6g}"


def printed(log, name):
    """The one value that a deck printed as 'name = number' in its log."""
    log = Path(log)
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log.read_text(errors="replace")) if log.is_file() else []
    if len(found) != 1:
        raise MeasurementError(f"{log}: expected one line '{name} = number', found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise MeasurementError(f"{log}: {name} = {found[0]} is not a number") from None


def run(main, *arguments):
    """Run a script's main, and turn a failed measurement into an error line and a failed exit."""
    try:
        main(*arguments)
    except MeasurementError as error:
        print(f"Error: {error}")
        sys.exit(1)


def run_folder():
    """The folder that a post script reads: its argument, or the sign-off's run folder."""
    if len(sys.argv) > 1:
        return Path(sys.argv[1])
    if "SIGNOFF_DIR" not in os.environ:
        raise MeasurementError("give the run folder, or run this through signoff")
    return Path(os.environ["SIGNOFF_DIR"])
