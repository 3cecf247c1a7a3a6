"""ENC from the noise bench's spectrum and test pulse."""

from pathlib import Path

from .enc import enc, peak_gain
from .records import figure, printed, read_table, run, run_folder


def main(folder):
    folder = Path(folder)
    log = folder / "run.log"
    frequency, spectrum = read_table(folder / "spectrum.txt", ("onoise_spectrum",))
    time, pulse = read_table(folder / "pulse.txt", ("sense",))
    gain = peak_gain(time, pulse["sense"], printed(log, "test_charge"), printed(log, "injection"))
    print(figure("enc_e", enc(frequency, spectrum["onoise_spectrum"], gain)))


if __name__ == "__main__":
    run(lambda: main(run_folder()))
