import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s+=\s+(\S+)\s*$")
STANDINS = ROOT / "tests" / "cases" / "decks" / "bank_standins.spice"

# the stand-in switches are b-sources, so the kit device's drain current is read from them
DEVICE_CURRENT = re.compile(r"@n\.(xbank\.\w+)\.nsg13_lv_nmos\[ids\]")


def run_bank(workdir, temp=37.0, vdd=1.2, **params):
    lines = (ROOT / "benches" / "bank.sp").read_text().splitlines()
    header = [lines[0], f".temp {temp}", f".param vdd={vdd}", f".include {STANDINS}"]
    header += [f".param standin_{name}={value}" for name, value in params.items()]
    body = [DEVICE_CURRENT.sub(r"@b.\1.bsw[i]", line) for line in lines[1:]
            if not line.startswith(".include $ROOT")]
    path = Path(workdir) / "bank.sp"
    path.write_text("\n".join(header + body) + "\n")
    run = subprocess.run(["ngspice", "-b", str(path)], cwd=workdir, capture_output=True,
                         text=True, timeout=600)
    figures = {}
    for line in run.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures, run.stdout


def figure(figures, name):
    values = figures.get(name, [])
    assert len(values) == 1, f"{name} printed {len(values)} times"
    return values[0]


def trip_short(vptat):
    """C_eff read through the instrument, which trips about 2.5 mV short of vptat."""
    return 1 - 2.5e-3 / vptat


def test_known_banks(tmp_path):
    figures, _ = run_bank(tmp_path)
    for bank in "ab":
        assert figure(figures, f"ceff_{bank}_1x_ff") == pytest.approx(500.0 * trip_short(0.3), rel=3e-3)
        assert figure(figures, f"ceff_{bank}_4x_ff") == pytest.approx(2000.0 * trip_short(0.3), rel=5e-3)
    assert figure(figures, "ceff_ratio") == pytest.approx(4.0, rel=3e-3)
    assert figure(figures, "ceff_match_pct") < 0.2
    assert figure(figures, "leak_pct") == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("skew", [0.01, -0.01])
def test_bank_mismatch(tmp_path, skew):
    # the stand-ins resolve a bank to about 0.3 %, so the skew is well above that
    figures, _ = run_bank(tmp_path, skew=skew)
    for speed in ("1x", "4x"):
        ratio = figure(figures, f"ceff_b_{speed}_ff") / figure(figures, f"ceff_a_{speed}_ff")
        assert ratio == pytest.approx(1 + skew, abs=4e-3)
    assert figure(figures, "ceff_match_pct") == pytest.approx(200 * abs(skew) / (2 + skew), abs=0.3)


def test_ramp_capacitance_drops_out(tmp_path):
    figures, _ = run_bank(tmp_path, ramp="100f")
    assert figure(figures, "ceff_a_1x_ff") == pytest.approx(500.0 * trip_short(0.3), rel=3e-3)
    assert figure(figures, "ceff_ratio") == pytest.approx(4.0, rel=3e-3)


def test_known_leakage(tmp_path):
    # four off switches leak 1.5 pA each against 300 pA: 2 % of the current, and the
    # charge per ramp grows by the same share
    figures, _ = run_bank(tmp_path, leak="1.5p", temp=0.0, vdd=0.9)
    vptat = 0.3 * 273.15 / 310.15
    assert figure(figures, "leak_pct") == pytest.approx(2.0, abs=0.05)
    assert figure(figures, "ceff_a_1x_ff") == pytest.approx(500.0 / 0.98 * trip_short(vptat), rel=3e-3)


def test_dead_source_prints_nothing(tmp_path):
    figures, _ = run_bank(tmp_path, **{"is": 0})
    assert not {"ceff_ratio", "ceff_match_pct", "leak_pct"} & set(figures)
