"""Double injection tests"""

import numpy as np
import pytest

from measure import MeasurementError
from measure.loop import phase_margin
from measure.stability import margin, return_ratio

FREQUENCY = np.logspace(3, 10, 281)


def injections(gm, driver_resistance, driver_capacitance, input_resistance, input_capacitance):
    """A transconductor loading the driver side, closed through the break onto the input side.

    Returns the voltages and probe current of both injections and the true loop gain gm Za Zb/(Za + Zb).
    """
    s = 2j * np.pi * FREQUENCY
    driver = driver_resistance / (1 + s * driver_resistance * driver_capacitance)
    loop_input = input_resistance / (1 + s * input_resistance * input_capacitance)
    # voltage injection of 1 V, positive toward the input side: v_input = v_driver + 1
    input_voltage = 1 / (1 + gm * driver + driver / loop_input)
    driver_voltage = input_voltage - 1
    # current injection of 1 A into the joined node: v = 1 / (1/Zb + (1 + gm Zd)/Zd)
    node = 1 / (1 / loop_input + (1 + gm * driver) / driver)
    probe_current = node * (1 + gm * driver) / driver
    return driver_voltage, input_voltage, probe_current, gm * driver * loop_input / (driver + loop_input)


@pytest.mark.parametrize("driver_resistance, input_resistance", [(100e3, 50e3), (1e6, 10e3), (10e3, 1e6)])
def test_recovers_the_loop_gain_whatever_the_impedances(driver_resistance, input_resistance):
    driver, loop_input, probe, true = injections(1e-3, driver_resistance, 1e-12, input_resistance, 2e-12)
    assert np.allclose(return_ratio(driver, loop_input, probe), true, rtol=1e-9)


def test_margin_of_the_recovered_loop():
    driver, loop_input, probe, true = injections(1e-3, 100e3, 1e-12, 50e3, 2e-12)
    assert phase_margin(FREQUENCY, return_ratio(driver, loop_input, probe))[0] == pytest.approx(phase_margin(FREQUENCY, true)[0], abs=0.01)


def test_voltage_injection_alone_is_wrong_here():
    driver, loop_input, probe, true = injections(1e-3, 1e6, 1e-12, 10e3, 2e-12)
    assert not np.allclose(-driver / loop_input, true, rtol=0.1)


def test_a_reversed_probe_current_is_not_the_loop_gain():
    driver, loop_input, probe, true = injections(1e-3, 100e3, 1e-12, 50e3, 2e-12)
    assert not np.allclose(return_ratio(driver, loop_input, -probe), true, rtol=0.1)


def test_swapped_sides_are_not_the_loop_gain():
    driver, loop_input, probe, true = injections(1e-3, 100e3, 1e-12, 50e3, 2e-12)
    assert not np.allclose(return_ratio(loop_input, driver, probe), true, rtol=0.1)


def test_unequal_records_fail():
    driver, loop_input, probe, _ = injections(1e-3, 100e3, 1e-12, 50e3, 2e-12)
    with pytest.raises(MeasurementError, match="same frequencies"):
        return_ratio(driver, loop_input[:-1], probe)


def write(folder, name, driver, loop_input, probe, frequency=FREQUENCY, current_frequency=FREQUENCY):
    np.savetxt(folder / f"{name}_voltage.txt", np.column_stack([frequency, driver.real, driver.imag, loop_input.real, loop_input.imag]),
               header="frequency driver_real driver_imag input_real input_imag", comments="")
    np.savetxt(folder / f"{name}_current.txt", np.column_stack([current_frequency, probe.real, probe.imag]),
               header="frequency probe_real probe_imag", comments="")


def test_margin_from_the_records(tmp_path):
    driver, loop_input, probe, true = injections(1e-3, 100e3, 1e-12, 50e3, 2e-12)
    write(tmp_path, "stage", driver, loop_input, probe)
    degrees, crossing, low = margin(tmp_path, "stage")
    assert degrees == pytest.approx(phase_margin(FREQUENCY, true)[0], abs=0.01)
    assert low == pytest.approx(1e-3 * 100e3 * 50e3 / 150e3, rel=1e-3)


def test_a_loop_without_gain_gives_no_figure(tmp_path):
    driver, loop_input, probe, _ = injections(1e-6, 100e3, 1e-12, 50e3, 2e-12)
    write(tmp_path, "stage", driver, loop_input, probe)
    with pytest.raises(MeasurementError, match="not a negative feedback loop"):
        margin(tmp_path, "stage")


def test_positive_feedback_gives_no_figure(tmp_path):
    driver, loop_input, probe, _ = injections(-1e-3, 100e3, 1e-12, 50e3, 2e-12)
    write(tmp_path, "stage", driver, loop_input, probe)
    with pytest.raises(MeasurementError, match="not a negative feedback loop"):
        margin(tmp_path, "stage")


def test_records_over_different_sweeps_fail(tmp_path):
    driver, loop_input, probe, _ = injections(1e-3, 100e3, 1e-12, 50e3, 2e-12)
    write(tmp_path, "stage", driver, loop_input, probe, current_frequency=FREQUENCY * 1.01)
    with pytest.raises(MeasurementError, match="different frequencies"):
        margin(tmp_path, "stage")


def test_a_missing_record_fails(tmp_path):
    driver, loop_input, probe, _ = injections(1e-3, 100e3, 1e-12, 50e3, 2e-12)
    write(tmp_path, "stage", driver, loop_input, probe)
    (tmp_path / "stage_current.txt").unlink()
    with pytest.raises(MeasurementError, match="no such record"):
        margin(tmp_path, "stage")
