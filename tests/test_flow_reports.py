"""Flow report reader on stand-in reports."""

import shutil
from pathlib import Path

import pytest

from post_run import failed, figures, post

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def flow_folder(tmp_path, slack="corner_slack.rpt", power="typical_power.rpt",
                route="route_metrics.json"):
    """Stand-ins under the names that the flow gives its reports."""
    for case, name in ((slack, "6_corner_slack.rpt"), (power, "6_typical_power.rpt"),
                       (route, "5_2_route.json")):
        if case is not None:
            shutil.copy(CASES / case, tmp_path / name)
    return tmp_path


def read(folder):
    return post("flow_reports", folder, folder)


def test_known_answer(tmp_path):
    values = figures(read(flow_folder(tmp_path)))

    # three routing violations and one antenna net
    assert values["violations"] == 4
    # slow is worse in setup, fast in hold
    assert values["setup_slack_ns"] == pytest.approx(196.2417, abs=1e-6)
    assert values["hold_slack_ns"] == pytest.approx(0.1139, abs=1e-6)
    assert values["power_uw"] == pytest.approx(28.93697, rel=1e-6)


def test_worst_corner_swapped(tmp_path):
    values = figures(read(flow_folder(tmp_path, slack="corner_slack_swapped.rpt")))

    # fast is worse in setup, through its asynchronous group, and slow in hold
    assert values["setup_slack_ns"] == pytest.approx(197.1, abs=1e-6)
    assert values["hold_slack_ns"] == pytest.approx(0.0912, abs=1e-6)


def test_negative_slack(tmp_path):
    values = figures(read(flow_folder(tmp_path, slack="corner_slack_violated.rpt")))

    assert values["setup_slack_ns"] == pytest.approx(-0.312, abs=1e-6)
    assert values["hold_slack_ns"] == pytest.approx(-0.0513, abs=1e-6)


@pytest.mark.parametrize("missing", ["slack", "power", "route"])
def test_missing_report(tmp_path, missing):
    assert failed(read(flow_folder(tmp_path, **{missing: None})), "cannot read")


def test_missing_corner(tmp_path):
    assert failed(read(flow_folder(tmp_path, slack="corner_slack_no_fast.rpt")),
                  "at the fast corner")


def test_missing_antenna_count(tmp_path):
    assert failed(read(flow_folder(tmp_path, route="route_metrics_no_antenna.json")),
                  "not a count")


def test_garbled_slack(tmp_path):
    assert failed(read(flow_folder(tmp_path, slack="corner_slack_garbled.rpt")), "cannot read")


def test_garbled_power(tmp_path):
    assert failed(read(flow_folder(tmp_path, power="typical_power_garbled.rpt")), "Total line")
