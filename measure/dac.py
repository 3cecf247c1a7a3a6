"""DAC span, DNL and INL from the dac bench's 32 sink currents."""

from pathlib import Path

import numpy as np

from . import MeasurementError
from .records import figure, read_table, run, run_folder


def linearity(currents):
    """Span in amperes, and the worst DNL and INL in LSB, with the LSB from the end points."""
    currents = np.asarray(currents, float)
    if len(currents) != 32:
        raise MeasurementError(f"a 5-bit DAC has 32 codes, not {len(currents)}")
    span = currents[-1] - currents[0]
    if not span > 0:
        raise MeasurementError(f"the DAC's span is {span:.3g} A: it does not sink more at code 31 than at code 0")
    lsb = span / 31
    dnl = np.abs(np.diff(currents) / lsb - 1)
    inl = np.abs((currents - currents[0]) / lsb - np.arange(32))
    return float(span), float(dnl.max()), float(inl.max())


def main(folder):
    codes, columns = read_table(Path(folder) / "dac.txt", ("code_index", "sink"))
    if not np.array_equal(codes, np.arange(32)):
        raise MeasurementError("dac.txt does not hold codes 0 to 31 in order")
    span, dnl, inl = linearity(columns["sink"])
    print(figure("span_na", span * 1e9))
    print(figure("lsb_na", span / 31 * 1e9))
    print(figure("dnl_lsb", dnl))
    print(figure("inl_lsb", inl))


if __name__ == "__main__":
    run(lambda: main(run_folder()))
