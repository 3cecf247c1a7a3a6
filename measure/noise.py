"""ENC from the noise bench's spectrum and test pulses."""

from pathlib import Path

from . import MeasurementError
from .enc import enc, peak_gain
from .records import figure, printed, read_table, run, run_folder

# gains of the two test pulses may differ this much in the small-signal range
AGREEMENT = 0.05


def small_signal_gain(large, small):
    """The larger pulse's gain per electron, once the smaller pulse's gain agrees with it."""
    if abs(small / large - 1) > AGREEMENT:
        raise MeasurementError(f"the gain is {large:.4g} V/e at one test charge and {small:.4g} V/e at half of it: not small-signal")
    return large


def main(folder):
    folder = Path(folder)
    log = folder / "run.log"
    injection = printed(log, "injection")
    gains = []
    for name in ("large", "small"):
        time, pulse = read_table(folder / f"pulse_{name}.txt", ("sense",))
        gains.append(peak_gain(time, pulse["sense"], printed(log, f"{name}_charge"), injection))
    gain = small_signal_gain(*gains)
    frequency, spectrum = read_table(folder / "spectrum.txt", ("onoise_spectrum",))
    print(figure("gain_uv_per_e", gain * 1e6))
    print(figure("enc_e", enc(frequency, spectrum["onoise_spectrum"], gain)))


if __name__ == "__main__":
    run(lambda: main(run_folder()))
