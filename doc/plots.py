"""Datasheet plots"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.records import read_table  # noqa: E402

RUNS = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/punzel/spec")
OUT = Path(__file__).resolve().parent


def hit_plot():
    print("plotting the hit at tt", flush=True)
    time, columns = read_table(RUNS / "hit/tt/hit.txt", ("xchannel.vout", "hit", "valid"))
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4))
    top.plot(time * 1e9, columns["xchannel.vout"], color="tab:blue")
    top.set_ylabel("vout (V)")
    bottom.plot(time * 1e9, columns["hit"], label="hit")
    bottom.plot(time * 1e9, columns["valid"], label="valid")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (ns)")
    bottom.legend(loc="upper right")
    top.set_title("6000 e hit at tt, schematic")
    figure.tight_layout()
    figure.savefig(OUT / "hit.png", dpi=90)


def dac_plot():
    print("plotting the DAC at tt and ss_cold", flush=True)
    figure, axes = plt.subplots(figsize=(6, 3.5))
    for corner in ("tt", "ss_cold"):
        codes, columns = read_table(RUNS / f"dac/{corner}/dac.txt", ("code_index", "sink"))
        axes.plot(codes, (columns["sink"] - columns["sink"][0]) * 1e9, marker=".", label=corner)
    axes.set_xlabel("code")
    axes.set_ylabel("sink above code 0 (nA)")
    axes.set_title("Trim DAC, schematic")
    axes.legend()
    figure.tight_layout()
    figure.savefig(OUT / "dac.png", dpi=90)


if __name__ == "__main__":
    hit_plot()
    dac_plot()
