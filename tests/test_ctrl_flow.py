"""Unit tests of scripts/ctrl_flow.py on made-up flow reports (tests/cases/ctrl_flow)."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import ctrl_flow  # noqa: E402

CASES = ROOT / "tests/cases/ctrl_flow"


def read(name):
    return (CASES / name).read_text()


def sessions():
    return {corner: ctrl_flow.sta_figures(read(f"sta_{corner}.log")) for corner in ("slow", "fast", "typical")}


def test_drc_report_counts_each_marker():
    assert ctrl_flow.drc_violations(read("drc.rpt")) == 3
    assert ctrl_flow.drc_violations("") == 0


def test_violations_add_drc_antenna_and_unrouted():
    figures = ctrl_flow.figures_of(read("drc.rpt"), read("route.json"), sessions())
    assert figures["drc_violations"] == 3
    assert figures["antenna_violations"] == 2
    assert figures["unrouted_nets"] == 1
    assert figures["violations"] == 6


def test_slack_is_the_worse_of_setup_and_hold_with_its_sign():
    figures = ctrl_flow.figures_of(read("drc.rpt"), read("route.json"), sessions())
    # hold binds at the slow corner, a negative setup at the fast one
    assert figures["slack_slow_ns"] == pytest.approx(0.5923)
    assert figures["slack_fast_ns"] == pytest.approx(-0.25)
    assert figures["power_uw"] == pytest.approx(109.802)
    assert figures["switching_uw"] == pytest.approx(22.844)


def test_slack_picks_the_worse_in_either_order():
    swapped = sessions()
    for corner in ("slow", "fast"):
        figures = swapped[corner]
        figures["setup_slack_ns"], figures["hold_slack_ns"] = figures["hold_slack_ns"], figures["setup_slack_ns"]
    figures = ctrl_flow.figures_of(read("drc.rpt"), read("route.json"), swapped)
    assert figures["slack_slow_ns"] == pytest.approx(0.5923)
    assert figures["slack_fast_ns"] == pytest.approx(-0.25)


def test_a_missing_or_repeated_sta_figure_fails():
    text = read("sta_slow.log")
    with pytest.raises(ValueError):
        ctrl_flow.sta_figures(text.replace("hold_slack_ns = 0.5923\n", ""))
    with pytest.raises(ValueError):
        ctrl_flow.sta_figures(text + "setup_slack_ns = 3.0\n")


def test_a_garbled_sta_figure_fails():
    with pytest.raises(ValueError):
        ctrl_flow.sta_figures(read("sta_slow.log").replace("11.8390", "INF?"))


def test_garbled_route_reports_fail():
    with pytest.raises(ValueError):
        ctrl_flow.drc_violations("DRC report\n  something went wrong\n")
    with pytest.raises(ValueError):
        ctrl_flow.route_metrics(read("route.json").replace('"detailedroute__antenna__violating__nets": 2,', ""))
    with pytest.raises(ValueError):
        ctrl_flow.route_metrics("{ not json")


def test_drc_report_and_metrics_must_agree():
    with pytest.raises(ValueError):
        ctrl_flow.figures_of(read("drc.rpt"), read("route.json").replace('drc_errors": 3', 'drc_errors": 0'), sessions())


def test_missing_flow_results_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(ctrl_flow, "RESULTS", Path("build/nowhere"))
    assert ctrl_flow.main(["--out", str(tmp_path)]) == 1
