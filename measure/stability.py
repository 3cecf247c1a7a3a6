"""Loop gain by Middlebrook's double injection at one break."""

from pathlib import Path

import numpy as np

from . import MeasurementError
from .loop import phase_margin
from .records import read_table

# The probe is a voltage source in series at the break, positive toward the loop's input side, and a current
# source driving one ampere into that side. The first run drives the voltage, the second the current.


def return_ratio(driver_voltage, input_voltage, probe_current):
    """Loop gain T from the voltages either side of the break under voltage injection, and the current through
    the voltage probe toward the driver side under a unit current injection.

    With Tv = -v(driver)/v(input) and Ti = i(driver side)/i(input side), T = (Tv Ti - 1)/(Tv + Ti + 2), which holds
    whatever the impedances either side of the break.
    """
    driver_voltage, input_voltage = np.asarray(driver_voltage, complex), np.asarray(input_voltage, complex)
    probe_current = np.asarray(probe_current, complex)
    if not len(driver_voltage) == len(input_voltage) == len(probe_current) or len(driver_voltage) < 2:
        raise MeasurementError("the injection records must hold the same frequencies, two or more")
    if np.any(input_voltage == 0) or np.any(probe_current == 1):
        raise MeasurementError("an injection record holds a zero where the loop must respond")
    voltage_ratio = -driver_voltage / input_voltage
    current_ratio = probe_current / (1 - probe_current)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def read_injections(folder, name):
    """The two AC records of one break and operating point: NAME_voltage.txt and NAME_current.txt."""
    folder = Path(folder)
    frequency, voltage = read_table(folder / f"{name}_voltage.txt", ("driver_real", "driver_imag", "input_real", "input_imag"))
    current_frequency, current = read_table(folder / f"{name}_current.txt", ("probe_real", "probe_imag"))
    if len(frequency) != len(current_frequency) or not np.allclose(frequency, current_frequency, rtol=1e-9):
        raise MeasurementError(f"{name}: the voltage and current injections were swept over different frequencies")
    return frequency, voltage["driver_real"] + 1j * voltage["driver_imag"], voltage["input_real"] + 1j * voltage["input_imag"], \
        current["probe_real"] + 1j * current["probe_imag"]


def margin(folder, name):
    """Phase margin in degrees, unity-gain frequency and low-frequency loop gain of one break."""
    frequency, driver, loop_input, probe = read_injections(folder, name)
    gain = return_ratio(driver, loop_input, probe)
    if not gain[0].real > 1:
        raise MeasurementError(f"{name}: the loop gain at {frequency[0]:g} Hz is {gain[0]:.3g}, not a negative feedback loop with gain")
    degrees, crossing = phase_margin(frequency, gain)
    return degrees, crossing, float(abs(gain[0]))

