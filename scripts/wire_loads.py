#!/usr/bin/env python3
"""Checks the drawn column's wire figures that scripts/netlist.py types into the generated decks.

Each net's wire is the sum of every extracted capacitor on it, to ground or to another net, in fF:
C_net = sum over capacitors k touching the net of C_k. The wordline figure is the largest of the 16
RWL nets. A figure that differs from the extraction by more than half of its last digit (0.05 fF)
fails, as do a missing file, a missing net and a capacitor line that does not parse.
"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import netlist  # noqa: E402

TOLERANCE_FF = 0.05
SUFFIX = {"f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9}


def value_farad(text):
    """A SPICE number: plain (7.21e-18) or with one scale letter (5.3f)."""
    text = text.lower()
    if text[-1] in SUFFIX:
        return float(text[:-1]) * SUFFIX[text[-1]]
    return float(text)


def net_caps_ff(lines):
    """Capacitance on each net of an extracted netlist, in fF; raises ValueError on a line it can't read."""
    caps = {}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or not fields[0][0] in "cC":
            continue
        if len(fields) < 4:
            raise ValueError(f"line {number}: a capacitor needs two nets and a value: {line.strip()}")
        try:
            farad = value_farad(fields[3])
        except ValueError:
            raise ValueError(f"line {number}: no value in {line.strip()}") from None
        if farad < 0:
            raise ValueError(f"line {number}: negative capacitance in {line.strip()}")
        for net in fields[1:3]:
            caps[net] = caps.get(net, 0.0) + farad * 1e15
    return caps


def expected_figures():
    return {"SAE": netlist.COLUMN_SAE_FF, "PREB": netlist.COLUMN_PREB_FF,
            "RWL": netlist.COLUMN_RWL_FF, "rbl": netlist.COLUMN_RBL_FF}


def measured_figures(caps, rows=netlist.ROWS):
    missing = [net for net in ["SAE", "PREB", "rbl"] + [f"RWL{row}" for row in range(rows)] if net not in caps]
    if missing:
        raise ValueError("nets with no capacitor in the extraction: " + " ".join(missing))
    return {"SAE": caps["SAE"], "PREB": caps["PREB"], "rbl": caps["rbl"],
            "RWL": max(caps[f"RWL{row}"] for row in range(rows))}


def compare(expected, measured):
    """Lines of the comparison and the number of figures off by more than the tolerance."""
    report, misses = [], 0
    for net, want in expected.items():
        got = measured[net]
        ok = abs(got - want) <= TOLERANCE_FF
        misses += not ok
        report.append(f"{net:5s} netlist.py {want:6.2f} fF, extraction {got:6.2f} fF  {'ok' if ok else 'DIFFERS'}")
    return report, misses


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("extracted", type=Path, help="the drawn column's extracted netlist")
    path = parser.parse_args().extracted
    if not path.is_file():
        print(f"wire_loads: no extracted netlist at {path}: run make check-wire")
        return 1
    try:
        measured = measured_figures(net_caps_ff(path.read_text().splitlines()))
    except ValueError as error:
        print(f"wire_loads: {path}: {error}")
        return 1
    report, misses = compare(expected_figures(), measured)
    print("\n".join(report))
    if misses:
        print(f"wire_loads: {misses} figure(s) of scripts/netlist.py differ from {path}: update them and run make netlists")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
