#!/usr/bin/env python3
"""Drift cross-check (DR13): the code calibrated at each supply and temperature extreme, read at the other three."""

import argparse
import datetime
import hashlib
import itertools
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss", "ff", "sf", "fs"]
EXTREMES = [(1.6, -40), (1.6, 125), (1.95, -40), (1.95, 125)]
CODES = 8
VALUE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def label(vdd, temp):
    return f"{vdd:g} V, {temp:g} C"


def simulate(corner, vdd, temp, out, reuse=False):
    """One sweep of every code at one corner, supply and temperature; returns the run's figures or None."""
    folder = out / f"{corner}_{vdd:g}_{temp:g}"
    if not reuse:
        command = ["signoff", "sim", "signoff/canter.toml", "column", "--corner", corner,
                   "--at", f"vdd={vdd:g}", "--at", f"temp={temp:g}", "--at", "sweep=1", "--out", str(folder)]
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        (out / f"{folder.name}.out").write_text(done.stdout + done.stderr)
    # signoff exits non-zero when a row of the bench fails at this point, which is a result here, so
    # a sweep counts when its log is free of ngspice errors and holds every figure
    logs = sorted(folder.glob("spec/column/*/run.log"))
    if len(logs) != 1:
        return None
    text = logs[0].read_text()
    # a data latch still undecided at the end of its cycle fails its t_dec measure, which the deck
    # counts as an error (the bench's may_fail); any other ngspice error voids the sweep
    if re.search(r"(?im)^error\b(?!: measure +t_dec_[01] )", text):
        return None
    # the circuit actually simulated, so a corner whose sweeps ran on different netlists is caught
    netlist = (logs[0].parent / "cells.spice").read_text() + "".join(re.findall(r"(?ims)^\.subckt.*?^\.ends.*?$", (logs[0].parent / "run.sp").read_text()))
    figures = {"netlist": hashlib.sha1(netlist.encode()).hexdigest()[:8]}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            figures[match[1].lower()] = float(match[2])
    needed = ["code"] + [f"{name}_{code}" for code in range(CODES) for name in ("errors", "read1_mv", "read0_mv")]
    return figures if all(name in figures for name in needed) else None


def cross_check(runs, corners):
    """Rows of (corner, calibrated at, code, read at, errors, (read-1, read-0 margin in mV), codes short)."""
    rows = []
    for corner in corners:
        for home, away in itertools.permutations(EXTREMES, 2):
            calibrated, read = runs.get((corner, *home)), runs.get((corner, *away))
            if calibrated is None or read is None or calibrated["netlist"] != read["netlist"]:
                rows.append((corner, home, None, away, None, None, None))
                continue
            code = int(calibrated["code"])
            errors = int(read[f"errors_{code}"])
            margin = (read[f"read1_mv_{code}"], read[f"read0_mv_{code}"])
            clean = [c for c in range(CODES) if read[f"errors_{c}"] == 0]
            short = (min(clean) - code if clean else None) if errors else 0
            rows.append((corner, home, code, away, errors, margin, short))
    return rows


def report(rows, runs, corners, when, path):
    ran = sum(value is not None for value in runs.values())
    failed = [key for key, value in runs.items() if value is None]
    checks = [row for row in rows if row[4] is not None]
    bad = [row for row in checks if row[4]]
    margins = np.array([row[5] for row in checks]) if checks else np.full((1, 2), np.nan)
    lines = ["# Drift cross-check", "",
             "Canter calibrates at every wake-up and then keeps its code for as long as it stays awake, "
             "while the supply and the temperature may move anywhere in 1.6 to 1.95 V and -40 to 125 C. "
             "For each process corner we take the code that the controller's rule picks at each of the four "
             "supply and temperature extremes and read the data column with it at the other three. "
             "Every one of those reads must be free of errors.", "",
             "The runs use the column bench (benches/column.sp) with `sweep = 1`, which reads the replica and "
             "the data column at all eight codes in one run. The code calibrated at an extreme is the first "
             "code at which the replica reads rows 0 and 1, plus one, as in the controller. A read at another "
             "extreme with that code is the same transient as in the sweep there, because every code starts "
             "from its own operating point. The data column reads a 1 among rows holding 0 and a 0, and each "
             "margin is the smallest distance of RBL from VREF, on the right side, from SAE at half the supply "
             "until the latch has decided. In a read of 0 the RBL is still falling fast at SAE, helped by the "
             "latch's own kickback, so that margin is taken at SAE and can be negative in a read that is "
             "still correct. The errors decide the check.", "",
             "## How it was run", "",
             f"`make drift` (scripts/drift.py) ran {ran} of {len(runs)} sweeps ({len(corners)} corners, "
             f"4 extremes each) with nominal devices, on the netlists that signoff/canter.toml selected at "
             f"the time. The sweeps {when}.", ""]
    mixed = [corner for corner in corners if len({run["netlist"] for point in EXTREMES if (run := runs.get((corner, *point)))}) > 1]
    if mixed:
        lines += ["The circuits changed while these corners ran, so their sweeps do not share one netlist and the "
                  "cross reads between different netlists count as not run: " + ", ".join(mixed) + ".", ""]
    if failed:
        lines += ["These sweeps gave no figures, so their checks could not run and count as failed: "
                  + ", ".join(f"{corner} at {label(vdd, temp)}" for corner, vdd, temp in failed) + ".", ""]
    lines += ["## Calibrated codes", "",
              "The netlist column is a hash of the cells and subcircuits that each corner's sweeps simulated, "
              "so runs on different versions of the circuits can be told apart.", "",
              "| corner | " + " | ".join(label(*point) for point in EXTREMES) + " | netlist |",
              "|---|" + "---|" * (len(EXTREMES) + 1)]
    for corner in corners:
        cells = []
        for point in EXTREMES:
            run = runs.get((corner, *point))
            cells.append("no run" if run is None else f"{int(run['code'])}" + (" (CAL_FAIL)" if run.get("cal_fail") else ""))
        hashes = sorted({run["netlist"] for point in EXTREMES if (run := runs.get((corner, *point)))})
        lines.append(f"| {corner} | " + " | ".join(cells) + f" | {', '.join(hashes) or '-'} |")
    lines += ["", "## Cross-check", "",
              "Each cell gives the errors of the two data reads and the read-1 and read-0 margins in mV, "
              "with the code calibrated at the row's extreme read at the column's extreme. Where a read "
              "fails, the codes short is how many more codes the data column needed there.", ""]
    for corner in corners:
        lines += [f"### {corner}", "",
                  "| calibrated at (code) | " + " | ".join(f"read at {label(*point)}" for point in EXTREMES) + " |",
                  "|---|" + "---|" * len(EXTREMES)]
        for home in EXTREMES:
            mine = {row[3]: row for row in rows if row[0] == corner and row[1] == home}
            code = next((row[2] for row in mine.values() if row[2] is not None), None)
            cells = []
            for away in EXTREMES:
                row = mine.get(away)
                if away == home:
                    cells.append("(own)")
                elif row is None or row[4] is None:
                    cells.append("no run")
                else:
                    text = f"{row[4]} errors, {row[5][0]:.0f} / {row[5][1]:.0f} mV"
                    if row[4]:
                        text += ", no code reads" if row[6] is None else f", {row[6]} codes short"
                    cells.append(text)
            lines.append(f"| {label(*home)} ({'-' if code is None else code}) | " + " | ".join(cells) + " |")
        lines.append("")
    lines += ["## Result", ""]
    if bad or len(checks) < len(rows):
        lines.append(f"{len(bad)} of {len(checks)} cross reads failed and {len(rows) - len(checks)} could not run. "
                     "The drift requirement is not met.")
    else:
        lines.append(f"All {len(checks)} cross reads were free of errors. The smallest read-1 margin was "
                     f"{np.nanmin(margins[:, 0]):.0f} mV and the smallest read-0 margin {np.nanmin(margins[:, 1]):.0f} mV.")
    path.write_text("\n".join(lines) + "\n")
    return not (bad or len(checks) < len(rows))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=ROOT / "build" / "drift", type=Path)
    parser.add_argument("--doc", default=ROOT / "doc" / "drift.md", type=Path)
    parser.add_argument("--jobs", default=2, type=int, help="simulations side by side, one thread each")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--reuse", action="store_true", help="write the report from the sweeps already in --out")
    parser.add_argument("--rerun", default="", help="with --reuse, simulate these corners again")
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)

    corners = args.corners.split(",")
    points = [(corner, vdd, temp) for corner in corners for vdd, temp in EXTREMES]
    with ThreadPoolExecutor(args.jobs) as pool:
        rerun = args.rerun.split(",")
        figures = list(pool.map(lambda point: simulate(*point, args.out, args.reuse and point[0] not in rerun), points))
    runs = dict(zip(points, figures))
    for corner, vdd, temp in points:
        run = runs[(corner, vdd, temp)]
        print(f"{corner} {label(vdd, temp)}: " + ("no figures" if run is None else f"code {int(run['code'])}, "
              + " ".join(f"{c}:{int(run[f'errors_{c}'])}" for c in range(CODES))))
    stamps = sorted(datetime.datetime.fromtimestamp((args.out / f"{c}_{v:g}_{t:g}.out").stat().st_mtime, datetime.timezone.utc)
                    for c, v, t in points if (args.out / f"{c}_{v:g}_{t:g}.out").exists())
    when = f"finished between {stamps[0]:%Y-%m-%d %H:%M} and {stamps[-1]:%H:%M} UTC" if stamps else "none finished"
    passed = report(cross_check(runs, corners), runs, corners, when, args.doc)
    print(f"drift cross-check {'passed' if passed else 'FAILED'}; see {args.doc}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
