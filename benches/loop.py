"""Loop margins by double injection"""

import math
import subprocess
from pathlib import Path

from measure import MeasurementError
from measure.records import figure, run
from measure.session import FAILURE, signoff_paths
from measure.stability import margin

ROOT = Path(__file__).resolve().parent.parent
SWEEP = "ac dec 40 1 10g"

# Each loop is broken at the gate of the device that closes it: the driver side keeps every load of the net,
# the input side is that gate alone. A device is picked by its drain, gate and source nets in its block.
BREAKS = {
    "amplifier": {"block": "csa", "gate": "in", "drain": "fold", "source": None, "input": "input_gate", "driver": "in"},
    "stage2": {"block": "comparator", "gate": "decision", "drain": "drive", "source": None, "input": "amplifier_gate",
               "driver": "xchannel.xcomparator.decision"},
    "follower": {"block": "comparator", "gate": "vbl", "drain": None, "source": "filter_tail", "input": "follower_gate",
                 "driver": "xchannel.xcomparator.vbl"},
}
INSTANCES = {"csa": "xchannel.xcsa", "comparator": "xchannel.xcomparator"}
# operating points: the rest point at code 16 and, for stage 2, the smallest and largest sink on sum
POINTS = {"amplifier": (16,), "stage2": (0, 16, 31), "follower": (16,)}
FIGURES = {"amplifier": "phase_margin_deg", "stage2": "stage2_margin_deg", "follower": "follower_margin_deg"}


def broken(netlist, loop):
    """The netlist with the loop device's gate moved from its net onto the probe's input side."""
    rule = BREAKS[loop]
    lines, inside, moved = [], False, 0
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1].lower() == rule["block"]
        elif words and words[0].lower() == ".ends":
            inside = False
        elif inside and words and words[0][0].upper() in "XM" and len(words) > 4:
            drain, gate, source = words[1:4]
            # An extracted finger may have its drain and source either way round.
            ends = {drain, source}
            if gate == rule["gate"] and rule["drain"] in (None, *ends) and rule["source"] in (None, *ends):
                words[2] = rule["input"]
                line = " ".join(words)
                moved += 1
        lines.append(line)
    if not moved:
        raise MeasurementError(f"the {rule['block']} has no device that closes the {loop} loop on {rule['gate']}")
    print(f"{loop}: {moved} gate(s) moved onto {rule['input']}", flush=True)
    return "\n".join(lines) + "\n"


def deck(header, cells, loop):
    rule = BREAKS[loop]
    loop_input = f"{INSTANCES[rule['block']]}.{rule['input']}"
    steps = []
    for code in POINTS[loop]:
        name = f"{loop}_code{code}"
        steps += [
            f"alterparam code={code}", "reset",
            "alter @vprobe[acmag] = 1", "alter @iprobe[acmag] = 0", SWEEP,
            f"let driver_real = real(v({rule['driver']}))", f"let driver_imag = imag(v({rule['driver']}))",
            f"let input_real = real(v({loop_input}))", f"let input_imag = imag(v({loop_input}))",
            f"wrdata {name}_voltage.txt driver_real driver_imag input_real input_imag",
            "alter @vprobe[acmag] = 0", "alter @iprobe[acmag] = 1", SWEEP,
            "let probe_real = real(i(vprobe))", "let probe_imag = imag(i(vprobe))",
            f"wrdata {name}_current.txt probe_real probe_imag",
        ]
    return "\n".join([
        f"* {loop.capitalize()} loop by double injection",
        f'.include "{header}"', f'.include "{cells}"',
        *(f'.include "{ROOT / name}"' for name in ("benches/sensor.spice", "benches/channel_supply.spice")),
        "Xsensor in sensor",
        "Xchannel in hit iref b0 b1 b2 b3 b4 range0 range1 vdda 0 channel",
        "Chit hit 0 5f",
        "* probe: voltage in series, positive toward the loop's input side, and current into that side",
        f"Vprobe {loop_input} {rule['driver']} dc 0 ac 1",
        f"Iprobe 0 {loop_input} dc 0 ac 0",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *steps, ".endc", ".end", "",
    ])


def simulate(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    print(f"simulating {path.name}", flush=True)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode or (found := FAILURE.search(log)):
        reason = f"exit {result.returncode}" if result.returncode else found.group(0)
        raise MeasurementError(f"ngspice failed on {path.name} ({reason}); see {name}.log")


def main():
    header, netlist, folder = signoff_paths()
    text = netlist.read_text()
    for loop in BREAKS:
        cells = folder / f"cells_{loop}.spice"
        cells.write_text(broken(text, loop))
        simulate(folder, loop, deck(header, cells, loop))

    for loop, figure_name in FIGURES.items():
        for code in POINTS[loop]:
            degrees, crossing, low = margin(folder, f"{loop}_code{code}")
            print(figure(figure_name, degrees))
            print(figure(f"{loop}_code{code}_unity_khz", crossing * 1e-3))
            print(figure(f"{loop}_code{code}_gain_db", 20 * math.log10(low)))


if __name__ == "__main__":
    run(main)
