#!/usr/bin/env python3
"""RBL to neighbour-RBL coupling of the drawn column, from the extracted three-column layout."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROWS = 16
READ_ROW = 5
MIDDLE, NEIGHBOURS = "xcol1_rbl", ("xcol0_rbl", "xcol2_rbl")


def farads(text):
    scale = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9}
    match = re.fullmatch(r"([-+0-9.eE]+)([fapn]?)", text.lower())
    if not match:
        raise ValueError(f"unreadable capacitance {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def coupling(netlist):
    """Capacitance from the middle RBL to both neighbour RBLs, and all capacitance on it, in F."""
    total = toward = 0.0
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if len(fields) < 4 or not fields[0].upper().startswith("C") or MIDDLE not in fields[1:3]:
            continue
        value = farads(fields[3])
        total += value
        if set(fields[1:3]) & set(NEIGHBOURS):
            toward += value
    if total <= 0:
        raise ValueError(f"no capacitance on {MIDDLE} in {netlist}")
    return toward, total


def deck(busy, vdd):
    """A read of row READ_ROW, the middle column holding 1 and its neighbours 0 (busy) or 1 (quiet)."""
    rows = " ".join(f"wwl{row}" for row in range(ROWS)) + " " + " ".join(f"rwl{row}" for row in range(ROWS))
    lines = ["* RBL droop beside discharging neighbours",
             f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
             f"xdut {rows} d0 d1 d2 wen preb sae vref q0 q1 q2 vdd 0 canter_column3",
             "vsup vdd 0 {vdd}",
             "vpreb preb_src 0 pwl(0 0 2n 0 2.1n {vdd})", "rpreb preb_src preb 1000",
             f"vread rwl_src 0 pwl(0 0 3n 0 3.1n {{vdd}})", f"rread rwl_src rwl{READ_ROW} 1000",
             "vref_src vref_in 0 {0.85*vdd}", "rref vref_in vref 1000"]
    lines += [f"r{name} {name} 0 1000" for name in ("d0", "d1", "d2", "wen", "sae")]
    lines += [f"rwwl{row} wwl{row} 0 1000" for row in range(ROWS)]
    lines += [f"rrwl{row} rwl{row} 0 1000" for row in range(ROWS) if row != READ_ROW]
    states = []
    for column in range(3):
        for row in range(ROWS):
            holds_zero = busy and column != 1 and row == READ_ROW
            q, qb = (0, vdd) if holds_zero else (vdd, 0)
            states += [f"v(xdut.xcol{column}_xcell{row}_q)={q}", f"v(xdut.xcol{column}_xcell{row}_qb)={qb}"]
    lines += [".ic " + " ".join(states[index:index + 8]) for index in range(0, len(states), 8)]
    lines += [".ic " + " ".join(f"v(xdut.xcol{column}_rbl)={vdd}" for column in range(3)),
              ".tran 5p 6n",
              ".meas tran after find v(xdut.xcol1_rbl) at=6n",
              ".meas tran neighbour find v(xdut.xcol0_rbl) at=6n",
              ".control", "set num_threads=1", "run",
              "print after neighbour", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(name, text):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / f"{name}.sp"
    path.write_text(text)
    run = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    values = dict(re.findall(r"^(after|neighbour)\s*=\s*([-+0-9.eE]+)", run.stdout, re.M))
    if run.returncode or len(values) != 2:
        raise RuntimeError(f"{name}: ngspice failed or a measure found no event (see {name}.log)")
    return {key: float(value) for key, value in values.items()}


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    toward, total = coupling(Path(os.environ["SIGNOFF_NETLIST"]))
    busy = simulate("busy", deck(True, vdd))
    quiet = simulate("quiet", deck(False, vdd))

    # the neighbours must really have discharged, or the droop says nothing
    if busy["neighbour"] > vdd / 2 or quiet["neighbour"] < vdd / 2:
        raise RuntimeError(f"neighbour RBL at {busy['neighbour']:.3f} V (busy) and {quiet['neighbour']:.3f} V (quiet)")
    print(f"coupling_pct = {100 * toward / total:.4f}")
    print(f"rbl_wire_ff = {total * 1e15:.2f}")
    # the same read with quiet neighbours takes out the wordline's and the precharge's own kick
    print(f"droop_mv = {1000 * (quiet['after'] - busy['after']):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, ValueError, RuntimeError, OSError) as error:
        print(f"neighbour_coupling: {error}", file=sys.stderr)
        sys.exit(1)
