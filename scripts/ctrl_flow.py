#!/usr/bin/env python3
"""Figures of the routed controller: routing violations, slack at the slow and fast corners, power."""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = Path("build/ctrl_flow")
RESULTS = FLOW / "results/sky130hd/canter_ctrl/base"
REPORTS = FLOW / "reports/sky130hd/canter_ctrl/base"
LOGS = FLOW / "logs/sky130hd/canter_ctrl/base"
SDC = Path("flow/ctrl/constraint.sdc")
STA_SCRIPT = Path("flow/ctrl/sta.tcl")

# the Liberty of each session; slow and fast are the ones the flow repaired at
LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
    "typical": "sky130_fd_sc_hd__tt_025C_1v80.lib",
}
STA_FIGURES = ("setup_slack_ns", "hold_slack_ns", "unrouted_nets", "switching_uw", "power_uw")
ROUTE_METRICS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")


def drc_violations(text):
    """Markers in the detailed router's DRC report; an empty report has none."""
    count = len(re.findall(r"^\s*violation type:", text, flags=re.MULTILINE))
    if count == 0 and text.strip():
        raise ValueError("DRC report has text but no violation entries")
    return count


def route_metrics(text):
    """DRC markers and antenna nets as the flow's route stage counted them."""
    metrics = json.loads(text)
    figures = {}
    for key in ROUTE_METRICS:
        value = metrics.get(key)
        if not isinstance(value, int) or value < 0:
            raise ValueError(f"route metrics: {key} is {value!r}")
        figures[key] = value
    return figures


def sta_figures(text):
    """The lines 'name = number' that sta.tcl prints, each exactly once."""
    figures = {}
    for name in STA_FIGURES:
        found = re.findall(rf"^{name} = (\S+)\s*$", text, flags=re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"STA log: {name} printed {len(found)} times")
        figures[name] = float(found[0])
    return figures


def figures_of(drc_report, metrics, sessions):
    """Every figure that the bench prints, from the report texts and the parsed STA sessions."""
    drc = drc_violations(drc_report)
    route = route_metrics(metrics)
    if route["detailedroute__route__drc_errors"] != drc:
        raise ValueError(f"DRC report lists {drc} violations, route metrics {route['detailedroute__route__drc_errors']}")
    antenna = route["detailedroute__antenna__violating__nets"]
    unrouted = int(sessions["slow"]["unrouted_nets"])

    figures = {
        "drc_violations": drc,
        "antenna_violations": antenna,
        "unrouted_nets": unrouted,
        "violations": drc + antenna + unrouted,
    }
    for corner in ("slow", "fast"):
        setup = sessions[corner]["setup_slack_ns"]
        hold = sessions[corner]["hold_slack_ns"]
        figures[f"setup_{corner}_ns"] = setup
        figures[f"hold_{corner}_ns"] = hold
        figures[f"slack_{corner}_ns"] = min(setup, hold)
    figures["switching_uw"] = sessions["typical"]["switching_uw"]
    figures["power_uw"] = sessions["typical"]["power_uw"]
    return figures


def run_sta(corner, out_dir):
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / LIBERTY[corner]
    if not library.is_file():
        raise FileNotFoundError(library)
    environment = dict(os.environ, CTRL_RESULTS=str(ROOT / RESULTS), CTRL_LIB=str(library), CTRL_SDC=str(ROOT / SDC))
    log = out_dir / f"sta_{corner}.log"
    with open(log, "w") as stream:
        result = subprocess.run(["openroad", "-no_init", "-threads", "1", "-exit", str(ROOT / STA_SCRIPT)],
                                stdout=stream, stderr=subprocess.STDOUT, env=environment, cwd=out_dir)
    text = log.read_text()
    if result.returncode != 0:
        raise RuntimeError(f"openroad at {corner} exited with {result.returncode}, see {log}")
    return sta_figures(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/ctrl_flow/sta"))
    args = parser.parse_args(argv)
    out_dir = Path(args.out).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)

    try:
        for path in (RESULTS / "6_final.odb", RESULTS / "6_final.spef"):
            if not (ROOT / path).is_file():
                raise FileNotFoundError(f"{path}: run make ctrl-flow")
        drc_report = (ROOT / REPORTS / "5_route_drc.rpt").read_text()
        metrics = (ROOT / LOGS / "5_2_route.json").read_text()
        sessions = {corner: run_sta(corner, out_dir) for corner in LIBERTY}
        figures = figures_of(drc_report, metrics, sessions)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"ctrl_flow: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
