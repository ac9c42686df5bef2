"""Tests of the sequencer's netlist writer (saith.seqnet) on a small netlist of known shape.

The netlist and the kit file are written by the tests: three buffers of a stand-in kit
cell whose SPICE pin order differs from its Liberty order, so a writer that kept Yosys's
order would be caught.
"""

import copy
import json

import pytest

from saith import seqnet

KIT = ".subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X\n.ends\n"
BUF = {"ports": {"X": {"direction": "output", "bits": [2]}, "A": {"direction": "input", "bits": [3]}}}


def design():
    """ready = buf(en), flag = buf(trip), hyst = buf(tforce), warn = buf(wtrip), whyst = buf(en);
    clk is read by nothing."""
    ports = {name: {"direction": "input", "bits": [bit]}
             for name, bit in (("clk", 2), ("en", 3), ("trip", 4), ("tforce", 5), ("wtrip", 9))}
    ports |= {name: {"direction": "output", "bits": [bit]}
              for name, bit in (("ready", 6), ("flag", 7), ("hyst", 8), ("warn", 10), ("whyst", 11))}
    cells = {f"u{n}": {"type": "sky130_fd_sc_hd__buf_1", "connections": {"X": [out], "A": [inp]}}
             for n, (inp, out) in enumerate(((3, 6), (4, 7), (5, 8), (9, 10), (3, 11)))}
    return {"creator": "a test", "modules": {"saith_seq": {"ports": ports, "cells": cells, "netnames": {}},
                                             "sky130_fd_sc_hd__buf_1": BUF}}


def run(tmp_path, netlist):
    (tmp_path / "kit.spice").write_text(KIT)
    (tmp_path / "seq.json").write_text(json.dumps(netlist))
    out = tmp_path / "seq.spice"
    code = seqnet.main([str(tmp_path / "seq.json"), str(out), "--kit", str(tmp_path / "kit.spice")])
    return code, out.read_text() if out.exists() else ""


def test_pins_in_the_kit_order(tmp_path):
    code, text = run(tmp_path, design())
    assert code == 0
    assert ".subckt saith_seq VDD VSS CLK EN TRIP TFORCE WTRIP READY FLAG HYST WARN WHYST\n" in text
    assert "xu0 EN VSS VSS VDD VDD READY sky130_fd_sc_hd__buf_1" in text
    assert "xu1 TRIP VSS VSS VDD VDD FLAG sky130_fd_sc_hd__buf_1" in text
    assert "xu3 WTRIP VSS VSS VDD VDD WARN sky130_fd_sc_hd__buf_1" in text
    assert "* kit cells: sky130_fd_sc_hd__buf_1" in text
    assert ".subckt sky130_fd_sc_hd__buf_1" not in text


def broken(change):
    netlist = copy.deepcopy(design())
    change(netlist["modules"]["saith_seq"])
    return netlist


@pytest.mark.parametrize("change, message", [
    (lambda m: m["cells"]["u0"].update(type="sky130_fd_sc_hd__nokit_1"), "lacks"),
    (lambda m: m["cells"].pop("u1"), "no driver"),
    (lambda m: m["cells"].update(u5={"type": "sky130_fd_sc_hd__buf_1", "connections": {"X": [7], "A": [3]}}), "2 drivers"),
    (lambda m: m["cells"]["u0"]["connections"].pop("A"), "not connected"),
    (lambda m: m["cells"]["u0"]["connections"].update(A=["1"]), "constant"),
    (lambda m: m["ports"].pop("hyst"), "ports"),
])
def test_broken_netlist_fails_and_writes_nothing(tmp_path, capsys, change, message):
    code, text = run(tmp_path, broken(change))
    assert code == 1 and text == ""
    assert message in capsys.readouterr().err


def test_missing_kit_file_fails(tmp_path, capsys):
    (tmp_path / "seq.json").write_text(json.dumps(design()))
    code = seqnet.main([str(tmp_path / "seq.json"), str(tmp_path / "out.spice"), "--kit", str(tmp_path / "absent.spice")])
    assert code == 1 and "cannot read" in capsys.readouterr().err
