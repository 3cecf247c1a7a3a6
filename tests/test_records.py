"""Record reading tests"""

import numpy as np
import pytest

from measure import MeasurementError
from measure.records import figure, read_table


def write(path, text):
    path.write_text(text)
    return path


def test_reads_columns_by_name(tmp_path):
    record = write(tmp_path / "r.txt", " time v(hit) valid\n 0 0 1\n 1e-9 1.8 0\n 2e-9 0.9 0\n")
    time, columns = read_table(record, ("valid", "v(hit)"))
    assert np.allclose(time, [0, 1e-9, 2e-9])
    assert np.allclose(columns["v(hit)"], [0, 1.8, 0.9])
    assert np.allclose(columns["valid"], [1, 0, 0])


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such record"):
        read_table(tmp_path / "absent.txt", ("hit",))


@pytest.mark.parametrize("text, message", [
    (" time hit\n 0 0\n 1e-9 x1.8\n 2e-9 0\n", "not a number"),
    (" time hit\n 0 0\n 1e-9\n 2e-9 0\n", "columns"),
    (" time hit\n 0 0\n 1e-9 nan\n 2e-9 0\n", "not finite"),
    (" time hit\n 2e-9 0\n 1e-9 1\n 3e-9 0\n", "does not rise"),
    (" time hit\n", "no data"),
])
def test_garbled_record_fails(tmp_path, text, message):
    with pytest.raises(MeasurementError, match=message):
        read_table(write(tmp_path / "r.txt", text), ("hit",))


def test_absent_column_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no column valid"):
        read_table(write(tmp_path / "r.txt", " time hit\n 0 0\n 1 1\n 2 0\n"), ("valid",))


def test_figure_needs_a_finite_value():
    assert figure("enc_e", 123.4) == "enc_e = 123.4"
    for value in (None, float("nan"), float("inf")):
        with pytest.raises(MeasurementError):
            figure("enc_e", value)
