import csv
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import sensor  # noqa: E402
import slow_cases  # noqa: E402

STOP_LOG = """\
doAnalyses: pause requested

tran simulation interrupted
doAnalyses: TRAN:  Timestep too small; time = 0.00678826, timestep = 5.03437e-17: \
trouble with node "xptat.n2"


simulation aborted
"""

# 1x period of 50 ms from I_S and VPTAT, ready edge at 7 ms
ESTIMATE = sensor.Estimate(current=2 * sensor.UNIT_CAP * 0.1 / 50e-3, vptat=0.1, vcas=0.5,
                           ready=7e-3)


def square_wave_rows(period, start, stop, vdd=0.9, points=4000):
    time = np.linspace(0.0, stop, points)
    phase = np.clip((time - start) / period, 0.0, None)
    out = np.where((time >= start) & (phase - np.floor(phase) < 0.5), vdd, 0.0)
    return [[t, v, t, 0.0, t, 0.0, t, -1e-9] for t, v in zip(time, out)]


def fake_runner(tmp_path, outcome, cpu=42.0):
    """A real runner whose ngspice writes what the outcome names and adds its CPU time."""
    runner = sensor.Runner(tmp_path, "", "netlist.spice", "ss", workers=1)
    runner.estimate = lambda point: ESTIMATE
    runner.decks = []

    def ngspice(deck, name):
        runner.decks.append(deck)
        runner.cpu_seconds += cpu
        path = tmp_path / name
        path.mkdir()
        if outcome == "stop":
            (path / "run.log").write_text(STOP_LOG)
            raise sensor.SolverStop(f"ngspice failed at {name}: timestep too small")
        if outcome == "garbled log":
            (path / "run.log").write_text("doAnalyses: TRAN:  Timestep too small\n")
            raise sensor.SolverStop(f"ngspice failed at {name}: timestep too small")
        if outcome == "garbled wave":
            (path / "wave.txt").write_text("0 0.1 0 0.2\n1e-3 abc\n")
        else:
            np.savetxt(path / "wave.txt", square_wave_rows(50e-3, 10e-3, 200e-3))
        return path, ""

    runner.ngspice = ngspice
    return runner


def one_run(divisor=800, speed=0):
    return slow_cases.Run(sensor.Point(0.0, 0.9, speed), sensor.Attempt("bench", divisor), 3)


def test_stop_place_reads_time_and_node():
    assert slow_cases.stop_place(STOP_LOG) == (pytest.approx(6.78826e-3), "node xptat.n2")
    instance = ("doAnalyses: TRAN:  Timestep too small; time = 0.0878, timestep = 1e-17: "
                "trouble with sg13_lv_nmos-instance xcore.xcmp.m5\n")
    assert slow_cases.stop_place(instance) == (pytest.approx(0.0878),
                                               "sg13_lv_nmos-instance xcore.xcmp.m5")
    assert slow_cases.stop_place("Timestep too small; time = 1e-3, timestep = 1e-17\n")[1] == ""
    for garbled in ("", "Timestep too small\n", "Timestep too small; time = e-3.\n"):
        with pytest.raises(sensor.BenchError):
            slow_cases.stop_place(garbled)


def test_completed_run_row(tmp_path):
    runner = fake_runner(tmp_path, "complete", cpu=87.4)
    values = slow_cases.measure(runner, ESTIMATE, one_run(), "")
    assert values["status"] == "completed" and values["seed"] == "none"
    assert float(values["period_us"]) == pytest.approx(50e3, rel=2e-3)
    assert len(values["periods_us"].split()) == 3
    assert values["cpu_s"] == "87.4" and values["stop_ms"] == "" and values["ready_ms"] == "7.0000"
    step = float(runner.decks[0].split("tran ")[1].split()[0])
    assert step == pytest.approx(50e-3 / 800, rel=1e-4)


def test_stopped_run_row(tmp_path):
    runner = fake_runner(tmp_path, "stop", cpu=14.5)
    values = slow_cases.measure(runner, ESTIMATE, one_run(804, speed=1), "3")
    assert values["status"] == "stopped" and values["seed"] == "3" and values["speed"] == "4x"
    assert values["stop_ms"] == "6.78826" and values["stop_at"] == "node xptat.n2"
    assert values["cpu_s"] == "14.5" and values["divisor"] == "804"
    assert values["period_us"] == ""


@pytest.mark.parametrize("outcome", ["garbled log", "garbled wave"])
def test_garbled_run_fails(tmp_path, outcome):
    with pytest.raises(sensor.BenchError):
        slow_cases.measure(fake_runner(tmp_path, outcome), ESTIMATE, one_run(), "")


def test_settings_and_plan():
    settings = slow_cases.parse_settings(slow_cases.SETTINGS)
    nominal = slow_cases.plan(settings, "", "ss")
    sample = slow_cases.plan(settings, "7", "ss")
    assert sum(len(chain) == 1 for chain in nominal) == 7 * 8
    assert [len(chain) for chain in nominal[-2:]] == [3, 3]
    assert len(sample) == 2 * 8 and all(len(chain) == 1 for chain in sample)

    # settings in the order given, each at its two largest steps
    labels = [(chain[0].attempt.tolerances, chain[0].attempt.divisor) for chain in sample]
    assert labels[::2] == [("bench", 800), ("bench", 804), ("bench", 400), ("bench", 402),
                           ("tight", 400), ("tight", 402), ("tight", 800), ("tight", 804)]
    restart = [chain[0] for chain in nominal if chain[0].point.restart]
    assert restart[0].crossings == sensor.STARTUP_CROSSINGS
    assert nominal[-1][0].crossings == 7 and nominal[-1][0].attempt.divisor == 1600

    for wrong in ("bench", "loose/800", "tight/0", "tight/x", ""):
        with pytest.raises(sensor.BenchError):
            slow_cases.parse_settings(wrong)


def test_every_run_is_kept_and_a_chain_ends_at_its_completion(tmp_path):
    outcomes = iter(["stop", "complete", "stop", "complete"])

    def make_runner():
        return fake_runner(tmp_path, next(outcomes, "complete"))

    chains = [[one_run(1600), one_run(1608), one_run(1616)], [one_run(800)], [one_run(804)]]
    table = tmp_path / "cases.csv"
    rows, errors = slow_cases.run_all(fake_runner(tmp_path / "shared", "complete"), make_runner,
                                      chains, "", 1, table)
    assert not errors
    assert [values["divisor"] for values in rows] == ["1600", "1608", "800", "804"]
    lines = table.read_text().splitlines()
    assert lines[0] == slow_cases.TITLE.strip()
    table_rows = list(csv.DictReader(lines[1:]))
    assert [values["status"] for values in table_rows] == [
        "stopped", "completed", "stopped", "completed"]


def test_failed_run_is_an_error_and_the_others_still_run(tmp_path):
    outcomes = iter(["complete", "garbled wave", "stop"])

    def make_runner():
        return fake_runner(tmp_path, next(outcomes))

    chains = [[one_run(800)], [one_run(804)], [one_run(400)]]
    rows, errors = slow_cases.run_all(fake_runner(tmp_path / "shared", "complete"), make_runner,
                                      chains, "", 1)
    assert len(errors) == 1 and "804" in errors[0]
    assert [values["status"] for values in rows] == ["completed", "stopped"]


def test_refused_estimate_fails_every_run_once(tmp_path):
    shared = fake_runner(tmp_path / "shared", "complete")
    calls = []

    def refuse(point):
        calls.append(point)
        raise sensor.BenchError("RDY is low at the end of the generator's run (0.04 s)")

    shared.estimate = refuse
    chains = [[one_run(800)], [one_run(804)], [one_run(400, speed=1)]]
    rows, errors = slow_cases.run_all(shared, lambda: fake_runner(tmp_path, "complete"), chains,
                                      "6", 1)
    assert not rows and len(errors) == 3 and all("RDY" in error for error in errors)
    assert len(calls) == 1
