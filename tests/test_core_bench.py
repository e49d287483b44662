import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
STAND_INS = ROOT / "tests" / "cases" / "decks" / "dummy_core.spice"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s+=\s+(\S+)\s*$")


def run_core(workdir, temp=37.0, vdd=1.2, params=None):
    """Run benches/core.sp on the stand-ins and return its figures."""
    assert shutil.which("ngspice"), "ngspice is needed for the deck tests"
    lines = (ROOT / "benches" / "core.sp").read_text().splitlines()
    body = [line for line in lines[1:] if not line.startswith(".include $ROOT")]
    header = [lines[0], f".temp {temp}", f".param vdd={vdd}", f".include {STAND_INS}"]
    header += [f".param {name}={value}" for name, value in (params or {}).items()]
    path = Path(workdir) / "core.sp"
    path.write_text("\n".join(header + body) + "\n")
    run = subprocess.run(["ngspice", "-b", str(path)], cwd=workdir, capture_output=True, text=True, timeout=600)
    figures = {}
    for line in run.stdout.splitlines():
        if match := FIGURE.match(line):
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


def figure(figures, name):
    values = figures.get(name, [])
    assert len(values) == 1, f"{name} printed {len(values)} times"
    return values[0]


@pytest.mark.parametrize("ratio,temp,vdd", [(4.0, 37.0, 1.2), (3.7, 0.0, 0.9), (4.3, 70.0, 1.32)])
def test_core_known_ratio(tmp_path, ratio, temp, vdd):
    figures = run_core(tmp_path, temp=temp, vdd=vdd, params={"dummy_ratio": ratio})
    assert figure(figures, "period_1x_us") == pytest.approx(300.0, rel=2e-3)
    assert figure(figures, "period_4x_us") == pytest.approx(300.0 * ratio, rel=2e-3)
    assert figure(figures, "speed_ratio") == pytest.approx(ratio, rel=2e-3)


def test_core_dead_prints_no_figure(tmp_path):
    figures = run_core(tmp_path, params={"dummy_alive": 0})
    assert not figures.keys() & {"speed_ratio", "period_1x_us", "period_4x_us"}
