"""ToT count tests"""

import numpy as np
import pytest

from measure import MeasurementError
from measure.edges import Misfire
from measure.hit import count, injection_time

STEP = 0.1e-9
INJECTION = 300e-9
HIGH = 1.8


def level(time, spans):
    value = np.zeros_like(time)
    for rise, fall in spans:
        value = np.maximum(value, HIGH * np.clip(np.minimum((time - rise) / 1e-9, (fall - time) / 1e-9), 0, 1))
    return value


def record(tot, hit_spans=((320e-9, 440e-9),), valid_spans=((525e-9, 550e-9),), changes=525e-9):
    """A hit, a valid pulse, and tot bits that take the value tot on the valid edge."""
    time = np.arange(0, 900e-9, STEP)
    bits = [level(time, [(changes, 2e-6)] if tot >> place & 1 else []) for place in range(4)]
    return time, level(time, hit_spans), level(time, valid_spans), bits


@pytest.mark.parametrize("tot", [1, 3, 5, 8, 12, 15])
def test_count_read_at_the_valid_cycle(tot):
    time, hit, valid, bits = record(tot)
    assert count(time, hit, valid, bits, INJECTION, 0.9) == tot


def test_bit_order_matters():
    time, hit, valid, bits = record(3)
    assert count(time, hit, valid, bits[::-1], INJECTION, 0.9) == 12


def test_firing_twice_gives_no_count():
    time, hit, valid, bits = record(4, hit_spans=((320e-9, 380e-9), (400e-9, 440e-9)))
    with pytest.raises(Misfire):
        count(time, hit, valid, bits, INJECTION, 0.9)


def test_always_high_gives_no_count():
    time, hit, valid, bits = record(4, hit_spans=((0, 2e-6),))
    with pytest.raises(Misfire):
        count(time, hit, valid, bits, INJECTION, 0.9)


def test_never_firing_gives_no_count():
    time, hit, valid, bits = record(4, hit_spans=())
    with pytest.raises(MeasurementError, match="never rose"):
        count(time, hit, valid, bits, INJECTION, 0.9)


@pytest.mark.parametrize("spans", [(), ((525e-9, 550e-9), (700e-9, 725e-9))])
def test_valid_must_pulse_once(spans):
    time, hit, valid, bits = record(4, valid_spans=spans)
    with pytest.raises(MeasurementError, match="valid rose"):
        count(time, hit, valid, bits, INJECTION, 0.9)


def test_injection_time_from_the_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Doing analysis\ninjection = 3.000000e-07\n")
    assert injection_time(log) == pytest.approx(3e-7)


@pytest.mark.parametrize("text", ["", "injection = 3e-07\ninjection = 4e-07\n"])
def test_injection_time_must_be_printed_once(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(MeasurementError):
        injection_time(log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasurementError):
        injection_time(tmp_path / "absent.log")
