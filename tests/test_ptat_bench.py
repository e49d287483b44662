import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import ptat  # noqa: E402

CELL_TEXT = (ROOT / "cells" / "ptat_gen.spice").read_text()

SMALL = """\
* two-device stand-in
.subckt ptat_gen VDD VSS VPTAT VCAS RDY
xm1 n1 n1 VSS VSS sg13_lv_nmos w=1u l=1u
xm2a n2 n1 n2m VSS sg13_lv_nmos w=2u l=1u $ ratio device
xm2b n2m n1 x VSS sg13_lv_nmos
+ w=2u l=1u
cw1 n1 VSS 2f
.ends
"""


def test_copy_moves_exactly_the_two_gates():
    original = ptat.subckt_lines(CELL_TEXT)
    copy, node = ptat.open_copy(CELL_TEXT)
    copied = ptat.subckt_lines(copy, ptat.OPEN_CELL)
    assert node == "n1"
    assert len(copied) == len(original)
    assert copied[0].split() == [".subckt", ptat.OPEN_CELL, *original[0].split()[2:], ptat.OPEN_GATE]
    moved = []
    for before, after in zip(original[1:], copied[1:]):
        if before == after:
            continue
        old, new = before.split(), after.split()
        changed = [index for index, (a, b) in enumerate(zip(old, new)) if a != b]
        assert len(old) == len(new) and changed == [2], (before, after)
        assert old[2] == "n1" and new[2] == ptat.OPEN_GATE
        moved.append(old[0])
    assert sorted(moved) == ["xm2a", "xm2b"]


def test_copy_of_signoff_style_netlist():
    copy, node = ptat.open_copy(SMALL)
    assert node == "n1"
    lines = copy.splitlines()
    assert lines[2] == f"xm2a n2 {ptat.OPEN_GATE} n2m VSS sg13_lv_nmos w=2u l=1u"
    assert lines[3] == f"xm2b n2m {ptat.OPEN_GATE} x VSS sg13_lv_nmos w=2u l=1u"
    assert lines[1] == "xm1 n1 n1 VSS VSS sg13_lv_nmos w=1u l=1u"


def test_cell_among_other_subcircuits():
    text = ".subckt other a b\nr1 a b 1k\n.ends\n" + SMALL + ".subckt last c\nc1 c 0 1f\n.ends\n"
    copy, _ = ptat.open_copy(text)
    assert copy.splitlines()[0].split()[1] == ptat.OPEN_CELL
    assert "r1 a b 1k" not in copy


@pytest.mark.parametrize("text", [
    "",
    ".subckt other a b\nr1 a b 1k\n.ends\n",
    SMALL.replace(".ends\n", ""),
    SMALL + SMALL,
    SMALL.replace("xm2b n2m n1 x VSS sg13_lv_nmos\n+ w=2u l=1u\n", ""),
    SMALL.replace("xm2b n2m n1 x", "xm2b n2m n3 x"),
    SMALL.replace("xm2a n2 n1 n2m VSS sg13_lv_nmos", "xm2a n2 n1"),
    SMALL.replace("xm1 n1 n1", "xm2a n1 n1"),
    SMALL.replace("VCAS RDY", "VCAS"),
    SMALL.replace("cw1 n1 VSS 2f", "cw1 n1 loop_gate 2f"),
    "+ w=1u\n" + SMALL,
    SMALL.replace("xm1 n1", ".subckt inner a\nxm1 n1"),
])
def test_bad_netlist_fails(text):
    with pytest.raises(ptat.BenchError):
        ptat.open_copy(text)


def test_inner_nodes_leave_out_ports():
    nodes = ptat.inner_nodes(CELL_TEXT)
    assert "n1" in nodes and "x" in nodes and "sd" in nodes
    assert not {"vdd", "vss", "vptat", "vcas", "rdy", "0"} & set(nodes)
    assert ptat.port_nodes(CELL_TEXT) == {"vdd": "vdd", "vss": "0", "vptat": "vptat", "vcas": "vcas", "rdy": "rdy"}


def test_parse_figures():
    text = "noise\nsettle_us = 8.75\nleak_pct = 6.1e-04\ntrdy = 2.2e-04\nvfinal = 3.2e-01 from= 1e-2\n"
    assert ptat.parse_figures(text, ptat.FIGURES) == {"settle_us": 8.75, "leak_pct": 6.1e-4}
    with pytest.raises(ptat.BenchError):
        ptat.parse_figures("leak_pct = 1\nleak_pct = 2\n", ptat.FIGURES)
    with pytest.raises(ptat.BenchError):
        ptat.parse_figures("leak_pct = nope\n", ptat.FIGURES)
    assert ptat.parse_end_state("end_state xdut.n1 0.1693\nend_state vptat 0.32\n") == {"xdut.n1": 0.1693, "vptat": 0.32}
    with pytest.raises(ptat.BenchError):
        ptat.parse_end_state("end_state xdut.n1 abc\n")


def test_failures_in_log():
    assert ptat.failures("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n") == []
    for line in ("Note: Transient op started", "doAnalyses: TRAN:  Timestep too small; time = 1e-3",
                 "tran simulation(s) aborted", "Error: no such vector v(x)"):
        assert ptat.failures(f"ok\n{line}\nok\n") == [line]
    assert ptat.failures("Error: measure  trdy  when(WHEN) : out of interval\n") == []


def test_op_differences():
    cell = {"n1": 0.1693, "n2": 1.0436, "x": 0.025, "vb": 0.8844}
    assert ptat.op_differences(cell, dict(cell)) == {}
    assert ptat.op_differences(cell, {**cell, "n1": 0.1693 * 1.005}) == {}
    assert set(ptat.op_differences(cell, {**cell, "n1": 0.1693 * 1.02})) == {"n1"}
    assert set(ptat.op_differences(cell, {key: value for key, value in cell.items() if key != "x"})) == {"x"}


def test_gate_loads_restore_the_moved_gates():
    state = {"n1": 0.17, "n2": 1.04, "n2m": 0.5, "x": 0.025}
    cards = ptat.gate_loads(CELL_TEXT, state).splitlines()
    assert cards[0].split()[:5] == ["xload_xm2a", "held_n2", "xdut.n1", "held_n2m", "0"]
    assert cards[1].split()[:5] == ["xload_xm2b", "held_n2m", "xdut.n1", "held_x", "0"]
    original = {line.split()[0]: line.split() for line in ptat.subckt_lines(CELL_TEXT)[1:-1]}
    assert cards[0].split()[5:] == original["xm2a"][5:]
    assert cards[1].split()[5:] == original["xm2b"][5:]
    assert sorted(cards[2:]) == ["vheld_n2 held_n2 0 1.04", "vheld_n2m held_n2m 0 0.5", "vheld_x held_x 0 0.025"]
    with pytest.raises(ptat.BenchError):
        ptat.gate_loads(CELL_TEXT, {"n1": 0.17})
