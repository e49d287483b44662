import shutil

import pytest

from deck_harness import run_deck

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is needed")


def figure(figures, name):
    values = figures.get(name, [])
    assert len(values) == 1, f"{name} printed {len(values)} times"
    return values[0]


@pytest.mark.parametrize("temp", [0.0, 37.0, 70.0])
def test_func_known_rate(tmp_path, temp):
    figures, _ = run_deck("func.sp", tmp_path, temp=temp)
    assert figure(figures, "tc_pct_per_c") == pytest.approx(5.0, abs=0.05)


@pytest.mark.parametrize("rates,worst", [((0.03, 0.05), 3.0), ((0.05, 0.03), 3.0)])
def test_func_takes_worse_speed(tmp_path, rates, worst):
    params = {"dummy_rate_1x": rates[0], "dummy_rate_4x": rates[1]}
    figures, _ = run_deck("func.sp", tmp_path, temp=20.0, params=params)
    assert figure(figures, "tc_pct_per_c") == pytest.approx(worst, abs=0.05)


def test_func_dead_sensor_prints_no_figure(tmp_path):
    figures, _ = run_deck("func.sp", tmp_path, params={"dummy_alive": 0})
    assert "tc_pct_per_c" not in figures


@pytest.mark.parametrize("ratio", [3.7, 4.0, 4.3])
def test_ratio_known(tmp_path, ratio):
    figures, _ = run_deck("ratio.sp", tmp_path, temp=0.0, vdd=0.9, params={"dummy_ratio": ratio})
    assert figure(figures, "speed_ratio") == pytest.approx(ratio, rel=2e-3)


def test_ratio_dead_sensor(tmp_path):
    figures, _ = run_deck("ratio.sp", tmp_path, params={"dummy_alive": 0})
    assert "speed_ratio" not in figures


@pytest.mark.parametrize("duty", [0.4, 0.5, 0.58])
def test_lowv_known_duty(tmp_path, duty):
    figures, _ = run_deck("lowv.sp", tmp_path, temp=0.0, vdd=0.9, params={"dummy_duty": duty})
    assert figure(figures, "duty_1x_pct") == pytest.approx(100 * duty, abs=0.3)
    assert figure(figures, "duty_4x_pct") == pytest.approx(100 * duty, abs=0.3)


def test_lowv_dead_sensor(tmp_path):
    figures, _ = run_deck("lowv.sp", tmp_path, params={"dummy_alive": 0})
    assert "duty_1x_pct" not in figures and "duty_4x_pct" not in figures


@pytest.mark.parametrize("current,vdd", [(10e-9, 1.2), (20e-9, 0.9)])
def test_power_known(tmp_path, current, vdd):
    figures, _ = run_deck("power.sp", tmp_path, vdd=vdd, params={"dummy_power": current})
    assert figure(figures, "total_nw") == pytest.approx(current * vdd * 1e9, rel=1e-3)


def test_power_dead_sensor(tmp_path):
    figures, _ = run_deck("power.sp", tmp_path, params={"dummy_alive": 0})
    assert "total_nw" not in figures


def first_end(period, offset, start):
    """End of the first full period after start, in periods, for sin(2 pi (t/P + offset))."""
    crossings = [(k / 2 - offset) * period for k in range(1, 40)]
    later = [time for time in crossings if time > start + 1e-9]
    return (later[2] - start) / period


@pytest.mark.parametrize("offsets", [(0.0, 0.0), (0.0, 0.3), (0.3, 0.0)])
def test_startup_known(tmp_path, offsets):
    params = {"dummy_offset_1x": offsets[0], "dummy_offset_4x": offsets[1]}
    figures, _ = run_deck("startup.sp", tmp_path, params=params)
    first_1x = first_end(300e-6, offsets[0], 100e-6)
    first_4x = first_end(1200e-6, offsets[1], 100e-6)
    assert figure(figures, "first_1x") == pytest.approx(first_1x, abs=0.01)
    assert figure(figures, "first_4x") == pytest.approx(first_4x, abs=0.01)
    assert figure(figures, "first_end_periods") == pytest.approx(max(first_1x, first_4x), abs=0.01)
    assert figure(figures, "restart_periods") == pytest.approx(first_1x, abs=0.01)


def test_startup_dead_sensor(tmp_path):
    figures, _ = run_deck("startup.sp", tmp_path, params={"dummy_alive": 0})
    assert "first_end_periods" not in figures and "restart_periods" not in figures


@pytest.mark.parametrize("pulses,edges", [((1, 1), (1.0, 1.0)), ((2, 1), (0.5, 1.0)), ((1, 2), (1.0, 0.5))])
def test_ratio_edges_per_cmp(tmp_path, pulses, edges):
    params = {"dummy_pulses_1x": pulses[0], "dummy_pulses_4x": pulses[1]}
    figures, _ = run_deck("ratio.sp", tmp_path, params=params)
    assert figure(figures, "edges_1x") == pytest.approx(edges[0], abs=0.1)
    assert figure(figures, "edges_4x") == pytest.approx(edges[1], abs=0.1)
    worst = min(edges)
    assert figure(figures, "edges_per_cmp") == pytest.approx(worst, abs=0.1)
