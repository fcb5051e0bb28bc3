import pytest

from measure import loop_break

NETLIST = """* two cells
.subckt amp in out vdd vss
XMIN mid in vss vss sg13_hv_nmos w=1u l=1u
XMFEED out mid vdd vdd sg13_hv_pmos w=2u l=1u
.ends amp
.subckt other a b
XMFEED a b b b sg13_hv_pmos w=1u l=1u
.ends other
"""


def test_gate_moved_and_sources_inside_the_cell():
    text = loop_break.break_gate(NETLIST, "amp", "xmfeed")
    lines = text.splitlines()
    assert "XMFEED out mid_load vdd vdd sg13_hv_pmos w=2u l=1u" in lines
    assert lines.index("vbreak mid mid_load dc 0 ac 0") < lines.index(".ends amp")
    assert lines.index("ibreak 0 mid_load dc 0 ac 0") < lines.index(".ends amp")
    assert "XMFEED a b b b sg13_hv_pmos w=1u l=1u" in lines
    assert text.count("vbreak") == 1


def test_missing_cell_fails():
    with pytest.raises(loop_break.BreakError, match="no subcircuit"):
        loop_break.break_gate(NETLIST, "nokit", "xmfeed")


def test_missing_device_fails():
    with pytest.raises(loop_break.BreakError, match="0 instances"):
        loop_break.break_gate(NETLIST, "amp", "xmout")


def test_repeated_device_fails():
    text = NETLIST.replace(".ends amp", "XMFEED out mid vdd vdd sg13_hv_pmos w=2u l=1u\n.ends amp")
    with pytest.raises(loop_break.BreakError, match="2 instances"):
        loop_break.break_gate(text, "amp", "xmfeed")


def test_deck_puts_the_corner_parameters_last(tmp_path):
    bench = tmp_path / "loop.spice"
    bench.write_text("title line\n.include harness.spice\n.param sel=3\n.control\nop\n.endc\n.end\n")
    header = tmp_path / "header.spice"
    header.write_text(".lib models tt\n.param sel=0\n.param vcc=1.0\n")
    lines = loop_break.deck(bench, header, tmp_path / "cells.spice").splitlines()
    assert lines[0] == "title line"
    assert f".include {tmp_path / 'harness.spice'}" in lines
    assert lines[-3:] == [".param sel=0", ".param vcc=1.0", ".end"]
    assert lines.count(".end") == 1


def test_missing_environment_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert loop_break.main(["--deck", str(tmp_path / "x.spice"), "--cell", "amp", "--device", "xmfeed"]) == 1
