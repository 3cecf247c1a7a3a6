"""ENC tests"""

import numpy as np
import pytest

from measure import ELECTRON, MeasurementError
from measure.enc import enc, peak_gain, rms


def test_white_noise_integrates_to_density_times_root_band():
    frequency = np.logspace(2, 10, 161)
    density = np.full_like(frequency, 3e-9)
    assert rms(frequency, density) == pytest.approx(3e-9 * np.sqrt(1e10 - 1e2), rel=1e-3)


def test_single_pole_noise_band():
    # Noise through one pole integrates to density times root(pi/2 * corner)
    frequency = np.logspace(0, 12, 4001)
    corner = 1e6
    density = 2e-9 / np.sqrt(1 + (frequency / corner) ** 2)
    assert rms(frequency, density) == pytest.approx(2e-9 * np.sqrt(np.pi / 2 * corner), rel=0.01)


def pulse_record(amplitude, baseline=0.8):
    time = np.linspace(0, 1e-6, 2001)
    shape = np.where(time > 300e-9, (time - 300e-9) / 20e-9 * np.exp(1 - (time - 300e-9) / 20e-9), 0)
    return time, baseline + amplitude * shape


def test_peak_gain_per_electron():
    time, signal = pulse_record(5e-3)
    assert peak_gain(time, signal, 500, 300e-9) == pytest.approx(1e-5, rel=1e-3)


def test_a_flipped_pulse_gives_no_gain():
    time, signal = pulse_record(-5e-3)
    with pytest.raises(MeasurementError, match="did not rise"):
        peak_gain(time, signal, 500, 300e-9)


def test_enc_is_rms_over_gain():
    frequency = np.logspace(2, 9, 141)
    density = np.full_like(frequency, 1e-9)
    noise = 1e-9 * np.sqrt(1e9 - 1e2)
    assert enc(frequency, density, 2e-5) == pytest.approx(noise / 2e-5, rel=1e-3)


def test_charge_amplifier_example():
    # 9 fF feedback gives 17.8 uV an electron; 2.67 mV rms of noise is then 150 e
    gain = ELECTRON / 9e-15
    frequency = np.array([1e6, 2e6])
    density = np.full(2, 150 * gain / 1e3)
    assert enc(frequency, density, gain) == pytest.approx(150, rel=1e-6)


@pytest.mark.parametrize("frequency, density", [
    ([1e3, 1e2, 1e4], [1, 1, 1]),
    ([0, 1e2, 1e4], [1, 1, 1]),
    ([1e2, 1e3, 1e4], [1, -1, 1]),
    ([1e2, 1e3, 1e4], [1, np.nan, 1]),
    ([1e2, 1e3], [1, 1, 1]),
    ([1e2], [1]),
])
def test_garbled_spectrum_fails(frequency, density):
    with pytest.raises(MeasurementError):
        rms(frequency, density)


@pytest.mark.parametrize("gain", [0.0, -1e-5, float("nan")])
def test_gain_must_be_positive(gain):
    with pytest.raises(MeasurementError):
        enc([1e2, 1e3], [1e-9, 1e-9], gain)
