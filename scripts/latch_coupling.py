#!/usr/bin/env python3
"""Coupling of the sense latch's twin nets in an extracted column, and how far each pair is from even."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import spice_output as spice  # noqa: E402

# (aggressor, twin a, twin b), as the extraction names them in one column
PAIRS = [("SAE", "xsa_outa", "xsa_outb"), ("SAE", "xsa_dia", "xsa_dib"), ("rbl", "xsa_dia", "xsa_dib"),
         ("VREF", "xsa_dia", "xsa_dib"), ("rbl", "xsa_outa", "xsa_outb"), ("VREF", "xsa_outa", "xsa_outb"),
         ("xsa_tail", "xsa_dia", "xsa_dib"), ("Q", "xsa_outa", "xsa_outb"), ("xsa_qn", "xsa_outa", "xsa_outb")]
TWINS = [("xsa_dia", "xsa_dib"), ("xsa_outa", "xsa_outb")]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", help="extracted canter_column, for example build/extracted/canter_column.spice")
    parser.add_argument("--cell", default="canter_column")
    args = parser.parse_args()
    lines = spice.subcircuit(Path(args.netlist).read_text(), args.cell)

    print(f"{'aggressor':10} {'twin a':10} {'twin b':10} {'a fF':>8} {'b fF':>8}")
    for aggressor, first, second in PAIRS:
        toward = spice.capacitances(lines, aggressor)
        a, b = toward.get(first, 0.0) * 1e15, toward.get(second, 0.0) * 1e15
        print(f"{aggressor:10} {first:10} {second:10} {a:8.3f} {b:8.3f}")

    # every neighbour of each twin, so that an uneven one not listed above still shows
    for first, second in TWINS:
        near_a, near_b = spice.capacitances(lines, first), spice.capacitances(lines, second)
        print(f"\nneighbours of {first} and {second} (fF)")
        swap = {first: second, second: first}
        for other in sorted(set(near_a) | set(near_b), key=lambda other: -(near_a.get(other, 0) + near_b.get(other, 0))):
            if other in swap:
                continue
            a = near_a.get(other, 0.0) * 1e15
            b = near_b.get(swap.get(other, other), 0.0) * 1e15
            print(f"  {other:14} {a:8.3f} {b:8.3f}   (b to {swap.get(other, other)})")
        print(f"  {'each other':14} {near_a.get(second, 0.0) * 1e15:8.3f}")


if __name__ == "__main__":
    main()
