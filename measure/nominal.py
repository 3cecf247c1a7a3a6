"""The nominal channel's range setting and code map at each process, from the generated range table."""

import csv
import re
from pathlib import Path

from . import MeasurementError
from .trim import code_map

ROOT = Path(__file__).resolve().parent.parent
SETTINGS = ROOT / "benches/range_table.spice"
MAPS = ROOT / "benches/range_table.csv"
COLUMNS = ("process", "temp_c", "vdd_v", "code", "threshold_e")


def setting(process, path=SETTINGS):
    """The range setting of the process's nominal channel."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such range table; make range-table writes it")
    found = re.findall(rf"\brange_{re.escape(process)}\s*=\s*(\S+)", path.read_text())
    if len(found) != 1:
        raise MeasurementError(f"{path}: expected one range setting for the process {process}, found {len(found)}")
    if found[0] not in ("0", "1", "2", "3"):
        raise MeasurementError(f"{path}: the setting {found[0]} of the process {process} is not a 2-bit setting")
    return int(found[0])


def thresholds(process, temp=27.0, vdd=1.8, path=MAPS):
    """The nominal channel's thresholds in electrons at all 32 codes, with its setting, at one temperature and supply."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such code map; make range-table writes it")
    points = {}
    with open(path, newline="") as table:
        rows = csv.DictReader(line for line in table if not line.startswith("#"))
        if tuple(rows.fieldnames or ()) != COLUMNS:
            raise MeasurementError(f"{path}: the columns are {rows.fieldnames}, not {', '.join(COLUMNS)}")
        for row in rows:
            try:
                if row["process"] == process and float(row["temp_c"]) == temp and float(row["vdd_v"]) == vdd:
                    points[int(row["code"])] = float(row["threshold_e"])
            except (TypeError, ValueError):
                raise MeasurementError(f"{path}: the row {list(row.values())} is not a row of numbers") from None
    if not points:
        raise MeasurementError(f"{path}: no code map for the process {process} at {temp:g} C and {vdd:g} V")
    return code_map(points)
