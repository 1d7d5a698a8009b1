import json
from pathlib import Path

import pytest

from flow import run_flow
from flow.run_flow import FlowError, corner_slacks, drc_items, route_violations

CASES = Path(__file__).resolve().parent / "cases"


def write_slacks(tmp_path, rows):
    path = tmp_path / "6_corner_slack.rpt"
    path.write_text("".join(f"{corner} {check} {value}\n" for corner, check, value in rows))
    return path


# KNOWN ANSWER

def test_corner_slacks_take_the_worst_corner_of_each_check():
    assert corner_slacks(CASES / "flow_corner_slack.rpt") == {"setup": 158.2456, "hold": 0.1212}


@pytest.mark.parametrize("slow, fast", [((2.0, 0.5), (3.0, -0.25)), ((3.0, -0.25), (2.0, 0.5))])
def test_worst_slack_in_either_order(tmp_path, slow, fast):
    path = write_slacks(tmp_path, [("slow", "setup", slow[0]), ("slow", "hold", slow[1]),
                                   ("fast", "setup", fast[0]), ("fast", "hold", fast[1])])
    assert corner_slacks(path) == {"setup": 2.0, "hold": -0.25}


def test_route_violations_add_drc_errors_and_antenna_nets():
    assert route_violations(CASES / "flow_route.json") == 5


def test_drc_items_are_counted():
    assert drc_items(CASES / "flow_drc.lyrdb") == 2


def test_clean_drc_database_counts_zero(tmp_path):
    path = tmp_path / "clean.lyrdb"
    path.write_text("<report-database><categories/><items>\n</items></report-database>")
    assert drc_items(path) == 0


# MUST FAIL

def test_missing_corner_fails(tmp_path):
    path = write_slacks(tmp_path, [("slow", "setup", 1.0), ("slow", "hold", 1.0),
                                   ("fast", "setup", 1.0)])
    with pytest.raises(FlowError, match="no slack for hold at fast"):
        corner_slacks(path)


@pytest.mark.parametrize("value, message", [("nan", "not a number"), ("1.2ns", "not a number")])
def test_slack_that_is_not_a_number_fails(tmp_path, value, message):
    path = write_slacks(tmp_path, [("slow", "setup", value)])
    with pytest.raises(FlowError, match=message):
        corner_slacks(path)


def test_garbled_slack_report_fails():
    with pytest.raises(FlowError, match="cannot read 'slow hold'"):
        corner_slacks(CASES / "flow_corner_slack_garbled.rpt")


def test_slack_given_twice_fails(tmp_path):
    path = write_slacks(tmp_path, [("slow", "setup", 1.0), ("slow", "setup", 2.0)])
    with pytest.raises(FlowError, match="given twice"):
        corner_slacks(path)


@pytest.mark.parametrize("metrics, message", [
    ({"detailedroute__route__drc_errors": 0}, "antenna__violating__nets is None"),
    ({"detailedroute__route__drc_errors": "0",
      "detailedroute__antenna__violating__nets": 0}, "drc_errors is '0'"),
    ({"detailedroute__route__drc_errors": -1,
      "detailedroute__antenna__violating__nets": 0}, "not a count"),
    ([0, 0], "not a table"),
])
def test_bad_route_metrics_fail(tmp_path, metrics, message):
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps(metrics))
    with pytest.raises(FlowError, match=message):
        route_violations(path)


def test_truncated_drc_database_fails():
    with pytest.raises(FlowError, match="not a KLayout report database"):
        drc_items(CASES / "flow_drc_truncated.lyrdb")


def test_drc_database_without_items_fails(tmp_path):
    path = tmp_path / "other.xml"
    path.write_text("<report-database><categories/></report-database>")
    with pytest.raises(FlowError, match="items list"):
        drc_items(path)


@pytest.mark.parametrize("reader", [corner_slacks, route_violations, drc_items])
def test_missing_report_fails(reader):
    with pytest.raises(FlowError, match="cannot read"):
        reader(CASES / "flow_no_such_report")


def test_flow_without_its_tools_fails_before_running(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nokit_flow"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert run_flow.main(["--work", str(tmp_path / "flow")]) == 1
    assert "make is not on PATH" in capsys.readouterr().err
    assert not (tmp_path / "flow").exists()


def test_flow_without_flow_home_fails_before_running(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert run_flow.main(["--work", str(tmp_path / "flow")]) == 1
    assert "FLOW_HOME is not set" in capsys.readouterr().err
    assert not (tmp_path / "flow").exists()
