#!/usr/bin/env python3
"""Standby current against temperature, from a signoff sim sweep of the standby bench."""

import argparse
import csv
import re
import sys
from pathlib import Path

from csv_records import number, read_rows, require

ROW = "standby_leakage"
WHERE = re.compile(r"^(?P<corner>[a-z]+) temp=(?P<temp>[-+0-9.eE]+) vdd=(?P<vdd>[-+0-9.eE]+)$")
COLUMNS = ["corner", "vdd_v", "temp_c", "i_standby_ua"]


def read_sweep(path):
    """Map (corner, vdd, temp) to the standby current in uA from the sweep's values.csv."""
    path, fields, records = read_rows(path, comments=False, hint=", so the standby sweep has not run")
    require(path, fields, ["row", "where", "value", "unit"])
    points = {}
    for line, record in records:
        if record["row"] != ROW:
            continue
        match = WHERE.match(record["where"] or "")
        if not match:
            raise ValueError(f"{path}:{line}: unparsed point '{record['where']}'")
        if record["unit"] != "uA":
            raise ValueError(f"{path}:{line}: unit '{record['unit']}', expected uA")
        value = number(path, line, record["value"], "value")
        if value < 0:
            raise ValueError(f"{path}:{line}: standby current {value} uA")
        key = (match["corner"], float(match["vdd"]), float(match["temp"]))
        if key in points:
            raise ValueError(f"{path}:{line}: {key} appears twice")
        points[key] = value

    if not points:
        raise ValueError(f"{path}: no {ROW} figure")
    return points


def check_complete(points, corners, vdd, temps):
    """Fail on any point of the sweep that has no figure."""
    absent = [(corner, vdd, temp) for corner in corners for temp in temps if (corner, vdd, temp) not in points]
    if absent:
        raise ValueError("no standby figure at " + ", ".join(f"{c} {v:g} V {t:g} C" for c, v, t in absent))


def write_table(points, made_by, out):
    with open(out, "w", newline="") as handle:
        handle.write(f"# {made_by}\n")
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for (corner, vdd, temp), value in sorted(points.items()):
            writer.writerow([corner, f"{vdd:g}", f"{temp:g}", f"{value:.4g}"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="values.csv of the signoff sim sweep")
    parser.add_argument("--corners", default="tt,ff")
    parser.add_argument("--vdd", type=float, default=1.95)
    parser.add_argument("--temps", default="-40,0,27,85,125")
    parser.add_argument("--made-by", required=True, help="first line of the CSV, what made it")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    try:
        points = read_sweep(args.values)
        check_complete(points, args.corners.split(","), args.vdd, [float(t) for t in args.temps.split(",")])
    except (OSError, ValueError) as error:
        sys.exit(f"standby_temp: {error}")
    write_table(points, args.made_by, args.out)
    for (corner, vdd, temp), value in sorted(points.items()):
        print(f"{corner} {vdd:g} V {temp:g} C: {value:.4g} uA")


if __name__ == "__main__":
    main()
