import os
import stat
import sys
import threading
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import sensor  # noqa: E402

# counts its runs, and stops like ngspice on a deck that asks for it
STANDIN_NGSPICE = """#!/bin/sh
echo "$PWD" >> "$STANDIN_COUNT"
if grep -q "standin stop" run.sp; then
  echo "doAnalyses: TRAN:  Timestep too small"
  exit 0
fi
echo "standin log of $(head -1 run.sp)"
"""


@pytest.fixture
def standin(tmp_path, monkeypatch):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    script = bin_dir / "ngspice"
    script.write_text(STANDIN_NGSPICE)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    count = tmp_path / "count.txt"
    count.touch()
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("STANDIN_COUNT", str(count))
    return lambda: len(count.read_text().splitlines())


def netlist(tmp_path, name, body, bench="trim"):
    path = tmp_path / name
    path.write_text(f"* The cells of bench {bench}\n{body}\n")
    return path


def runner(tmp_path, bench, cells):
    return sensor.Runner(tmp_path / bench, "", str(cells), "tt", workers=1, store=tmp_path / "runs")


def deck(cells, extra=""):
    return f"title\n.include {cells}\n{extra}\n.end\n"


def test_benches_with_the_same_cells_share_a_run(tmp_path, standin):
    trim_cells = netlist(tmp_path, "trim.spice", ".subckt a\n.ends", "trim")
    line_cells = netlist(tmp_path, "line.spice", ".subckt a\n.ends", "line")
    first = runner(tmp_path, "trim", trim_cells)
    second = runner(tmp_path, "line", line_cells)
    path, text = first.ngspice(deck(trim_cells), "t37")
    again, same = second.ngspice(deck(line_cells), "t37")
    assert standin() == 1
    assert again == path and same == text and "standin log of title" in text
    assert (tmp_path / "line" / "t37").resolve() == path.resolve()


def test_other_cells_or_deck_run_again(tmp_path, standin):
    cells = netlist(tmp_path, "a.spice", ".subckt a\n.ends")
    other = netlist(tmp_path, "b.spice", ".subckt a\nr1 1 0 1k\n.ends")
    runner(tmp_path, "trim", cells).ngspice(deck(cells), "t37")
    runner(tmp_path, "line", other).ngspice(deck(other), "t37")
    runner(tmp_path, "func", cells).ngspice(deck(cells, "* at 35 C"), "t35")
    assert standin() == 3
    assert len(list((tmp_path / "runs").iterdir())) == 3


def test_a_stop_is_shared_without_running_again(tmp_path, standin):
    cells = netlist(tmp_path, "a.spice", ".subckt a\n.ends")
    for bench in ("trim", "line"):
        with pytest.raises(sensor.BenchError, match="timestep too small"):
            runner(tmp_path, bench, cells).ngspice(deck(cells, "* standin stop"), "t0")
    assert standin() == 1


def test_a_run_its_bench_gave_up_is_run_by_the_next(tmp_path, standin):
    cells = netlist(tmp_path, "a.spice", ".subckt a\n.ends")
    given_up = runner(tmp_path, "trim", cells)
    given_up.abandon()
    with pytest.raises(sensor.BenchError, match="another run"):
        given_up.ngspice(deck(cells), "t37")
    assert standin() == 0
    runner(tmp_path, "line", cells).ngspice(deck(cells), "t37")
    assert standin() == 1


def test_waiting_bench_takes_the_result_of_the_running_one(tmp_path, standin):
    cells = netlist(tmp_path, "a.spice", ".subckt a\n.ends")
    waiting = runner(tmp_path, "line", cells)
    path = tmp_path / "runs" / sensor.run_key(deck(cells), cells)
    path.mkdir(parents=True)
    results = []
    with (path / "lock").open("w") as handle:
        sensor.fcntl.flock(handle, sensor.fcntl.LOCK_EX)
        thread = threading.Thread(target=lambda: results.append(waiting.ngspice(deck(cells), "t37")))
        thread.start()
        (path / "run.log").write_text("log of the other bench")
        (path / "status").write_text("done\n")
        sensor.fcntl.flock(handle, sensor.fcntl.LOCK_UN)
    thread.join()
    assert standin() == 0
    assert results == [(path, "log of the other bench")]


def test_waiting_bench_that_gives_up_stops_waiting(tmp_path, standin):
    cells = netlist(tmp_path, "a.spice", ".subckt a\n.ends")
    waiting = runner(tmp_path, "line", cells)
    path = tmp_path / "runs" / sensor.run_key(deck(cells), cells)
    path.mkdir(parents=True)
    errors = []

    def ask():
        try:
            waiting.ngspice(deck(cells), "t37")
        except sensor.BenchError as error:
            errors.append(str(error))

    with (path / "lock").open("w") as handle:
        sensor.fcntl.flock(handle, sensor.fcntl.LOCK_EX)
        thread = threading.Thread(target=ask)
        thread.start()
        waiting.abandon()
        thread.join()
    assert standin() == 0
    assert errors and "another run" in errors[0]


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(sensor.BenchError, match="cannot read"):
        sensor.run_key("title\n.end\n", tmp_path / "none.spice")
