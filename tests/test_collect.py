import csv
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import collect  # noqa: E402
from collect import CollectError  # noqa: E402


def noise_line(temp, rms=0.019306, sense=0.013564, cmp=0.013738, corner="tt"):
    return (f"noise {corner} temp={temp:.1f}: trip=0.29322, tc_pct=5.2829, res_sense_c={sense}, "
            f"res_cmp_c={cmp}, res_c_rms={rms}")


def sweep_log(changed=None):
    changed = changed or {}
    lines = [changed.get(temp, noise_line(temp, rms=0.01 + 1e-3 * temp / 10))
             for temp in collect.TEMPS]
    lines.append("row resolution, met: 0.017 °C rms (at most 0.02) at tt temp=70.0")
    lines.append("Not a sign-off. Configured netlists; runs in build/resolution/runs/spec")
    return "\n".join(line for line in lines if line is not None) + "\n"


def test_known_log_gives_known_rows(tmp_path):
    log = tmp_path / "noise.log"
    log.write_text(sweep_log())
    table = tmp_path / "resolution.csv"
    assert collect.main([str(log), str(table)]) == 0
    lines = table.read_text().splitlines()
    assert lines[0].startswith("# benches/collect.py")
    rows = list(csv.DictReader(lines[1:]))
    assert [row["temp_c"] for row in rows] == ["0", "10", "20", "30", "40", "50", "60", "70"]
    assert rows[3] == {"corner": "tt", "temp_c": "30", "res_c_rms": "0.013",
                       "res_sense_c": "0.013564", "res_cmp_c": "0.013738"}


def test_figures_are_read_by_name():
    runs = collect.parse_runs(noise_line(20.0, rms=0.01884, sense=0.013348, cmp=0.013296))
    row = collect.resolution_rows(runs, temps=(20.0,))[0]
    assert (row["res_c_rms"], row["res_sense_c"], row["res_cmp_c"]) == ("0.01884", "0.013348",
                                                                        "0.013296")


def test_timed_out_run_fails_with_its_message():
    timeout = ("noise tt temp=0.0: ngspice had not finished after 5 minutes; "
               "see build/resolution/runs/spec/noise/tt_temp_0.0/run.log")
    runs = collect.parse_runs(sweep_log({0.0: timeout}))
    with pytest.raises(CollectError, match="res_c_rms is missing at tt and 0 C: ngspice had not"):
        collect.resolution_rows(runs)


@pytest.mark.parametrize("bad", [
    noise_line(40.0).replace("res_cmp_c=0.013738, ", ""),
    noise_line(40.0, rms="abc"),
    noise_line(40.0, rms="nan"),
    noise_line(40.0, sense="-0.0135"),
    None,
])
def test_missing_or_garbled_figure_fails(bad):
    with pytest.raises(CollectError, match="40"):
        collect.resolution_rows(collect.parse_runs(sweep_log({40.0: bad})))


def test_only_the_temperatures_asked_for(tmp_path):
    log = tmp_path / "noise.log"
    log.write_text(sweep_log({0.0: None, 10.0: None}))
    table = tmp_path / "resolution.csv"
    assert collect.main([str(log), str(table)]) == 1
    assert collect.main([str(log), str(table), "--temps", "20,30,40,50,60,70"]) == 0
    rows = list(csv.DictReader(table.read_text().splitlines()[1:]))
    assert [row["temp_c"] for row in rows] == ["20", "30", "40", "50", "60", "70"]
    assert collect.main([str(log), str(table), "--temps", "20,x"]) == 1


def test_repeated_run_fails():
    with pytest.raises(CollectError, match="twice"):
        collect.parse_runs(sweep_log() + noise_line(10.0) + "\n")


def test_missing_log_fails_and_writes_nothing(tmp_path, capsys):
    table = tmp_path / "resolution.csv"
    assert collect.main([str(tmp_path / "missing.log"), str(table)]) == 1
    assert "cannot read" in capsys.readouterr().err
    assert not table.exists()
    empty = tmp_path / "empty.log"
    empty.write_text("")
    assert collect.main([str(empty), str(table)]) == 1
    assert not table.exists()
