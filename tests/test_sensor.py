import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import sensor  # noqa: E402
from ensign_trim import KELVIN, Trim  # noqa: E402

LAW = Trim(math.log(4.0e12), 5400.0)
STANDIN = ROOT / "tests" / "cases" / "decks" / "sensor_standin.spice"
MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"


def law_period(temp_c):
    return float(LAW.period(temp_c + KELVIN))


def square_wave(period, duty, start, stop, high_first=True, vdd=1.2, points=20000):
    """A sampled square wave with finite edges, first edge at start."""
    time = np.linspace(0.0, stop, points)
    phase = np.clip((time - start) / period, 0.0, None)
    fraction = phase - np.floor(phase)
    high = fraction < duty if high_first else fraction >= 1 - duty
    out = np.where(time < start, 0.0 if high_first else vdd, np.where(high, vdd, 0.0))
    return time, out


def first_period(wave, half):
    period, _, _, duty = sensor.settled_period(wave, half, 0)
    return period, duty


def wave_of(time, out, cmp=None, phi=None, supply=None):
    zeros = np.zeros_like(time)
    return sensor.Wave(time, out, zeros if cmp is None else cmp, zeros if phi is None else phi,
                       zeros if supply is None else supply)


# measurements

@pytest.mark.parametrize("duty", [0.4, 0.5, 0.62])
@pytest.mark.parametrize("high_first", [True, False])
def test_period_and_duty_known(duty, high_first):
    time, out = square_wave(300e-6, duty, 130e-6, 1.2e-3, high_first)
    period, measured = first_period(wave_of(time, out), 0.6)
    assert period == pytest.approx(300e-6, rel=2e-3)
    assert measured == pytest.approx(100 * duty, abs=0.3)


def test_edges_before_the_ramp_end_are_ignored():
    time, out = square_wave(40e-6, 0.5, 10e-6, 400e-6)
    wave = wave_of(time, out)
    first = sensor.crossings(time, out, 0.6, sensor.RAMP_END)[0][0]
    assert first > sensor.RAMP_END
    assert first_period(wave, 0.6)[0] == pytest.approx(40e-6, rel=2e-3)


def test_crossing_direction_and_interpolation():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 1.0, 0.0])
    assert sensor.crossings(time, value, 0.25) == [(0.25, 1), (2.75, -1)]


def test_too_few_edges_fail():
    time, out = square_wave(1e-3, 0.5, 130e-6, 1.0e-3)
    with pytest.raises(sensor.BenchError, match="3 needed"):
        first_period(wave_of(time, out), 0.6)
    with pytest.raises(sensor.BenchError):
        first_period(wave_of(time, np.zeros_like(time)), 0.6)


@pytest.mark.parametrize("current,vdd", [(10e-9, 1.2), (20e-9, 0.9)])
def test_supply_power_known(current, vdd):
    time = np.linspace(0, 1e-3, 101)
    supply = np.full_like(time, -current)
    power = sensor.supply_power(wave_of(time, time, supply=supply), vdd, 0.2e-3, 0.8e-3)
    assert power == pytest.approx(current * vdd, rel=1e-9)
    with pytest.raises(sensor.BenchError):
        sensor.supply_power(wave_of(time, time, supply=-supply), vdd, 0.2e-3, 0.8e-3)


@pytest.mark.parametrize("start", [130e-6, 260e-6])
def test_first_period_end_known(start):
    time, out = square_wave(300e-6, 0.5, start, 2e-3)
    first, expected = sensor.first_period_end(wave_of(time, out), 0.6)
    assert expected == pytest.approx(300e-6, rel=2e-3)
    assert first == pytest.approx((start + 300e-6 - sensor.RAMP_END) / 300e-6, abs=0.01)


@pytest.mark.parametrize("pulses,ratio", [(1, 1.0), (2, 0.5)])
def test_edges_per_rise(pulses, ratio):
    time, phi = square_wave(200e-6, 0.5, 130e-6, 1.0e-3)
    _, cmp = square_wave(100e-6 / pulses, 0.2, 125e-6, 1.0e-3)
    wave = wave_of(time, phi, cmp=cmp, phi=phi)
    assert sensor.edges_per_rise(wave, 0.6) == pytest.approx(ratio, abs=0.1)
    with pytest.raises(sensor.BenchError):
        sensor.edges_per_rise(wave_of(time, phi, phi=phi), 0.6)


def test_read_wave(tmp_path):
    good = tmp_path / "good.txt"
    rows = [[t, 0.1, t, 0.2, t, 0.3, t, -1e-9] for t in (0.0, 1e-6, 2e-6)]
    np.savetxt(good, rows)
    wave = sensor.read_wave(good)
    assert wave.supply[0] == pytest.approx(-1e-9)
    assert wave.phi[1] == pytest.approx(0.3)

    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.1 0 0.2\n1e-6 abc 1e-6 0.2\n")
    short = tmp_path / "short.txt"
    np.savetxt(short, [row[:6] for row in rows])
    backwards = tmp_path / "backwards.txt"
    np.savetxt(backwards, rows[::-1])
    repeated = tmp_path / "repeated.txt"
    np.savetxt(repeated, [rows[0], rows[1], rows[1], rows[2]])
    assert len(sensor.read_wave(repeated).time) == 4
    for path in (garbled, short, backwards, tmp_path / "missing.txt"):
        with pytest.raises(sensor.BenchError):
            sensor.read_wave(path)


def test_log_and_current_parsing():
    with pytest.raises(sensor.SolverStop, match="timestep too small at 0.0002242 s"):
        sensor.check_log("doAnalyses: TRAN:  Timestep too small; time = 0.000224174, "
                         "timestep = 5.6e-18: trouble with node \"xptat.n1c\"", "run")
    try:
        sensor.check_log("tran simulation(s) aborted\n", "run")
    except sensor.SolverStop:
        pytest.fail("an abort without a step stop is no solver stop")
    except sensor.BenchError:
        pass
    with pytest.raises(sensor.BenchError, match="aborted"):
        sensor.check_log("tran simulation(s) aborted\n", "run")
    with pytest.raises(sensor.BenchError, match="non-existent"):
        sensor.check_log("Warning: IC on non-existent node xcore.xbank.ca\n", "run")
    sensor.check_log("Note: run starting\n", "run")
    assert sensor.parse_current("isns_amps = 3.6e-10\n") == pytest.approx(3.6e-10)
    for bad in ("", "isns_amps = abc\n", "isns_amps = -1e-10\n",
                "isns_amps = 1e-10\nisns_amps = 2e-10\n"):
        with pytest.raises(sensor.BenchError):
            sensor.parse_current(bad)


def test_temperature_coefficient_and_step():
    assert sensor.temp_coefficient(law_period(37), law_period(35), 37, 35) == pytest.approx(
        -100 * (math.log(law_period(37)) - math.log(law_period(35))) / 2)
    rate = sensor.temp_coefficient(1.0, math.exp(0.1), 37.0, 35.0)
    assert rate == pytest.approx(5.0)
    assert sensor.temp_coefficient(math.exp(0.1), 1.0, 0.0, 2.0) == pytest.approx(5.0)
    assert [sensor.step_towards_35(t) for t in (0.0, 37.0, 70.0)] == [2.0, 35.0, 68.0]


# benches on a stand-in runner

class FakeRunner:
    """Square waves of a given period at every point, with one CMP rise per OUT edge."""

    def __init__(self, periods, process="tt", current=10e-9, first_share=1.0):
        self.periods = periods
        self.process = process
        self.current = current
        self.first_share = first_share

    def simulate(self, point, crossings_wanted=None):
        period = self.periods(point)
        start = 400e-6
        edges = [start, start + self.first_share * period / 2, start + self.first_share * period]
        while len(edges) < 12:
            edges.append(edges[-1] + period / 2)
        # a sample just either side of every edge, so the crossings are exact
        around = [edge + offset for edge in edges for offset in (-1e-12, 1e-12)]
        pulses = [edge + share * period for edge in edges for share in (-1 / 40, -1 / 80)]
        time = np.unique(np.concatenate((np.linspace(0.0, edges[-1] + period / 4, 4000),
                                         around, pulses)))
        count = np.searchsorted(edges, time, side="right")
        out = np.where(count % 2 == 1, point.vdd, 0.0)
        cmp = np.zeros_like(time)
        for edge in edges:
            cmp[(time >= edge - period / 40) & (time < edge - period / 80)] = point.vdd
        supply = np.full_like(time, -self.current)
        return sensor.Wave(time, out, cmp, out, supply)

    def period(self, point):
        return sensor.settled_period(self.simulate(point), point.vdd / 2,
                                     sensor.settled_index(self.process))[0]

    def map(self, function, points):
        return {point: function(point) for point in points}


def figures(text):
    found = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        found[name] = float(value)
    return found


@pytest.mark.parametrize("rates", [(0.03, 0.05), (0.05, 0.03)])
def test_sensor_bench_takes_worse_speed(capsys, rates):
    def periods(point):
        return (1 + 3 * point.speed) * 1e-3 * math.exp(-rates[point.speed] * (point.temp - 37))

    sensor.bench_sensor(FakeRunner(periods), 37.0, 1.2)
    printed = figures(capsys.readouterr().out)
    assert printed["tc_pct_per_c"] == pytest.approx(3.0, abs=1e-3)
    assert printed["tc_1x"] == pytest.approx(100 * rates[0], abs=1e-3)
    assert printed["speed_ratio"] == pytest.approx(4.0, rel=1e-3)
    assert printed["total_nw"] == pytest.approx(12.0, rel=1e-6)
    assert printed["edges_per_cmp"] == pytest.approx(1.0, abs=0.05)


def test_sensor_bench_reads_a_settled_period_and_the_first_for_startup(capsys):
    # the first period is 3 % long; the rows read the second, and start-up counts the first
    def periods(point):
        return (1 + 3 * point.speed) * 1e-3

    sensor.bench_sensor(FakeRunner(periods, first_share=1.03), 37.0, 1.2)
    printed = figures(capsys.readouterr().out)
    assert printed["period_1x_us"] == pytest.approx(1000.0, rel=1e-3)
    assert printed["period_1x_n1_us"] == pytest.approx(1030.0, rel=1e-3)
    assert printed["first_1x"] == pytest.approx((400e-6 + 1.03e-3 - 100e-6) / 1e-3, abs=0.01)


@pytest.mark.parametrize("late", [0, 1])
def test_sensor_bench_startup_worse_speed(capsys, late):
    class Late(FakeRunner):
        def simulate(self, point, crossings_wanted=None):
            wave = super().simulate(point, crossings_wanted)
            if point.speed == late:
                return sensor.Wave(wave.time + 0.5e-3 * (1 + 3 * point.speed), wave.out,
                                   wave.cmp, wave.phi, wave.supply)
            return wave

    sensor.bench_sensor(Late(lambda point: (1 + 3 * point.speed) * 1e-3), 37.0, 1.2)
    printed = figures(capsys.readouterr().out)
    assert printed["first_end_periods"] == pytest.approx(printed[f"first_{1 + 3 * late}x"])
    assert printed["first_end_periods"] == pytest.approx((1.8, 1.575)[late], abs=0.01)


def test_settled_index_and_crossings():
    assert sensor.settled_index("ss") == 0 and sensor.period_crossings("ss") == 3
    assert sensor.settled_index("tt") == 1 and sensor.period_crossings("ff") == 5


def test_restart_bench(capsys):
    sensor.bench_restart(FakeRunner(lambda point: 1e-3), 37.0, 1.2)
    printed = figures(capsys.readouterr().out)
    assert printed["restart_periods"] == pytest.approx((400e-6 + 1e-3 - 100e-6) / 1e-3, abs=0.01)


def test_trim_bench_known_law(capsys):
    sensor.bench_trim(FakeRunner(lambda point: law_period(point.temp)), 37.0, 1.2)
    printed = figures(capsys.readouterr().out)
    assert printed["err_max_c"] < 1e-3
    assert printed["line_c_per_v"] < 1e-3


@pytest.mark.parametrize("vdd", [1.2, 0.9])
def test_trim_bench_line_over_supply(capsys, vdd):
    # 2 C/V of supply sensitivity at 37 C, trimmed at the corner's own supply
    def periods(point):
        return law_period(point.temp + 2.0 * (point.vdd - vdd) * (point.temp == 37.0))

    seen = []

    class Recording(FakeRunner):
        def map(self, function, points):
            seen.extend(points)
            return super().map(function, points)

    sensor.bench_trim(Recording(periods), 37.0, vdd)
    printed = figures(capsys.readouterr().out)
    assert printed["line_c_per_v"] == pytest.approx(2.0, abs=0.01)
    assert printed["err_max_c"] < 1e-3
    assert len(seen) == len(set(seen)) == 2 * (5 + 4)
    assert {point.vdd for point in seen if point.temp != 37.0} == {vdd}


def test_line_points_leave_out_the_corner_supply():
    assert sensor.line_points(1.32) == (0.9, 1.0, 1.1, 1.2)
    assert sensor.line_points(0.9) == (1.0, 1.1, 1.2, 1.32)


# trim arithmetic

def test_trim_errors_known_answer():
    temps = (20.0, 25.0, 37.0, 50.0, 60.0)
    periods = {temp: law_period(temp) for temp in temps}
    assert max(sensor.trim_errors(periods).values()) < 1e-6

    # a period 5.5 % short at 37 C reads about 1 C hot
    periods[37.0] *= 0.945
    errors = sensor.trim_errors(periods)
    assert 0.5 < errors[37.0] < 2.0
    assert errors[20.0] < 1e-6 and errors[60.0] < 1e-6


def test_trim_errors_worst_in_both_orders():
    temps = (20.0, 25.0, 37.0, 50.0, 60.0)
    first = {temp: law_period(temp) for temp in temps}
    second = dict(first)
    first[20.0] *= 1.02
    first[60.0] *= 1.06
    second[20.0] *= 1.06
    second[60.0] *= 1.02
    worst_first = max(sensor.trim_errors(first).values())
    worst_second = max(sensor.trim_errors(second).values())
    assert worst_first == pytest.approx(sensor.trim_errors(first)[60.0])
    assert worst_second == pytest.approx(sensor.trim_errors(second)[20.0])
    assert worst_first > 0.5 and worst_second > 0.5


def test_line_spread():
    cal = {25.0: law_period(25.0), 50.0: law_period(50.0)}
    flat = {vdd: law_period(37.0) for vdd in sensor.LINE_SUPPLIES}
    spread, readings = sensor.line_spread(cal, flat)
    assert spread < 1e-6
    assert all(reading == pytest.approx(37.0, abs=1e-6) for reading in readings.values())

    rising = {vdd: law_period(37.0 + (vdd - 0.9)) for vdd in sensor.LINE_SUPPLIES}
    falling = {vdd: law_period(37.0 - (vdd - 0.9)) for vdd in sensor.LINE_SUPPLIES}
    for periods in (rising, falling):
        spread, _ = sensor.line_spread(cal, periods)
        assert spread == pytest.approx(0.42, abs=1e-6)


def test_missing_period_fails():
    with pytest.raises(KeyError):
        sensor.trim_errors({temp: law_period(temp) for temp in (20.0, 25.0, 50.0, 60.0)})


def test_corner_header_replaces_temperature_and_supply():
    text = "* tt\n.lib models mos_tt\n.temp 37\n.param vdd=1.2\n"
    out = sensor.corner_header(text, 60.0, 0.9)
    assert ".temp 37" not in out and ".param vdd=1.2" not in out
    assert out.endswith(".temp 60\n.param vdd=0.9")


# the decks themselves, in ngspice, on the stand-ins

def standin_runner(tmp_path, params=""):
    assert shutil.which("ngspice"), "ngspice is needed for the deck tests"
    header = "\n".join([
        f".lib {MODELS}/cornerMOSlv.lib mos_tt",
        f".lib {MODELS}/cornerCAP.lib cap_typ",
        ".option gmin=1e-15 reltol=1e-4",
        ".temp 37", ".param vdd=1.2",
    ])
    netlist = tmp_path / "standin.spice"
    netlist.write_text(f".include {STANDIN}\n{params}\n")
    spiceinit = Path("/opt/pdk/ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    runner = sensor.Runner(tmp_path, header, str(netlist), "tt", workers=1)
    original = runner.ngspice

    def ngspice(deck, name):
        (tmp_path / name).mkdir(parents=True, exist_ok=True)
        shutil.copy(spiceinit, tmp_path / name / ".spiceinit")
        return original(deck, name)

    runner.ngspice = ngspice
    return runner


@pytest.fixture(autouse=True)
def kit_environment(monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")


@pytest.mark.parametrize("speed,ratio", [(0, 1), (1, 4)])
def test_deck_period_on_standin(tmp_path, speed, ratio):
    runner = standin_runner(tmp_path, ".param standin_duty=0.4")
    runner.estimate = lambda point: fake_estimate(300e-6, 3.6e-10, 150e-6)
    wave = runner.simulate(sensor.Point(37.0, 1.2, speed))
    period, duty = first_period(wave, 0.6)
    assert period == pytest.approx(300e-6 * ratio, rel=5e-3)
    assert duty == pytest.approx(40.0, abs=0.5)
    assert sensor.edges_per_rise(wave, 0.6) == pytest.approx(1.0, abs=0.2)


def test_deck_startup_and_restart_preset(tmp_path):
    runner = standin_runner(tmp_path)
    runner.estimate = lambda point: fake_estimate(300e-6, 3.6e-10, 150e-6)
    wave = runner.simulate(sensor.Point(37.0, 1.2, 0, restart=True), sensor.STARTUP_CROSSINGS)
    first, expected = sensor.first_period_end(wave, 0.6)
    assert expected == pytest.approx(300e-6, rel=5e-3)
    assert first == pytest.approx((130e-6 + 300e-6 - 100e-6) / 300e-6, abs=0.02)
    deck = (tmp_path / "t37_v1p2_s0_restart" / "run.sp").read_text()
    assert ".ic v(xcore.xbank.ca)=1.2 v(cmp)=1.2" in deck


def test_deck_dead_sensor_fails(tmp_path):
    runner = standin_runner(tmp_path, ".param standin_alive=0")
    runner.estimate = lambda point: fake_estimate(300e-6, 3.6e-10, 150e-6)
    wave = runner.simulate(sensor.Point(37.0, 1.2, 0))
    with pytest.raises(sensor.BenchError):
        first_period(wave, 0.6)


def fake_estimate(period_1x, current, ready=7.8e-3):
    return sensor.Estimate(current, period_1x * current / (2 * sensor.UNIT_CAP), 0.8, ready)


def test_estimate_period():
    estimate = sensor.Estimate(9e-12, 0.25, 0.5, 8e-3)
    assert estimate.period_1x == pytest.approx(2 * 0.505e-12 * 0.25 / 9e-12)


def test_stopped_run_is_repeated_with_the_next_attempt(tmp_path):
    runner = sensor.Runner(tmp_path, "", "netlist.spice", "ss", workers=1)
    runner.estimate = lambda point: fake_estimate(40e-3, 9e-12)
    decks = []

    def ngspice(deck, name):
        decks.append(deck)
        if len(decks) < 3:
            raise sensor.SolverStop("ngspice failed at run: timestep too small at 0.0078 s")
        path = tmp_path / name
        path.mkdir()
        time, out = square_wave(40e-3, 0.5, 10e-3, 100e-3, points=2000)
        np.savetxt(path / "wave.txt", [[t, v, t, v, t, v, t, -1e-9] for t, v in zip(time, out)])
        return path, ""

    runner.ngspice = ngspice
    wave = runner.simulate(sensor.Point(0.0, 0.9, 0))
    assert first_period(wave, 0.45)[0] == pytest.approx(40e-3, rel=1e-3)
    steps = [float(deck.split("tran ")[1].split()[0]) for deck in decks]
    expected = [40e-3 / attempt.divisor for attempt in sensor.attempts("ss")[:3]]
    assert steps == pytest.approx(expected, rel=1e-4)
    # each attempt's own tolerance set and window
    for deck, attempt in zip(decks, sensor.attempts("ss")):
        tolerances = sensor.TOLERANCES[attempt.tolerances]
        assert f"abstol={tolerances.abstol_for(9e-12):.2g} reltol={tolerances.reltol:g}" in deck
        assert ("vbreak break 0 pwl(0 0 0.00755 0" in deck) == attempt.window
    assert runner.retries[sensor.Point(0.0, 0.9, 0)] == 2


def test_run_that_stops_at_every_attempt_fails(tmp_path):
    runner = sensor.Runner(tmp_path, "", "netlist.spice", "tt", workers=1)
    runner.estimate = lambda point: fake_estimate(1e-3, 3.6e-10)
    decks = []

    def ngspice(deck, name):
        decks.append(deck)
        raise sensor.SolverStop("ngspice failed at run: timestep too small")

    runner.ngspice = ngspice
    with pytest.raises(sensor.BenchError, match="every attempt"):
        runner.simulate(sensor.Point(37.0, 1.2, 1))
    steps = [float(deck.split("tran ")[1].split()[0]) for deck in decks]
    assert steps == pytest.approx([1e-3 / 200, 1e-3 / 320, 1e-3 / 512, 1e-3 / 201, 1e-3 / 323,
                                   1e-3 / 203],
                                  rel=1e-3)


def test_other_failures_are_not_retried(tmp_path):
    runner = sensor.Runner(tmp_path, "", "netlist.spice", "ss", workers=1)
    runner.estimate = lambda point: fake_estimate(40e-3, 9e-12)
    decks = []

    def ngspice(deck, name):
        decks.append(deck)
        raise sensor.BenchError("ngspice failed at run: non-existent node")

    runner.ngspice = ngspice
    with pytest.raises(sensor.BenchError, match="non-existent"):
        runner.simulate(sensor.Point(0.0, 0.9, 0))
    assert len(decks) == 1


def test_attempts_at_ss_mix_sets_steps_and_windows():
    attempts = sensor.attempts("ss")
    assert {attempt.tolerances for attempt in attempts} == {"bench", "tight"}
    assert len({(attempt.tolerances, attempt.divisor) for attempt in attempts}) == len(attempts)
    assert attempts[0].window and any(not attempt.window for attempt in attempts)
    # 45 slow runs all complete with 99 % where one attempt stops with p = 0.5
    assert 45 * 0.5 ** len(attempts) < 0.012
    assert sensor.TOLERANCES["bench"].abstol_for(9e-12) == pytest.approx(9e-15)
    assert sensor.TOLERANCES["tight"].abstol_for(9e-12) == pytest.approx(1e-15)


def test_breakpoint_window():
    text = sensor.breakpoint_window(8e-3)
    times = [float(value) for value in text.split("pwl(")[1].split(")")[0].split()[0::2]]
    assert times[0] == 0 and times[1] == pytest.approx(7.75e-3)
    assert times[-1] == pytest.approx(8.25e-3)
    assert np.diff(times[1:]) == pytest.approx(np.full(len(times) - 2, 1e-6), rel=1e-3)
    early = sensor.breakpoint_window(150e-6)
    assert float(early.split("pwl(")[1].split()[2]) == pytest.approx(sensor.RAMP_END)


def generator_wave(rise, vdd=0.9, stop=40e-3, level=0.25):
    time = np.linspace(0.0, stop, 4001)
    vptat = level * np.clip(time / 1e-3, 0, 1)
    vcas = np.full_like(time, vdd - 0.4)
    ready = np.where(time > rise, vdd, 0.0)
    return time, vptat, vcas, ready


@pytest.mark.parametrize("rise", [60e-6, 7.8e-3, 27.3e-3])
def test_generator_levels_known(rise):
    vptat, vcas, ready = sensor.generator_levels(*generator_wave(rise), 0.9)
    assert vptat == pytest.approx(0.25)
    assert vcas == pytest.approx(0.5)
    assert ready == pytest.approx(rise, abs=2e-5)


def test_generator_levels_failures():
    time, vptat, vcas, ready = generator_wave(7.8e-3)
    with pytest.raises(sensor.BenchError, match="RDY"):
        sensor.generator_levels(time, vptat, vcas, np.zeros_like(time), 0.9)
    with pytest.raises(sensor.BenchError, match="RDY"):
        sensor.generator_levels(time, vptat, vcas, np.where(time < 20e-3, ready, 0.0), 0.9)
    with pytest.raises(sensor.BenchError, match="VPTAT"):
        sensor.generator_levels(time, 0 * vptat, vcas, ready, 0.9)
    with pytest.raises(sensor.BenchError):
        sensor.generator_levels(time[:2], vptat[:2], vcas[:2], ready[:2], 0.9)


def test_generator_run_repeated_at_another_step(tmp_path):
    runner = sensor.Runner(tmp_path, "", "netlist.spice", "ss", workers=1)
    decks = []

    def ngspice(deck, name):
        decks.append((name, deck))
        if len(decks) == 1:
            raise sensor.SolverStop("ngspice failed at run: timestep too small at 0.00096 s")
        path = tmp_path / name
        path.mkdir()
        if "generator" in name:
            time, vptat, vcas, ready = generator_wave(7.8e-3)
            np.savetxt(path / "generator.txt",
                       np.column_stack([time, vptat, time, vcas, time, ready, time, 0.9 + 0 * time]))
            return path, ""
        return path, "isns_amps = 9e-12\n"

    runner.ngspice = ngspice
    estimate = runner.estimate(sensor.Point(37.0, 1.2, 0))
    assert [name for name, _ in decks] == ["t37_v1p2_generator", "t37_v1p2_generator_retry1",
                                          "t37_v1p2_estimate"]
    steps = [float(deck.split("tran ")[1].split()[0]) for _, deck in decks[:2]]
    assert steps == pytest.approx(list(sensor.GENERATOR_STEPS[:2]))
    assert estimate.current == pytest.approx(9e-12) and estimate.vptat == pytest.approx(0.25)
    # the other speed of the same point takes the same estimate
    assert runner.estimate(sensor.Point(37.0, 1.2, 1)) is estimate and len(decks) == 3


def test_read_columns(tmp_path):
    path = tmp_path / "generator.txt"
    np.savetxt(path, [[t, 0.1, t, 0.2] for t in (0.0, 1e-6, 2e-6)])
    time, first, second = sensor.read_columns(path, 2)
    assert second[2] == pytest.approx(0.2)
    for bad in ("0 0.1 0\n", "0 0.1 0 abc\n1 2 1 3\n2 3 2 3\n"):
        path.write_text(bad)
        with pytest.raises(sensor.BenchError):
            sensor.read_columns(path, 2)
    with pytest.raises(sensor.BenchError):
        sensor.read_columns(tmp_path / "missing.txt", 2)


@pytest.mark.parametrize("index", [0, 1, 2])
def test_settled_period_known(index):
    # periods shrink by 1 % each, so the index read is told apart
    rises = [200e-6]
    for k in range(5):
        rises.append(rises[-1] + 1e-3 * (1 - 0.01 * k))
    wave = wave_from_rises(rises, duty_share=0.4)
    period, start, end, duty = sensor.settled_period(wave, 0.6, index)
    assert period == pytest.approx(1e-3 * (1 - 0.01 * index), rel=1e-3)
    assert start == pytest.approx(rises[index], abs=1e-6)
    assert duty == pytest.approx(40.0, abs=0.3)
    assert sensor.full_periods(wave, 0.6)[:3] == pytest.approx([1e-3, 0.99e-3, 0.98e-3], rel=1e-3)
    with pytest.raises(sensor.BenchError, match="needed"):
        sensor.settled_period(wave, 0.6, 6)


def test_bank_node_follows_the_view():
    schematic = ".subckt osc_core VDD VSS\nxbank VSS RAMP GA cap_bank\n.ends\n"
    extracted = ".subckt osc_core VDD VSS\nX6 xbank_ca VSS cap_cmim l=18.3u w=18.3u\n.ends\n"
    assert sensor.bank_node(schematic) == "xcore.xbank.ca"
    assert sensor.bank_node(extracted) == "xcore.xbank_ca"
    for bad in ("", ".subckt toggle A\n.ends\n", ".subckt osc_core A\nr1 a b 1\n.ends\n"):
        with pytest.raises(sensor.BenchError):
            sensor.bank_node(bad)


# speed change

def wave_from_rises(rises, duty_share=0.5, vdd=1.2, points=40000):
    """OUT high from each rise for duty_share of the period that follows it."""
    time = np.linspace(0.0, rises[-1] + 1e-3, points)
    out = np.zeros_like(time)
    for start, end in zip(rises, rises[1:]):
        out[(time >= start) & (time < start + duty_share * (end - start))] = vdd
    return wave_of(time, out)


@pytest.mark.parametrize("before,after", [(300e-6, 1200e-6), (1200e-6, 300e-6)])
def test_codes_after_change_known(before, after):
    # three periods at the old speed, one mixed period, then the new speed
    rises = [200e-6 + k * before for k in range(4)]
    rises.append(rises[-1] + 0.5 * before + 0.5 * after)
    rises += [rises[-1] + k * after for k in range(1, 5)]
    wave = wave_from_rises(rises)
    # the change follows the fifth crossing, the fall inside the third period
    codes, unsettled = sensor.codes_after_change(wave, 0.6, 5)
    assert codes[0] == pytest.approx(before, rel=1e-3)
    assert codes[1] == pytest.approx(0.5 * (before + after), rel=1e-3)
    assert codes[-1] == pytest.approx(after, rel=1e-3)
    assert unsettled == 2


def test_codes_after_change_refuses_short_or_unsettled_runs():
    rises = [200e-6 + k * 300e-6 for k in range(4)]
    with pytest.raises(sensor.BenchError):
        sensor.codes_after_change(wave_from_rises(rises), 0.6, 5)
    drifting = [200e-6 + k * 300e-6 + 2e-6 * k * k for k in range(9)]
    with pytest.raises(sensor.BenchError):
        sensor.codes_after_change(wave_from_rises(drifting), 0.6, 3)


def test_parse_speeds():
    assert sensor.parse_speeds("1x") == (0,)
    assert sensor.parse_speeds("4x") == (1,)
    assert sensor.parse_speeds("1x,4x") == (0, 1)
    for wrong in ("2x", "", "1x,2x"):
        with pytest.raises(sensor.BenchError):
            sensor.parse_speeds(wrong)


def test_deck_speed_change_on_standin(tmp_path):
    runner = standin_runner(tmp_path)
    runner.estimate = lambda point: fake_estimate(300e-6, 3.6e-10, 150e-6)
    point = sensor.Point(37.0, 1.2, 0, change_after=3, change_share=0.4)
    wave = runner.simulate(point, sensor.CHANGE_CROSSINGS)
    deck = (tmp_path / point.name / "run.sp").read_text()
    assert "alter vspeed dc = 1.2" in deck
    # the stand-in's phase jumps at the change, so only the settled period is checked
    codes, _ = sensor.codes_after_change(wave, 0.6, 3)
    assert codes[-1] == pytest.approx(1200e-6, rel=5e-3)


def test_trim_table_rows(tmp_path, capsys):
    # a period 5.5 % short at 37 C reads hot, and the table keeps the sign
    def periods(point):
        return law_period(point.temp) * (0.945 if point.temp == 37.0 else 1.0)

    table = tmp_path / "trim.csv"
    sensor.bench_trim(FakeRunner(periods), 37.0, 1.2, str(table), (0,))
    sensor.bench_trim(FakeRunner(periods), 37.0, 1.2, str(table), (0,))
    lines = table.read_text().splitlines()
    assert lines[0].startswith("corner,seed,speed,temp_c")
    assert len(lines) == 1 + 2 * 3
    row = dict(zip(lines[0].split(","), lines[2].split(",")))
    assert row["temp_c"] == "37" and row["speed"] == "1x"
    assert 0.8 < float(row["error_c"]) < 1.3


def test_first_failure_ends_the_bench(tmp_path):
    runner = sensor.Runner(tmp_path, "", "", "tt", workers=2)

    def measure(point):
        if point.temp == 20.0:
            raise sensor.BenchError("stopped")
        return point.temp

    with pytest.raises(sensor.BenchError, match="stopped"):
        runner.map(measure, [sensor.Point(t, 1.2, 0) for t in (20.0, 37.0)])
    assert runner.abandoned.is_set()
    with pytest.raises(sensor.BenchError, match="another run"):
        runner.ngspice("* never run\n.end\n", "late")
    assert not (tmp_path / "late" / "run.log").exists()


def test_map_keeps_every_result(tmp_path):
    runner = sensor.Runner(tmp_path, "", "", "tt", workers=2)
    points = [sensor.Point(t, 1.2, 0) for t in (20.0, 37.0, 60.0)]
    assert runner.map(lambda point: 2 * point.temp, points) == {
        point: 2 * point.temp for point in points}
    assert not runner.abandoned.is_set()
