import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from sensor import KELVIN, BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases"
STANDINS = CASES / "decks" / "model_standins.spice"
MODEL_STANDIN = CASES / "model" / "model_standin.sv"
MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"
SPICEINIT = Path("/opt/pdk/ihp-sg13g2/libs.tech/ngspice/.spiceinit")

PARAMETERS = model.Parameters(vptat=0.32, vcas=0.78, i_s=360e-12, b_s=5000.0, m_s=0.5,
                              c_eff={0: 540e-15, 1: 2200e-15}, delay={0: 15e-6, 1: 22e-6})


def oscillation(ramp_times, delay, current, vptat=0.3, vdd=1.2, first=700e-6, start=0.0,
                dip=0.0, dip_time=10e-6, points_per_ramp=4000):
    """Ramp, CMP and the current into RAMP of a core whose ramps take the given times.

    Each ramp starts at a rising CMP edge, runs from 16 mV to VPTAT in its ramp time, and
    CMP rises the delay after the crossing and stays high for 5 us. The current dips by a
    share after each swap and recovers with a time constant.
    """
    rises = [first]
    for ramp_time in ramp_times:
        rises.append(rises[-1] + ramp_time + delay)
    stop = rises[-1] + 50e-6
    time = np.linspace(start, stop, points_per_ramp * (len(rises) + 1))
    time = np.union1d(time, np.concatenate([[r - 1e-9, r, r + 20e-9, r + 5e-6, r + 5.001e-6] for r in rises]))
    ramp = np.zeros_like(time)
    cmp = np.zeros_like(time)
    current = np.full_like(time, current)
    for k, rise in enumerate(rises):
        after = time >= rise
        cmp[after & (time < rise + 5e-6)] = vdd
        if k < len(ramp_times):
            span = (time > rise + 20e-9) & (time <= rises[k + 1])
            ramp[span] = 0.016 + (vptat - 0.016) * (time[span] - rise) / ramp_times[k]
            ramp[(time > rise) & (time <= rise + 20e-9)] = vptat
            current[after] *= np.where(time[after] <= rises[k + 1],
                                       1 - dip * np.exp(-(time[after] - rise) / dip_time), 1)
    before = time < first
    ramp[before] = vptat * np.clip((time[before] - start) / (first - start - delay), 0, None)
    return time, ramp, cmp, current, rises


# core measurement

def test_core_figures_known():
    ramp_times = (450e-6, 460e-6)
    time, ramp, cmp, current, rises = oscillation(ramp_times, 15e-6, 360e-12, vptat=0.3)
    core = model.core_figures(time, ramp, cmp, current, 0.3, 0.6)
    assert 1e15 * core.c_eff == pytest.approx(1e15 * 360e-12 * np.mean(ramp_times) / 0.3, rel=1e-4)
    assert core.delay == pytest.approx(15e-6, rel=1e-3)
    assert core.period == pytest.approx(sum(ramp_times) + 30e-6, rel=1e-6)
    assert 1e12 * core.current == pytest.approx(360.0, rel=1e-6)


def test_core_charge_runs_from_the_trip_to_the_crossing():
    # the current dips after each swap; the charge of a ramp includes that dip and leaves
    # out the delay after the crossing
    time, ramp, cmp, current, _ = oscillation((450e-6, 450e-6), 15e-6, 360e-12, dip=0.2)
    core = model.core_figures(time, ramp, cmp, current, 0.3, 0.6)
    charge = 360e-12 * (450e-6 - 0.2 * 10e-6 * (1 - math.exp(-45)))
    assert 1e15 * core.c_eff == pytest.approx(1e15 * charge / 0.3, rel=1e-4)
    assert 1e12 * core.current == pytest.approx(1e12 * charge / 450e-6, rel=1e-4)


def test_core_ignores_trips_before_the_ready_edge():
    time, ramp, cmp, current, _ = oscillation((300e-6, 300e-6, 300e-6), 10e-6, 360e-12,
                                              first=100e-6)
    core = model.core_figures(time, ramp, cmp, current, 0.3, 0.6)
    assert core.period == pytest.approx(620e-6, rel=1e-6)
    assert core.delay == pytest.approx(10e-6, rel=1e-3)


def test_core_failures():
    time, ramp, cmp, current, rises = oscillation((450e-6, 450e-6), 15e-6, 360e-12)
    with pytest.raises(BenchError, match="3 needed"):
        model.core_figures(time, ramp, np.zeros_like(cmp), current, 0.3, 0.6)
    with pytest.raises(BenchError, match="does not charge"):
        model.core_figures(time, ramp, cmp, -current, 0.3, 0.6)
    # a comparator that trips before RAMP reaches VPTAT
    with pytest.raises(BenchError, match="before RAMP reached VPTAT"):
        model.core_figures(time, 0.9 * ramp, cmp, current, 0.3, 0.6)
    # RAMP never reset
    with pytest.raises(BenchError, match="not reset"):
        model.core_figures(time, np.full_like(ramp, 0.31), cmp, current, 0.3, 0.6)
    with pytest.raises(BenchError):
        model.core_figures(np.array([]), np.array([]), np.array([]), np.array([]), 0.3, 0.6)


def test_integral_between_samples():
    time = np.linspace(0, 1, 11)
    assert model.integral(time, 2 * time, 0.05, 0.95) == pytest.approx(0.95**2 - 0.05**2)


# generator and files

def test_settled_levels_known():
    time = np.linspace(0, 4e-3, 4001)
    vptat = 0.32 * (1 - np.exp(-time / 100e-6))
    vcas = np.full_like(time, 0.78)
    ready = np.where(time > 1e-3, 1.2, 0.0)
    level, cas = model.settled_levels(time, vptat, vcas, ready, 1.2)
    assert level == pytest.approx(0.32, rel=1e-6)
    assert cas == pytest.approx(0.78)


def test_settled_levels_failures():
    time = np.linspace(0, 4e-3, 4001)
    vcas = np.full_like(time, 0.78)
    ready = np.where(time > 1e-3, 1.2, 0.0)
    drifting = 0.32 * (1 + 0.01 * time / 4e-3)
    with pytest.raises(BenchError, match="moves"):
        model.settled_levels(time, drifting, vcas, ready, 1.2)
    with pytest.raises(BenchError, match="RDY"):
        model.settled_levels(time, np.full_like(time, 0.32), vcas, np.zeros_like(time), 1.2)
    with pytest.raises(BenchError):
        model.settled_levels(time, np.zeros_like(time), vcas, ready, 1.2)


def test_read_columns(tmp_path):
    good = tmp_path / "good.txt"
    np.savetxt(good, [[t, 0.1, t, 0.2] for t in (0.0, 1e-6, 2e-6)])
    time, (first, second) = model.read_columns(good, 2)
    assert time[2] == pytest.approx(2e-6)
    assert second[1] == pytest.approx(0.2)

    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.1 0 0.2\n1e-6 abc 1e-6 0.2\n2e-6 0.1 2e-6 0.2\n")
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    for path in (garbled, empty, tmp_path / "missing.txt"):
        with pytest.raises(BenchError):
            model.read_columns(path, 2)
    with pytest.raises(BenchError, match="columns"):
        model.read_columns(good, 3)


# law, model output and errors

@pytest.mark.parametrize("exponent", [0.5, 1.7])
def test_current_law_known(exponent):
    law = {temp + KELVIN: 1e-3 * (temp + KELVIN) ** exponent * math.exp(-5000 / (temp + KELVIN))
           for temp in (0.0, 37.0, 70.0)}
    b_s, m_s = model.current_law(law)
    assert b_s == pytest.approx(5000.0, rel=1e-6)
    assert m_s == pytest.approx(exponent, abs=1e-6)
    # two temperatures keep the trim's exponent
    two = {kelvin: law[kelvin] for kelvin in sorted(law)[::2]}
    assert model.current_law(two)[1] == 0.5
    if exponent == 0.5:
        assert model.current_law(two)[0] == pytest.approx(5000.0, rel=1e-9)
    # the pair's own shape: a large exponent with a small negative B_S still rises
    curved = {kelvin: 1e-40 * kelvin ** 18.3 * math.exp(479 / kelvin) for kelvin in law}
    b_curved, m_curved = model.current_law(curved)
    assert (b_curved, m_curved) == (pytest.approx(-479, rel=1e-6), pytest.approx(18.3, rel=1e-6))
    falling = {kelvin: 1e-18 / current for kelvin, current in law.items()}
    for bad in (falling, {310.15: 3e-10}, {273.15: 1e-11, 310.15: 0.0, 343.15: 1e-9}):
        with pytest.raises(BenchError):
            model.current_law(bad)


def test_model_equation():
    assert model.model_equation(PARAMETERS, 37.0, 0) == pytest.approx(
        2 * (540e-15 * 0.32 / 360e-12 + 15e-6))
    # at 70 C, VPTAT grows by T and I_S by the law, and the delay follows I_S
    kelvin = 70.0 + KELVIN
    current = 360e-12 * math.sqrt(kelvin / model.T_REF) * math.exp(5000 * (1 / model.T_REF - 1 / kelvin))
    expected = 2 * (2200e-15 * 0.32 * kelvin / model.T_REF / current + 22e-6 * 360e-12 / current)
    assert model.model_equation(PARAMETERS, 70.0, 1) == pytest.approx(expected, rel=1e-12)


def wrapper_text(half_ns, changes=8, start_level=0):
    lines = [f"out {start_level} 0.000000"]
    level = start_level
    for k in range(1, changes):
        level = 1 - level
        lines.append(f"out {level} {k * half_ns:.6f}")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("start_level", [0, 1])
def test_model_period_from_changes(start_level):
    changes = model.parse_changes("VCD info: none\n" + wrapper_text(500e3, 9, start_level))
    assert changes[1] == (pytest.approx(500e-6), 1 - start_level)
    assert model.model_period(changes) == pytest.approx(1e-3, rel=1e-9)


def test_model_period_uses_the_last_rising_edges():
    text = "out 0 0.000000\nout 1 100.0\nout 0 200.0\nout 1 1000.0\nout 0 1500.0\nout 1 2000.0\n"
    assert model.model_period(model.parse_changes(text)) == pytest.approx(1000e-9, rel=1e-9)


def test_model_output_failures():
    for bad in ("", "out 0 0.000000\nout 1 10.0\nout 0 20.0\n", "out x 0.000000\n",
                wrapper_text(500.0) + "error: OUT changed 8 times\n", "out 1 abc\n"):
        with pytest.raises(BenchError):
            model.model_period(model.parse_changes(bad))


@pytest.mark.parametrize("model_periods,worse", [((1.02, 4.0), 0), ((1.0, 4.2), 1)])
def test_worse_error_in_both_orders(model_periods, worse):
    errors, worst = model.relative_errors(dict(enumerate(model_periods)), {0: 1.0, 1: 4.0})
    assert errors[0] == pytest.approx(100 * abs(model_periods[0] - 1.0))
    assert errors[1] == pytest.approx(100 * abs(model_periods[1] - 4.0) / 4.0)
    assert worst == pytest.approx(errors[worse])
    assert worst == pytest.approx((2.0, 5.0)[worse])


def test_error_of_a_short_model_is_positive():
    errors, worst = model.relative_errors({0: 0.97, 1: 3.9}, {0: 1.0, 1: 4.0})
    assert worst == pytest.approx(3.0)
    with pytest.raises(BenchError):
        model.relative_errors({0: 1.0}, {0: 0.0})


# per-block table

def test_model_blocks_known():
    at_ref = model.model_blocks(PARAMETERS, 37.0)
    assert at_ref["vptat"] == pytest.approx(0.32)
    assert at_ref["i_s"] == pytest.approx(360e-12)
    assert at_ref["t_d_4x"] == pytest.approx(22e-6)
    assert at_ref["period_core_1x"] == pytest.approx(2 * (540e-15 * 0.32 / 360e-12 + 15e-6))

    kelvin = KELVIN
    current = 360e-12 * math.sqrt(kelvin / model.T_REF) * math.exp(5000 * (1 / model.T_REF - 1 / kelvin))
    cold = model.model_blocks(PARAMETERS, 0.0)
    assert cold["vptat"] == pytest.approx(0.32 * kelvin / model.T_REF, rel=1e-12)
    assert cold["i_s"] == pytest.approx(current, rel=1e-12)
    assert cold["c_eff_4x"] == 2200e-15
    assert cold["t_d_1x"] == pytest.approx(15e-6 * 360e-12 / current, rel=1e-12)
    for speed in (0, 1):
        name = ("1x", "4x")[speed]
        assert cold[f"period_core_{name}"] == pytest.approx(
            model.model_equation(PARAMETERS, 0.0, speed), rel=1e-12)


def test_block_rows_known():
    measured = {temp: model.model_blocks(PARAMETERS, temp) for temp in model.BLOCK_TEMPS}
    measured[70.0] = dict(measured[70.0], t_d_1x=2 * measured[70.0]["t_d_1x"])
    rows = model.block_rows("tt", measured, PARAMETERS)
    assert len(rows) == 3 * len(model.BLOCK_QUANTITIES)
    table = {(row["temp_c"], row["quantity"]): row for row in rows}
    assert table["37", "vptat"]["unit"] == "mV"
    assert float(table["37", "vptat"]["transistors"]) == pytest.approx(320.0)
    assert float(table["37", "i_s"]["model"]) == pytest.approx(360.0)
    assert float(table["37", "c_eff_4x"]["transistors"]) == pytest.approx(2200.0)
    assert float(table["37", "t_d_4x"]["model"]) == pytest.approx(22.0)
    doubled = table["70", "t_d_1x"]
    assert float(doubled["transistors"]) == pytest.approx(2 * float(doubled["model"]), rel=1e-5)
    assert {row["corner"] for row in rows} == {"tt"}


def test_block_rows_failures():
    good = {temp: model.model_blocks(PARAMETERS, temp) for temp in model.BLOCK_TEMPS}
    missing_temp = {temp: good[temp] for temp in (0.0, 37.0)}
    missing_quantity = {**good, 0.0: {k: v for k, v in good[0.0].items() if k != "i_s"}}
    for bad_value in (float("nan"), -1e-6, 0.0):
        bad = {**good, 37.0: dict(good[37.0], c_eff_1x=bad_value)}
        with pytest.raises(BenchError, match="c_eff_1x"):
            model.block_rows("tt", bad, PARAMETERS)
    with pytest.raises(BenchError, match="70"):
        model.block_rows("tt", missing_temp, PARAMETERS)
    with pytest.raises(BenchError, match="i_s is missing"):
        model.block_rows("tt", missing_quantity, PARAMETERS)


def test_write_blocks_appends_under_one_header(tmp_path):
    measured = {temp: model.model_blocks(PARAMETERS, temp) for temp in model.BLOCK_TEMPS}
    path = tmp_path / "blocks.csv"
    model.write_blocks(path, model.block_rows("tt", measured, PARAMETERS))
    model.write_blocks(path, model.block_rows("fast", measured, PARAMETERS))
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# benches/model.py --blocks")
    assert lines[1] == "corner,temp_c,quantity,unit,transistors,model"
    assert len(lines) == 2 + 2 * 3 * len(model.BLOCK_QUANTITIES)
    assert lines[-1].startswith("fast,70,period_core_4x,us,")


def test_block_figures_bias_each_temperature_by_its_own_generator(tmp_path):
    # stand-in runs whose results carry their inputs, to follow each value to its run
    bench = model.ModelBench(tmp_path, "", str(tmp_path / "none.spice"), "tt", 1.2)
    calls = []

    def generator(temp=37.0):
        return 0.3 * (temp + KELVIN) / model.T_REF, 0.7 + 1e-3 * temp

    def sensing_current(temp, vcas, name=None):
        calls.append(name)
        return 1e-12 * (100 + temp) * vcas

    def core(speed, vptat, vcas, current, temp=37.0):
        return model.Core(c_eff=(1 + 3 * speed) * 500e-15 + 1e-15 * temp, delay=vcas * 1e-5,
                          period=vptat / current, current=current)

    bench.generator, bench.sensing_current, bench.core = generator, sensing_current, core
    cores = {speed: core(speed, 0.32, 0.78, 360e-12) for speed in (0, 1)}
    try:
        measured = bench.block_figures(PARAMETERS, cores)
    finally:
        bench.pool.shutdown()
    assert measured[37.0]["vptat"] == 0.32 and measured[37.0]["i_s"] == 360e-12
    assert measured[37.0]["c_eff_4x"] == cores[1].c_eff
    for temp in (0.0, 70.0):
        vptat, vcas = generator(temp)
        current = 1e-12 * (100 + temp) * vcas
        assert measured[temp]["vptat"] == pytest.approx(vptat)
        assert measured[temp]["i_s"] == pytest.approx(current)
        assert measured[temp]["c_eff_4x"] == pytest.approx(2000e-15 + 1e-15 * temp)
        assert measured[temp]["t_d_1x"] == pytest.approx(vcas * 1e-5)
        assert measured[temp]["period_core_4x"] == pytest.approx(vptat / current)
    assert sorted(calls) == ["sense_t0_own_vcas", "sense_t70_own_vcas"]


# netlists

def test_cascode_found_in_either_view():
    extracted = """\
.subckt osc_core VDD VSS VPTAT VCAS CMP
X4 xcmp_d1 ramp xcmp_tail VDD sg13_lv_pmos ad=0.1p w=0.25u l=2u
X18 ramp VCAS xsense_scas VDD sg13_lv_pmos ad=0.68p pd=4.68u
+ as=0.68p ps=4.68u w=2u l=1u
X19 xsense_icmp VCAS xsense_rcas VDD sg13_lv_pmos w=2u l=1u
.ends
"""
    schematic = """\
.subckt sense_src VDD VSS VCAS ISNS ICMP
xs3 ISNS VCAS scas VDD sg13_lv_pmos w=2u l=1u $ cascode
xr3 ICMP VCAS rcas VDD sg13_lv_pmos w=2u l=1u
.ends
.subckt osc_core VDD VSS VPTAT VCAS CMP
xsense VDD VSS VCAS RAMP ICMP sense_src
xbank VSS RAMP cap_bank
.ends
"""
    reversed_device = extracted.replace("X18 ramp VCAS xsense_scas", "X18 xsense_scas VCAS ramp")
    assert model.current_probes(extracted) == [("@n.xcore.x18.nsg13_lv_pmos[ids]", 1)]
    assert model.current_probes(schematic) == [("@n.xcore.xsense.xs3.nsg13_lv_pmos[ids]", 1)]
    assert model.current_probes(reversed_device) == [("@n.xcore.x18.nsg13_lv_pmos[ids]", -1)]
    for bad in ("", extracted.replace("VCAS xsense_scas", "VSS xsense_scas")):
        with pytest.raises(BenchError):
            model.current_probes(bad)


# the decks in ngspice and the wrapper in Icarus, on stand-ins

@pytest.fixture(autouse=True)
def kit_environment(monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")


def standin_bench(tmp_path, params=""):
    assert shutil.which("ngspice"), "ngspice is needed for the deck tests"
    header = "\n".join([
        f".lib {MODELS}/cornerMOSlv.lib mos_tt",
        f".lib {MODELS}/cornerCAP.lib cap_typ",
        ".option gmin=1e-15 reltol=1e-4",
        ".temp 37", ".param vdd=1.2",
    ])
    netlist = tmp_path / "standin.spice"
    netlist.write_text(f"{STANDINS.read_text()}\n{params}\n")
    bench = model.ModelBench(tmp_path, header, str(netlist), "tt", 1.2, workers=1)
    original = bench.runner.ngspice

    def ngspice(deck, name):
        (tmp_path / name).mkdir(parents=True, exist_ok=True)
        shutil.copy(SPICEINIT, tmp_path / name / ".spiceinit")
        return original(deck, name)

    bench.runner.ngspice = ngspice
    return bench


@pytest.mark.parametrize("speed,bank", [(0, 500e-15), (1, 2000e-15)])
def test_core_deck_on_standin(tmp_path, speed, bank):
    # the switch also dumps the source's current while it holds RAMP, for one delay; the
    # line delays CMP by 7 us to within the run's time step near the trip, and the falling
    # edge of CMP comes 7 us later still
    bench = standin_bench(tmp_path)
    core = bench.core(speed, 0.3, 0.78, 360e-12)
    assert 1e15 * core.c_eff == pytest.approx(1e15 * (bank + 360e-12 * 7e-6 / 0.3), rel=0.01)
    assert core.delay == pytest.approx(7e-6, abs=0.5e-6)
    assert 1e12 * core.current == pytest.approx(360.0, rel=0.01)
    deck = (tmp_path / f"core_{1 + 3 * speed}x" / "run.sp").read_text()
    assert "@n.xcore.x18.nsg13_lv_pmos[ids]" in deck


def test_core_deck_at_another_temperature(tmp_path):
    bench = standin_bench(tmp_path)
    core = bench.core(0, 0.3, 0.78, 360e-12, 0.0)
    assert 1e15 * core.c_eff == pytest.approx(1e15 * (500e-15 + 360e-12 * 7e-6 / 0.3), rel=0.01)
    deck = (tmp_path / "core_1x_t0" / "run.sp").read_text()
    assert ".temp 0\n" in deck and ".temp 37" not in deck


def test_core_deck_dead_comparator_fails(tmp_path):
    bench = standin_bench(tmp_path, ".param standin_alive=0")
    with pytest.raises(BenchError, match="CMP rose 0 times"):
        bench.core(0, 0.3, 0.78, 360e-12)


def test_generator_deck_on_standin(tmp_path):
    bench = standin_bench(tmp_path)
    vptat, vcas = bench.generator()
    assert vptat == pytest.approx(0.31, rel=1e-4)
    assert vcas == pytest.approx(1.2 - 0.42, rel=1e-4)


def test_generator_deck_unsettled_fails(tmp_path):
    bench = standin_bench(tmp_path, ".param standin_settle=2m")
    with pytest.raises(BenchError, match="moves"):
        bench.generator()


def test_generator_deck_at_another_temperature(tmp_path):
    bench = standin_bench(tmp_path)
    vptat, _ = bench.generator(70.0)
    assert vptat == pytest.approx(0.31, rel=1e-4)
    deck = (tmp_path / "ptat_gen_t70" / "run.sp").read_text()
    assert ".temp 70\n" in deck and ".temp 37" not in deck


@pytest.mark.parametrize("speed,half_ns", [(0, 540.0), (1, 2200.0)])
def test_wrapper_on_standin_model(tmp_path, speed, half_ns):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus is needed for the model tests"
    period = model.run_model(PARAMETERS, speed, tmp_path, model=MODEL_STANDIN)
    assert period == pytest.approx(2e-9 * half_ns, rel=1e-6)


def test_wrapper_dead_model_fails(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus is needed for the model tests"
    dead = model.Parameters(vptat=0.32, vcas=0.78, i_s=360e-12, b_s=5000.0, m_s=0.5,
                            c_eff={0: 0.0, 1: 0.0}, delay={0: 15e-6, 1: 22e-6})
    with pytest.raises(BenchError):
        model.run_model(dead, 0, tmp_path, model=MODEL_STANDIN)


@pytest.mark.parametrize("temp", [0.0, 37.0, 70.0])
@pytest.mark.parametrize("speed", [0, 1])
def test_model_in_icarus_follows_its_equation(tmp_path, temp, speed):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus is needed for the model tests"
    period = model.run_model(PARAMETERS, speed, tmp_path, temp)
    assert period == pytest.approx(model.model_equation(PARAMETERS, temp, speed), rel=1e-6)
