import shutil
import sys
from pathlib import Path

import pytest

import flow_report

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "flow_run"
SLACK = Path("reports/sky130hd/dultra_seq/base/corner_slack.txt")
ROUTE = Path("logs/sky130hd/dultra_seq/base/5_2_route.json")


@pytest.fixture
def run(tmp_path):
    work = tmp_path / "flow"
    shutil.copytree(CASE, work)
    return work


def figures(capsys):
    lines = capsys.readouterr().out.splitlines()
    return dict(line.split(" = ") for line in lines if " = " in line)


def test_known_answer(run, capsys):
    # Each corner and check carries a different number, so a swapped corner
    # or a setup read as hold shows up.
    assert flow_report.main([str(run)]) == 0
    assert figures(capsys) == {"setup_slack_ns": "16.9636", "hold_slack_ns": "0.1050",
                               "violations": "3"}


def test_corners_in_the_other_order(run, capsys):
    path = run / SLACK
    path.write_text("\n".join(reversed(path.read_text().splitlines())) + "\n")
    assert flow_report.main([str(run)]) == 0
    assert figures(capsys)["setup_slack_ns"] == "16.9636"


def test_negative_slack_is_kept(run, capsys):
    path = run / SLACK
    path.write_text(path.read_text().replace("fast hold 0.1050", "fast hold -0.0420"))
    assert flow_report.main([str(run)]) == 0
    assert figures(capsys)["hold_slack_ns"] == "-0.0420"


@pytest.mark.parametrize("file", [SLACK, ROUTE])
def test_missing_report_fails(run, capsys, file):
    (run / file).unlink()
    assert flow_report.main([str(run)]) != 0
    assert "cannot read" in capsys.readouterr().err


@pytest.mark.parametrize("old, new", [
    ("slow setup 16.9636", "slow setup"),
    ("slow setup 16.9636", "slow setup sixteen"),
    ("slow setup 16.9636", "slow setup 1e+30"),
    ("slow setup 16.9636", "slow recovery 16.9636"),
    ("fast hold 0.1050\n", ""),
    ("fast hold 0.1050", "fast hold 0.1050\nfast hold 0.2000"),
])
def test_garbled_slack_fails(run, capsys, old, new):
    path = run / SLACK
    path.write_text(path.read_text().replace(old, new))
    assert flow_report.main([str(run)]) != 0
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("text", ["", "{", '{"detailedroute__route__drc_errors": "none"}',
                                  '{"detailedroute__route__drc_errors__iter:0": 0}', "[]"])
def test_garbled_route_metrics_fail(run, capsys, text):
    (run / ROUTE).write_text(text)
    assert flow_report.main([str(run)]) != 0
    assert capsys.readouterr().out == ""
