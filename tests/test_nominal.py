"""Range table tests"""

from pathlib import Path

import pytest

from measure import MeasurementError
from measure.nominal import setting, thresholds

CASES = Path(__file__).resolve().parent / "cases"


@pytest.mark.parametrize("process, expected", [("tt", 1), ("ss", 2), ("ff", 0), ("sf", 3)])
def test_each_process_reads_its_own_setting(process, expected):
    assert setting(process, CASES / "range_table.spice") == expected


def test_a_setting_outside_two_bits_is_refused():
    with pytest.raises(MeasurementError, match="2-bit"):
        setting("fs", CASES / "range_table.spice")


def test_a_process_missing_from_the_table_is_refused():
    with pytest.raises(MeasurementError, match="found 0"):
        setting("xx", CASES / "range_table.spice")


def test_a_missing_table_is_refused():
    with pytest.raises(MeasurementError, match="make range-table"):
        setting("tt", CASES / "no_such_table.spice")


def test_the_map_of_one_condition_is_interpolated():
    values = thresholds("tt", path=CASES / "range_table.csv")
    assert values[0] == pytest.approx(360.0)
    assert values[8] == pytest.approx(950.0)
    assert values[16] == pytest.approx(1540.0)
    assert values[31] == pytest.approx(2660.0)


def test_the_cold_map_is_not_the_warm_one():
    cold = thresholds("tt", temp=-40.0, path=CASES / "range_table.csv")
    assert cold[31] == pytest.approx(2800.0)
    assert cold[16] == pytest.approx(380.0 + 16 * 2420.0 / 31)


def test_a_condition_missing_from_the_map_is_refused():
    with pytest.raises(MeasurementError, match="no code map"):
        thresholds("tt", vdd=1.62, path=CASES / "range_table.csv")
    with pytest.raises(MeasurementError, match="no code map"):
        thresholds("ff", path=CASES / "range_table.csv")


def test_a_garbled_row_is_refused():
    with pytest.raises(MeasurementError, match="not a row of numbers"):
        thresholds("tt", path=CASES / "range_table_garbled.csv")


def test_a_table_with_other_columns_is_refused():
    with pytest.raises(MeasurementError, match="columns"):
        thresholds("tt", path=CASES / "range_table_columns.csv")
