#!/usr/bin/env python3
"""Runs a controller testbench in Icarus on the RTL and on the routed netlist, and sums its figure."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = Path("rtl/canter_ctrl.sv")
ROUTED = Path("build/ctrl_flow/results/sky130hd/canter_ctrl/base/6_final.v")
CELL_MODELS = ("primitives.v", "sky130_fd_sc_hd.v")
# the kit's functional models, each cell a unit delay
CELL_DEFINES = ("-DFUNCTIONAL", "-DUNIT_DELAY=#1")


def figure_of(text, figure):
    """The one line 'figure = N' that a finished simulation prints."""
    found = re.findall(rf"^{figure} = (\S+)\s*$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{figure} printed {len(found)} times: the simulation did not finish")
    if not re.fullmatch(r"\d+", found[0]):
        raise ValueError(f"{figure} = {found[0]} is not a count")
    return int(found[0])


def sources(view):
    if view == "rtl":
        return [], [ROOT / RTL]
    models = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    return list(CELL_DEFINES), [ROOT / ROUTED] + [models / name for name in CELL_MODELS]


def simulate(bench, view, figure, out_dir):
    defines, files = sources(view)
    for path in [bench] + files:
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing" + (" (make ctrl-flow)" if path.name == ROUTED.name else ""))
    image = out_dir / f"{bench.stem}_{view}.vvp"
    log = out_dir / f"{bench.stem}_{view}.log"
    with open(log, "w") as stream:
        for command in (["iverilog", "-g2012", *defines, "-o", str(image), str(bench), *map(str, files)],
                        ["vvp", "-n", str(image)]):
            stream.write(" ".join(command) + "\n")
            stream.flush()
            result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, cwd=out_dir)
            if result.returncode != 0:
                raise RuntimeError(f"{command[0]} exited with {result.returncode}, see {log}")
    return figure_of(log.read_text(), figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", help="testbench, e.g. benches/ctrl_bench.sv")
    parser.add_argument("figure", help="the count that the testbench prints, e.g. failures")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/work_ctrl/sim"))
    args = parser.parse_args(argv)
    out_dir = Path(args.out).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)

    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise FileNotFoundError(f"{tool} is not on the path")
        counts = {view: simulate(ROOT / args.bench, view, args.figure, out_dir) for view in ("rtl", "routed")}
    except (OSError, ValueError, RuntimeError) as error:
        print(f"ctrl_sim: {error}", file=sys.stderr)
        return 1

    for view, count in counts.items():
        print(f"{args.figure}_{view} = {count}")
    print(f"{args.figure} = {sum(counts.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
