from pathlib import Path

import pytest

from anntrim import flow

CASES = Path(__file__).parent / "cases" / "flow"


# SLACK
def test_worst_slack_from_the_slow_corner():
    worst = flow.slacks((CASES / "slack_slow_worse.log").read_text())
    assert worst == {"setup": 12.5, "hold": 0.4}


def test_worst_slack_from_the_fast_corner_keeps_its_sign():
    worst = flow.slacks((CASES / "slack_fast_worse.log").read_text())
    assert worst == {"setup": -2.25, "hold": 0.05}


@pytest.mark.parametrize("name", ["slack_missing_fast_hold.log", "slack_garbled.log"])
def test_missing_or_garbled_slack_fails(name):
    with pytest.raises(flow.FlowError):
        flow.slacks((CASES / name).read_text())


def test_slack_printed_twice_fails():
    text = (CASES / "slack_slow_worse.log").read_text() + "slack fast hold 0.1000\n"
    with pytest.raises(flow.FlowError):
        flow.slacks(text)


# FLOW METRICS
def test_metric_violations_add_up():
    assert flow.metric_violations(CASES / "logs_clean") == 0
    assert flow.metric_violations(CASES / "logs_violations") == 6


@pytest.mark.parametrize("name", ["logs_garbled", "no_such_folder"])
def test_garbled_or_missing_metrics_fail(name):
    with pytest.raises(flow.FlowError):
        flow.metric_violations(CASES / name)


# KLAYOUT DRC
def test_drc_markers_split_between_block_and_chip_rules():
    assert flow.drc_violations(CASES / "drc_mixed.lyrdb") == (2, 2)
    assert flow.drc_violations(CASES / "drc_clean.lyrdb") == (0, 0)


@pytest.mark.parametrize("name", ["drc_truncated.lyrdb", "drc_no_items.lyrdb",
                                  "no_such_report.lyrdb"])
def test_garbled_or_missing_drc_report_fails(name):
    with pytest.raises(flow.FlowError):
        flow.drc_violations(CASES / name)
