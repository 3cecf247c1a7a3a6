"""Recovery measurement tests"""

import numpy as np
import pytest

from measure import MeasurementError
from measure.edges import Misfire
from measure.recovery import departure, falling_edges, large_hit, mean_shift, pulses, rest_value

STEP = 1e-9
INJECTION = 300e-9
HIGH = 1.8
LEVEL = 0.9


def hit_record(spans, length=3e-6):
    """A hit record, low but for the given (rise, fall) spans, with 1 ns edges."""
    time = np.arange(0, length, STEP)
    value = np.zeros_like(time)
    for rise, fall in spans:
        value = np.maximum(value, HIGH * np.clip(np.minimum((time - rise) / 1e-9, (fall - time) / 1e-9), 0, 1))
    return time, value


def test_falling_edge_is_the_mid_level_crossing():
    time, value = hit_record([(400e-9, 700e-9)])
    assert falling_edges(time, value, LEVEL) == pytest.approx([699.5e-9], abs=0.02e-9)


def test_rising_edges_are_not_falling_edges():
    time = np.arange(0, 100e-9, STEP)
    value = np.where(time < 50e-9, 0.0, HIGH)
    assert len(falling_edges(time, value, LEVEL)) == 0


def test_large_hit_gives_its_rise_and_fall():
    print("a large hit from 320 ns to 700 ns", flush=True)
    rise, fall = large_hit(*hit_record([(320e-9, 700e-9)]), INJECTION, LEVEL)
    assert rise == pytest.approx(320.5e-9, abs=0.05e-9)
    assert fall == pytest.approx(699.5e-9, abs=0.05e-9)


def test_a_large_hit_that_never_fires_gives_no_figure():
    with pytest.raises(MeasurementError, match="did not fire"):
        large_hit(*hit_record([]), INJECTION, LEVEL)


def test_a_large_hit_that_never_falls_gives_no_figure():
    with pytest.raises(MeasurementError, match="never fell"):
        large_hit(*hit_record([(320e-9, 5e-6)]), INJECTION, LEVEL)


def test_hit_high_before_the_large_hit_is_a_misfire():
    with pytest.raises(Misfire, match="before"):
        large_hit(*hit_record([(150e-9, 160e-9), (320e-9, 700e-9)]), INJECTION, LEVEL)


def test_a_second_pulse_after_the_large_hit_is_a_misfire():
    # a refire 1.2 us after the large hit ends, where the small hit's window lies
    with pytest.raises(Misfire, match="2 times"):
        large_hit(*hit_record([(320e-9, 700e-9), (1.9e-6, 1.95e-6)]), INJECTION, LEVEL)


def test_a_record_that_misses_the_quiet_time_gives_no_figure():
    time, value = hit_record([(320e-9, 700e-9)])
    with pytest.raises(MeasurementError, match="does not cover"):
        large_hit(time[200:], value[200:], INJECTION, LEVEL)


def test_pulses_counts_only_inside_the_window():
    time, value = hit_record([(320e-9, 700e-9), (1.75e-6, 1.80e-6), (2.5e-6, 2.6e-6)])
    assert pulses(time, value, 1.7e-6, 2.2e-6, LEVEL) == 1
    assert pulses(time, value, 1.7e-6, 2.7e-6, LEVEL) == 2


def test_pulses_counts_a_silent_window_as_zero():
    time, value = hit_record([(320e-9, 700e-9)])
    assert pulses(time, value, 1.7e-6, 2.2e-6, LEVEL) == 0


def test_pulses_counts_a_double_pulse_as_two():
    time, value = hit_record([(1.75e-6, 1.78e-6), (1.82e-6, 1.85e-6)])
    assert pulses(time, value, 1.7e-6, 2.2e-6, LEVEL) == 2


def test_hit_high_where_the_window_starts_is_a_misfire():
    time, value = hit_record([(1.6e-6, 1.8e-6)])
    with pytest.raises(Misfire, match="high"):
        pulses(time, value, 1.7e-6, 2.2e-6, LEVEL)


def test_a_window_outside_the_record_gives_no_figure():
    time, value = hit_record([])
    with pytest.raises(MeasurementError, match="does not cover"):
        pulses(time, value, 2.8e-6, 3.3e-6, LEVEL)


def shifted(values, length=10e-6):
    """A waveform at 2 mV, then stepping through the given (time, value) pairs."""
    time = np.arange(0, length, 10e-9)
    value = np.full_like(time, 2e-3)
    for moment, level in values:
        value[time >= moment] = level
    return time, value


def test_rest_value_is_the_mean_before_the_injection():
    time, value = shifted([(1e-6, 5e-3)])
    assert rest_value(time, value, INJECTION) == pytest.approx(2e-3)


def test_rest_value_needs_points_before_the_injection():
    time, value = shifted([])
    with pytest.raises(MeasurementError, match="too few"):
        rest_value(time[40:], value[40:], INJECTION)


def test_departure_is_measured_from_rest_inside_the_window():
    # a 50 mV excursion before the window does not count; 1.5 mV below rest inside it does
    time, value = shifted([(0.5e-6, 52e-3), (1e-6, 0.5e-3), (3e-6, 2e-3)])
    assert departure(time, value, 2e-3, 2e-6, 8e-6) == pytest.approx(1.5e-3)


def test_departure_takes_the_larger_of_undershoot_and_overshoot():
    print("undershoot and overshoot in both orders", flush=True)
    below_first = shifted([(2e-6, 0.5e-3), (3e-6, 2.7e-3)])
    above_first = shifted([(2e-6, 2.7e-3), (3e-6, 0.5e-3)])
    for time, value in (below_first, above_first):
        assert departure(time, value, 2e-3, 1.5e-6, 8e-6) == pytest.approx(1.5e-3)
    small_below = shifted([(2e-6, 1.5e-3), (3e-6, 3.5e-3)])
    assert departure(*small_below, 2e-3, 1.5e-6, 8e-6) == pytest.approx(1.5e-3)


def test_departure_window_outside_the_record_gives_no_figure():
    time, value = shifted([])
    with pytest.raises(MeasurementError, match="does not cover"):
        departure(time, value, 2e-3, 5e-6, 12e-6)


def test_mean_shift_over_a_window():
    # 1 mV above rest for half the window
    time, value = shifted([(4e-6, 3e-3)])
    assert mean_shift(time, value, 2e-3, 2e-6, 6e-6) == pytest.approx(0.5e-3, rel=0.02)



def test_every_hit_of_the_train_keeps_the_sensor_triangle():
    from benches.recovery import RATE, START, TRAIN, deck_text

    line = next(each for each in deck_text("header", "netlist").splitlines() if each.startswith("Itrain"))
    numbers = line[line.index("(") + 1:line.rindex(")")].split()
    times = [float(word) for word in numbers[2::2]]
    assert len(times) == 3 * TRAIN
    for index in range(TRAIN):
        start, peak, end = times[3 * index:3 * index + 3]
        assert start == pytest.approx(START + index / RATE, abs=1e-12)
        assert peak - start == pytest.approx(0.5e-9, abs=1e-12)
        assert end - start == pytest.approx(2e-9, abs=1e-12)
