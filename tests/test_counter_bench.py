import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "counter"
SCRIPT = ROOT / "benches" / "counter.py"
sys.path.insert(0, str(ROOT / "benches"))

import counter  # noqa: E402

COUNTER_ITEM = "FAIL at "
RESET_ITEM = "unknown output bit "


def case(name):
    return (CASES / name).read_text()


def test_passing_logs():
    assert counter.summary(case("counter_pass.log"), "failures", COUNTER_ITEM) == 0
    assert counter.summary(case("reset_pass.log"), "unknown_outputs", RESET_ITEM) == 0


def test_failures_are_reported():
    assert counter.summary(case("counter_failures.log"), "failures", COUNTER_ITEM) == 4
    assert counter.summary(case("reset_unknown.log"), "unknown_outputs", RESET_ITEM) == 24


@pytest.mark.parametrize("name", [
    "counter_missing.log",
    "counter_garbled.log",
    "counter_twice.log",
    "counter_disagrees.log",
])
def test_bad_counter_log_fails(name):
    with pytest.raises(counter.BenchError):
        counter.summary(case(name), "failures", COUNTER_ITEM)


def test_bad_reset_log_fails():
    with pytest.raises(counter.BenchError):
        counter.summary(case("reset_garbled.log"), "unknown_outputs", RESET_ITEM)
    with pytest.raises(counter.BenchError):
        counter.summary(case("counter_pass.log"), "unknown_outputs", RESET_ITEM)


# stand-ins for iverilog and vvp: the compiler writes its image, and the simulator
# prints the case log named after the image
FAKE_IVERILOG = """\
import os, sys
args = sys.argv[1:]
open(args[args.index("-o") + 1], "w").close()
sys.exit(int(os.environ.get("FAKE_COMPILE_STATUS", "0")))
"""

FAKE_VVP = """\
import os, sys
from pathlib import Path
stem = Path(sys.argv[-1]).stem
print(Path(os.environ["FAKE_LOGS"], os.environ["FAKE_" + stem.upper()]).read_text(), end="")
sys.exit(int(os.environ.get("FAKE_RUN_STATUS", "0")))
"""


def run(tmp_path, path, **env):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("FAKE_")}
    environment.update(PATH=str(path), FAKE_LOGS=str(CASES), **env)
    return subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "run")], capture_output=True,
                          text=True, env=environment)


@pytest.fixture
def tools(tmp_path):
    folder = tmp_path / "bin"
    folder.mkdir()
    for name, text in (("iverilog", FAKE_IVERILOG), ("vvp", FAKE_VVP)):
        path = folder / name
        path.write_text(f"#!{sys.executable}\n{text}")
        path.chmod(0o755)
    return folder


def no_figure(result):
    return "failures" not in result.stdout and "unknown_outputs" not in result.stdout


def test_figures_through_the_script(tmp_path, tools):
    result = run(tmp_path, tools, FAKE_COUNTER_TB="counter_failures.log", FAKE_RESET_TB="reset_pass.log")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 4", "unknown_outputs = 0"]


def test_iverilog_missing_fails(tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    result = run(tmp_path, empty)
    assert result.returncode != 0
    assert no_figure(result)
    assert "iverilog not found" in result.stderr


def test_compile_failure_fails(tmp_path, tools):
    result = run(tmp_path, tools, FAKE_COMPILE_STATUS="1", FAKE_COUNTER_TB="counter_pass.log",
                 FAKE_RESET_TB="reset_pass.log")
    assert result.returncode != 0
    assert no_figure(result)


def test_crash_fails(tmp_path, tools):
    result = run(tmp_path, tools, FAKE_RUN_STATUS="1", FAKE_COUNTER_TB="counter_pass.log",
                 FAKE_RESET_TB="reset_pass.log")
    assert result.returncode != 0
    assert no_figure(result)


@pytest.mark.parametrize("counter_log, reset_log", [
    ("counter_missing.log", "reset_pass.log"),
    ("counter_pass.log", "reset_garbled.log"),
])
def test_bad_summary_fails_through_the_script(tmp_path, tools, counter_log, reset_log):
    result = run(tmp_path, tools, FAKE_COUNTER_TB=counter_log, FAKE_RESET_TB=reset_log)
    assert result.returncode != 0
    assert no_figure(result)
