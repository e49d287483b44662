import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import run as flow  # noqa: E402

CASES = Path(__file__).parent / "cases" / "flow"


def read(name):
    return (CASES / name).read_text()


def layout(tmp_path, corners="corner_slack.rpt", route="route.json", sdc="final.sdc"):
    folders = [tmp_path / kind for kind in ("reports", "logs", "results")]
    for folder in folders:
        folder.mkdir()
    reports, logs, results = folders
    shutil.copy(CASES / corners, reports / "6_corner_slack.rpt")
    shutil.copy(CASES / route, logs / "5_2_route.json")
    shutil.copy(CASES / sdc, results / "6_final.sdc")
    (results / "6_final.gds").write_bytes(b"\0")
    return folders


def test_known_run(tmp_path):
    assert flow.figures(*layout(tmp_path)) == (14.9387, 0.1144, 0)


def test_corner_slacks():
    slacks = flow.corner_slacks(read("corner_slack.rpt"))
    assert slacks == {
        ("slow", "setup"): 14.9387,
        ("slow", "hold"): 0.2717,
        ("fast", "setup"): 15.5962,
        ("fast", "hold"): 0.1144,
    }


def test_negative_slack_keeps_its_sign():
    setup, hold = flow.worst_slacks(flow.corner_slacks(read("corner_slack_negative.rpt")))
    assert setup == -0.2154
    assert hold == 0.0312


@pytest.mark.parametrize("corners", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_in_either_order(corners):
    slacks = {
        ("slow", "setup"): 1.5,
        ("slow", "hold"): 0.3,
        ("fast", "setup"): 2.5,
        ("fast", "hold"): -0.05,
    }
    assert flow.worst_slacks(slacks, corners) == (1.5, -0.05)
    report = "\n".join(f"{corner} {check} {slacks[corner, check]}" for corner in corners for check in flow.CHECKS)
    assert flow.worst_slacks(flow.corner_slacks(report)) == (1.5, -0.05)


def test_route_violations():
    assert flow.route_violations(read("route.json")) == 0
    assert flow.route_violations(read("route_violations.json")) == 4


@pytest.mark.parametrize("name", ["corner_slack_missing.rpt", "corner_slack_garbled.rpt"])
def test_bad_corner_report_fails(name):
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(flow.corner_slacks(read(name)))


def test_repeated_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(read("corner_slack.rpt") + "slow hold 0.5000\n")


@pytest.mark.parametrize("text", [read("route_truncated.json"), "[]", '{"detailedroute__route__drc_errors": 0}'])
def test_bad_route_metrics_fail(text):
    with pytest.raises(flow.FlowError):
        flow.route_violations(text)


@pytest.mark.parametrize("name", ["6_corner_slack.rpt", "5_2_route.json", "6_final.sdc", "6_final.gds"])
def test_missing_file_fails(tmp_path, name):
    folders = layout(tmp_path)
    for folder in folders:
        (folder / name).unlink(missing_ok=True)
    with pytest.raises(flow.FlowError, match="missing"):
        flow.figures(*folders)


def test_missing_derate_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="derate"):
        flow.figures(*layout(tmp_path, sdc="final_no_derate.sdc"))


def test_garbled_report_gives_no_figure(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.figures(*layout(tmp_path, corners="corner_slack_garbled.rpt"))


@pytest.mark.parametrize("recipe", ["@exit 3", "@true"])
def test_failed_flow_prints_no_figure(tmp_path, monkeypatch, capsys, recipe):
    flow_home = tmp_path / "flow_home"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text(f"all:\n\t{recipe}\n")
    monkeypatch.setenv("FLOW_HOME", str(flow_home))
    assert flow.main(tmp_path / "work") == 1
    assert capsys.readouterr().out == ""


def test_missing_flow_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert flow.main(tmp_path / "work") == 1
    assert capsys.readouterr().out == ""
