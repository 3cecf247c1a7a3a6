"""Krummenacher DC loop margin"""

from pathlib import Path

import numpy as np

from measure.krummenacher import open_loop
from measure.loop import phase_margin
from measure.records import figure, read_table, run
from measure.session import Session, signoff_paths

ROOT = Path(__file__).resolve().parent.parent
# The loop is broken at the gate of the sense pair's vout device, a pure gate load.
CELL, DRAIN, GATE, NODE = "csa", "sense_vout_load", "vout", "loop_input"


def deck_text(header, netlist):
    lines = ["* Krummenacher DC loop gain", f'.include "{header}"', f'.include "{netlist}"']
    lines += [f'.include "{ROOT / name}"' for name in ("benches/sensor.spice", "benches/channel_supply.spice")]
    lines += [
        "Xsensor in sensor",
        "Xchannel in hit iref b0 b1 b2 b3 b4 range0 range1 vdda 0 channel",
        "Chit hit 0 5f",
        "* series injection between vout and the sense gate, 0 V at DC",
        f"Vbreak xchannel.x{CELL}.{NODE} xchannel.vout dc 0 ac 1",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    header, netlist, folder = signoff_paths()
    opened = folder / "cells_open.spice"
    opened.write_text(open_loop(netlist.read_text(errors="replace"), CELL, DRAIN, GATE, NODE))
    deck = folder / "krummenacher.sp"
    deck.write_text(deck_text(header, opened))

    print("loop gain of the Krummenacher DC loop, broken at the sense gate", flush=True)
    with Session(deck, folder, "krummenacher.log") as session:
        session.run([
            "set wr_singlescale", "set wr_vecnames", "ac dec 20 1 1g",
            f"let gain = -v(xchannel.vout) / v(xchannel.x{CELL}.{NODE})",
            "let gain_real = real(gain)", "let gain_imag = imag(gain)",
            "wrdata loop.txt gain_real gain_imag",
        ])
    frequency, columns = read_table(folder / "loop.txt", ("gain_real", "gain_imag"))
    gain = columns["gain_real"] + 1j * columns["gain_imag"]
    margin, crossing = phase_margin(frequency, gain)

    print(figure("krummenacher_margin_deg", margin))
    print(figure("krummenacher_crossing_hz", crossing))
    print(figure("krummenacher_dc_gain_db", 20 * np.log10(abs(gain[0]))))


if __name__ == "__main__":
    run(main)
