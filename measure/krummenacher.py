"""Breaking the Krummenacher DC loop at the gate of its sense pair."""

import re

from . import MeasurementError


def joined_lines(text):
    """Netlist lines with SPICE continuation lines joined to the line they continue."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def open_loop(text, cell, drain, gate, node):
    """The netlist with the gate of the one MOS in cell that has this drain and gate moved onto a new node.

    The loop can then be driven at that gate, whose only load is the gate itself, through a series source.
    """
    lines = joined_lines(text)
    inside, found, cells = False, [], 0
    for number, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
            cells += inside
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] in "xm" and len(words) > 5:
            if words[1].lower() == drain.lower() and words[2].lower() == gate.lower():
                found.append(number)
    if cells != 1:
        raise MeasurementError(f"the netlist holds {cells} subcircuits named {cell}, not one")
    if len(found) != 1:
        raise MeasurementError(f"{cell} holds {len(found)} devices with drain {drain} and gate {gate}, not one")
    words = lines[found[0]].split()
    if any(re.fullmatch(re.escape(node), word, re.I) for line in lines for word in line.split()):
        raise MeasurementError(f"the netlist already uses the name {node}")
    words[2] = node
    lines[found[0]] = " ".join(words)
    return "\n".join(lines) + "\n"
