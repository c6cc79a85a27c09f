# ------------------------------------------------------------------
# test_array_bias_loop.py   broken-loop copies of the array bias cells
# ------------------------------------------------------------------

import pytest

from cestdc.benches.array_bias_loop import loop_cells
from cestdc.spice import ROOT, SimulationError


def netlist():
    return (ROOT / "cells/array_bias.sp").read_text() + (ROOT / "cells/bias_mirror.sp").read_text()


def devices(text, subckt):
    block = text.split(f".subckt {subckt} ")[1].split(".ends")[0]
    return {line.split()[0]: line.split() for line in block.splitlines()[1:] if line.startswith("X")}


def test_only_the_servo_inputs_move():
    copy = loop_cells(netlist())
    moved = devices(copy, "array_bias_loop")
    plain = devices(netlist(), "array_bias")
    changed = sorted(name for name in plain if plain[name] != moved[name])
    assert changed == ["XNA", "XPA"]
    assert moved["XNA"][2] == "VBNS" and moved["XPA"][2] == "VBPS"
    assert moved["XND"][2] == "VBN"


def test_the_servo_gets_its_own_supply():
    mirror = devices(loop_cells(netlist()), "bias_mirror_loop")
    assert mirror["XAB"][1:] == ["VBN_R", "VBP_R", "PBIAS", "VBN", "VBP", "VDDA", "VSS",
                                 "VBNS", "VBPS", "array_bias_loop"]


def test_a_second_input_on_vbn_is_refused():
    text = netlist().replace(".ends array_bias", "XEXTRA a VBN b VSS sg13_lv_nmos w=1u l=1u\n.ends array_bias")
    with pytest.raises(SimulationError):
        loop_cells(text)
