import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import core  # noqa: E402
from sensor import BenchError  # noqa: E402


@pytest.mark.parametrize("temp,vdd,vptat,vcas", [(37.0, 1.2, 0.3, 0.78), (0.0, 0.9, 0.26422, 0.48),
                                                  (70.0, 1.32, 0.33193, 0.90)])
def test_bench_levels_known(temp, vdd, vptat, vcas):
    level, cascode = core.bench_levels(temp, vdd)
    assert level == pytest.approx(vptat, abs=1e-4)
    assert cascode == pytest.approx(vcas, abs=1e-9)


@pytest.mark.parametrize("periods,ratio", [({0: 1e-3, 1: 4e-3}, 4.0), ({0: 4e-3, 1: 1e-3}, 0.25),
                                           ({0: 40e-3, 1: 152e-3}, 3.8)])
def test_speed_ratio_is_4x_over_1x(periods, ratio):
    assert core.speed_ratio(periods) == pytest.approx(ratio)


@pytest.mark.parametrize("bad", [{0: 0.0, 1: 4e-3}, {0: 1e-3, 1: -4e-3}])
def test_speed_ratio_refuses_a_dead_speed(bad):
    with pytest.raises(BenchError):
        core.speed_ratio(bad)


def test_loop_netlist_holds_the_core_and_the_loop_cells(tmp_path):
    extracted = tmp_path / "cells.spice"
    extracted.write_text(".subckt osc_core VDD VSS\nX6 xbank_ca VSS cap_cmim l=18.3u w=18.3u\n.ends\n")
    text = core.loop_netlist(extracted, tmp_path / "loop.spice").read_text()
    assert text.startswith(".subckt osc_core")
    assert ".subckt toggle" in text and ".subckt out_buf" in text
    with pytest.raises(BenchError):
        core.loop_netlist(tmp_path / "missing.spice", tmp_path / "loop.spice")
