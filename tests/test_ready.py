"""Power-up readiness tests"""

import numpy as np
import pytest

from measure import MeasurementError
from measure.ready import main, pulse_width, ready_time, released

RAMP_END = 1e-6
INJECTION = 251e-6
HIGH = 1.8


def record(spans, length=251.6e-6, step=20e-9):
    """A record, low but for the given spans, with 1 ns edges."""
    time = np.arange(0, length, step)
    value = np.zeros_like(time)
    for rise, fall in spans:
        value = np.maximum(value, HIGH * np.clip(np.minimum((time - rise) / 1e-9, (fall - time) / 1e-9), 0, 1))
    return time, value


def test_ready_at_the_last_fall():
    time, hit = record([(0.6e-6, 28.3e-6), (251.02e-6, 251.19e-6)])
    assert ready_time(time, hit, RAMP_END, INJECTION, 0.9) == pytest.approx(27.3e-6, abs=0.01e-6)


@pytest.mark.parametrize("spans, last", [
    ([(0.6e-6, 28.3e-6), (120e-6, 121e-6)], 120e-6),
    ([(0.6e-6, 5e-6), (60e-6, 140e-6)], 139e-6),
])
def test_a_later_pulse_counts_whichever_is_longer(spans, last):
    time, hit = record(spans)
    assert ready_time(time, hit, RAMP_END, INJECTION, 0.9) == pytest.approx(last, abs=0.03e-6)


def test_low_from_the_ramp_end_gives_zero():
    time, hit = record([(0.2e-6, 0.8e-6)])
    assert ready_time(time, hit, RAMP_END, INJECTION, 0.9) == 0.0


def test_hit_that_never_settles_gives_no_figure():
    time, hit = record([(0.6e-6, 260e-6)])
    with pytest.raises(MeasurementError, match="never settles"):
        ready_time(time, hit, RAMP_END, INJECTION, 0.9)


def test_hit_high_just_before_the_injection_gives_no_figure():
    time, hit = record([(0.6e-6, 28e-6), (250.9e-6, 250.95e-6)])
    with pytest.raises(MeasurementError, match="never settles"):
        ready_time(time, hit, RAMP_END, INJECTION, 0.9)


def test_a_record_ending_before_the_injection_fails():
    time, hit = record([(0.6e-6, 28e-6)], length=200e-6)
    with pytest.raises(MeasurementError, match="does not hold"):
        ready_time(time, hit, RAMP_END, INJECTION, 0.9)


def test_width_of_the_pulse_after_the_injection():
    time, hit = record([(0.6e-6, 28e-6), (251.02e-6, 251.19e-6)], step=0.1e-9)
    assert pulse_width(time, hit, INJECTION, 0.9) == pytest.approx(169e-9, abs=0.1e-9)


def test_a_lost_hit_gives_no_width():
    time, hit = record([(0.6e-6, 28e-6)])
    with pytest.raises(MeasurementError, match="rose 0"):
        pulse_width(time, hit, INJECTION, 0.9)


def test_a_hit_that_never_ends_gives_no_width():
    time, hit = record([(0.6e-6, 28e-6), (251.02e-6, 300e-6)])
    with pytest.raises(MeasurementError, match="fell 0"):
        pulse_width(time, hit, INJECTION, 0.9)


def test_release_time_of_the_flag():
    time, flag = record([(0.9e-6, 25.5e-6)])
    assert released(time, flag, RAMP_END, INJECTION, 0.9) == pytest.approx(24.5e-6, abs=0.01e-6)


def test_a_flag_still_up_at_the_injection_gives_no_figure():
    time, flag = record([(0.9e-6, 300e-6)])
    with pytest.raises(MeasurementError, match="still holds"):
        released(time, flag, RAMP_END, INJECTION, 0.9)


def write_run(folder, powerup_hit, rest_hit, tot=7, step=5e-9):
    """Both records and the log of one ready run, with valid and tot set after each hit."""
    def columns(length, spans, valid_at, flag_spans):
        time = np.arange(0, length, step)
        hit = record(spans, length, step)[1]
        valid = record([(valid_at, valid_at + 25e-9)], length, step)[1]
        bits = [record([(valid_at, length + 1e-6)] if tot >> place & 1 else [], length, step)[1] for place in range(4)]
        flag = record(flag_spans, length, step)[1]
        return time, hit, valid, bits, flag

    header = "time hit valid vdda tot0 tot1 tot2 tot3 xchannel.xcomparator.precharge\n"
    for name, length, spans, valid_at, flags in (
        ("powerup.txt", 251.6e-6, powerup_hit, 251.3e-6, [(0.9e-6, 25.5e-6)]),
        ("rest.txt", 1.9e-6, rest_hit, 1.6e-6, []),
    ):
        time, hit, valid, bits, flag = columns(length, spans, valid_at, flags)
        table = np.column_stack([time, hit, valid, np.full_like(time, HIGH), *bits, flag])
        np.savetxt(folder / name, table, header=header.strip(), comments="")
    (folder / "run.log").write_text("ramp_end = 1e-06\ninjection = 0.000251\nrest_injection = 1.3e-06\n")


def test_the_whole_run_gives_its_figures(tmp_path, capsys):
    write_run(tmp_path, [(0.6e-6, 28.3e-6), (251.02e-6, 251.19e-6)], [(1.32e-6, 1.49e-6)])
    main(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["ready_us"]) == pytest.approx(27.3, abs=0.01)
    assert float(printed["tot_difference_counts"]) == 0
    assert float(printed["width_difference_ns"]) == pytest.approx(0, abs=3)


def test_a_lost_hit_in_the_whole_run_gives_no_figure(tmp_path):
    write_run(tmp_path, [(0.6e-6, 28.3e-6)], [(1.32e-6, 1.49e-6)])
    with pytest.raises(MeasurementError, match="never rose"):
        main(tmp_path)


def test_a_channel_never_ready_in_the_whole_run_gives_no_figure(tmp_path):
    write_run(tmp_path, [(0.6e-6, 251.19e-6)], [(1.32e-6, 1.49e-6)])
    with pytest.raises(MeasurementError, match="never settles"):
        main(tmp_path)
