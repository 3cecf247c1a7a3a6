"""Krummenacher loop break tests"""

import pytest

from measure import MeasurementError
from measure.krummenacher import joined_lines, open_loop

NETLIST = """* cells
.subckt bias vdda vssa nbias
XMn1 nbias nbias vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4
XMsense_vout sense_vout_load vout tail vssa sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
.subckt csa in vout vref vdda vssa
XMpair1 pair_drain vout tail vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1
XMsense_vout sense_vout_load vout sense_tail vssa
+ sky130_fd_pr__nfet_01v8 w=0.42 l=1
XMsense_vref sense_vref_load vref sense_tail vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1
.ends
"""


def test_continuation_lines_are_joined():
    lines = joined_lines("XMa d g\n+ s b model\nXMb d g s b model\n")
    assert lines == ["XMa d g s b model", "XMb d g s b model"]


def test_only_the_sense_gate_moves():
    print("breaking the loop at the sense gate", flush=True)
    text = open_loop(NETLIST, "csa", "sense_vout_load", "vout", "loop_input")
    lines = text.splitlines()
    assert "XMsense_vout sense_vout_load loop_input sense_tail vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1" in lines
    # the pair unit on vout, and the same device name in another cell, keep their gates
    assert "XMpair1 pair_drain vout tail vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1" in lines
    assert "XMsense_vout sense_vout_load vout tail vssa sky130_fd_pr__nfet_01v8 w=1 l=1" in lines
    assert text.count("loop_input") == 1


def test_a_missing_device_gives_no_netlist():
    with pytest.raises(MeasurementError, match="0 devices"):
        open_loop(NETLIST, "csa", "sense_vout_load", "vref", "loop_input")


def test_two_matching_devices_give_no_netlist():
    doubled = NETLIST.replace("XMsense_vref sense_vref_load vref", "XMsense_vref sense_vout_load vout")
    with pytest.raises(MeasurementError, match="2 devices"):
        open_loop(doubled, "csa", "sense_vout_load", "vout", "loop_input")


def test_a_missing_cell_gives_no_netlist():
    with pytest.raises(MeasurementError, match="0 subcircuits"):
        open_loop(NETLIST, "comparator", "sense_vout_load", "vout", "loop_input")


def test_a_node_name_already_in_use_is_refused():
    with pytest.raises(MeasurementError, match="already uses"):
        open_loop(NETLIST, "csa", "sense_vout_load", "vout", "sense_tail")
