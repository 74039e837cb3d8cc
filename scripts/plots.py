#!/usr/bin/env python3
"""Datasheet curves: access and code against corner, standby against temperature, error against code."""

import argparse
import io
import re
import sys
from pathlib import Path

from csv_records import number, read_rows, require

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
CODES = range(8)
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
CORNER = re.compile(r"^(tt|ss|ff|sf|fs)\b")

# one colour a corner, the same in every plot
COLOURS = {"tt": "black", "ss": "tab:blue", "ff": "tab:red", "sf": "tab:green", "fs": "tab:orange"}
SIZE = (6, 4)
DPI = 100


def pyplot():
    # imported late, so the readers and their tests run without matplotlib
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


# access and code

def read_access(values, row):
    """Corner to the row's figure from a signoff values.csv, one figure a corner."""
    path, fields, records = read_rows(values)
    require(path, fields, ["row", "where", "value", "unit"])
    access = {}
    for line, record in records:
        if record["row"] != row:
            continue
        match = CORNER.match(record["where"] or "")
        if not match or match.end() != len(record["where"]):
            raise ValueError(f"{path}:{line}: {row} at '{record['where']}', expected a corner alone")
        if record["unit"] != "ns":
            raise ValueError(f"{path}:{line}: {row} in '{record['unit']}', expected ns")
        if match[1] in access:
            raise ValueError(f"{path}:{line}: {row} twice at {match[1]}")
        access[match[1]] = number(path, line, record["value"], row)
    absent = [corner for corner in CORNERS if corner not in access]
    if absent:
        raise ValueError(f"{path}: no {row} at {', '.join(absent)}")
    return access


def read_figure(log, name):
    """One figure that a bench printed as 'name = value' in its run.log."""
    log = Path(log)
    if not log.is_file():
        raise FileNotFoundError(f"{log} is missing")
    found = [float(match[2]) for match in map(FIGURE.match, log.read_text().splitlines())
             if match and match[1] == name]
    if len(found) != 1:
        raise ValueError(f"{log}: {len(found)} lines of {name}, expected one")
    return found[0]


def read_codes(spec, bench="checker"):
    """Corner to the calibrated code of the bench's run at that corner."""
    codes = {}
    for corner in CORNERS:
        code = read_figure(Path(spec) / bench / corner / "run.log", "code")
        if code != int(code) or int(code) not in CODES:
            raise ValueError(f"{bench} at {corner}: code {code} is not one of 0 to 7")
        codes[corner] = int(code)
    return codes


def plot_access_code(spec, run, out):
    values = Path(spec) / "values.csv"
    checker = read_access(values, "read_access")
    inverse = read_access(values, "read_access_inverse")
    codes = read_codes(spec)
    plt = pyplot()

    figure, access_axis = plt.subplots(figsize=SIZE, dpi=DPI)
    positions = range(len(CORNERS))
    code_axis = access_axis.twinx()
    code_axis.bar(positions, [codes[c] for c in CORNERS], width=0.5, color="tab:blue", alpha=0.25, label="calibrated code")
    code_axis.set_ylabel("calibrated code, checkerboard run")
    code_axis.set_ylim(0, 10)
    code_axis.set_yticks(list(CODES))

    # checkerboard and inverse sit a little apart, since they often print the same figure
    access_axis.plot([p - 0.08 for p in positions], [checker[c] for c in CORNERS], "o", color="black", label="access, checkerboard")
    access_axis.plot([p + 0.08 for p in positions], [inverse[c] for c in CORNERS], "x", color="tab:red", label="access, inverse")
    for position, corner in zip(positions, CORNERS):
        access_axis.annotate(f"{max(checker[corner], inverse[corner]):.2f}", (position, max(checker[corner], inverse[corner])),
                             textcoords="offset points", xytext=(0, 6), ha="center", fontsize=8)
    access_axis.set_ylabel("read access, CLK rise to Q (ns)")
    access_axis.set_ylim(0, 1.4 * max(max(checker.values()), max(inverse.values())))
    access_axis.set_xticks(list(positions), CORNERS)
    access_axis.set_xlabel("corner")
    access_axis.set_zorder(code_axis.get_zorder() + 1)
    access_axis.patch.set_visible(False)

    handles = access_axis.get_legend_handles_labels()
    bars = code_axis.get_legend_handles_labels()
    access_axis.legend(handles[0] + bars[0], handles[1] + bars[1], loc="upper center", ncol=3, fontsize=8)
    finish(figure, run, out)
    return checker, inverse, codes


# standby against temperature

def read_standby(path):
    """Corner to (temperatures, currents in uA), sorted by temperature, from doc/standby_temp.csv."""
    path, fields, records = read_rows(path)
    require(path, fields, ["corner", "vdd_v", "temp_c", "i_standby_ua"])
    curves = {}
    for line, record in records:
        corner = record["corner"]
        if corner not in CORNERS:
            raise ValueError(f"{path}:{line}: corner '{corner}'")
        temp = number(path, line, record["temp_c"], "temp_c")
        current = number(path, line, record["i_standby_ua"], "i_standby_ua")
        if current <= 0:
            raise ValueError(f"{path}:{line}: standby current {current} uA")
        curve = curves.setdefault(corner, {})
        if temp in curve:
            raise ValueError(f"{path}:{line}: {corner} at {temp:g} C twice")
        curve[temp] = current
    if not curves:
        raise ValueError(f"{path}: no points")
    return {corner: (sorted(curve), [curve[t] for t in sorted(curve)]) for corner, curve in curves.items()}


def plot_standby(path, run, out):
    curves = read_standby(path)
    plt = pyplot()
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner in CORNERS:
        if corner in curves:
            temps, currents = curves[corner]
            axis.semilogy(temps, currents, "o-", color=COLOURS[corner], label=corner)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("standby current, whole macro (uA)")
    axis.set_title("VDD 1.95 V, clock stopped, RST_N low", fontsize=9)
    axis.grid(True, which="both", color="0.9")
    axis.legend(fontsize=8)
    finish(figure, run, out)
    return curves


# error probability against code

def read_sweep(path):
    """Corner to (codes, log10 error probability) from the model's sweep; every corner must be there."""
    path, fields, records = read_rows(path)
    require(path, fields, ["corner", "code", "log10_p_error"])
    curves = {}
    for line, record in records:
        corner = record["corner"]
        if corner not in CORNERS:
            raise ValueError(f"{path}:{line}: corner '{corner}'")
        code = number(path, line, record["code"], "code")
        if code != int(code) or int(code) not in CODES:
            raise ValueError(f"{path}:{line}: code {record['code']} is not one of 0 to 7")
        value = number(path, line, record["log10_p_error"], "log10_p_error")
        if value > 0:
            raise ValueError(f"{path}:{line}: log10_p_error {value} above 0")
        curve = curves.setdefault(corner, {})
        if int(code) in curve:
            raise ValueError(f"{path}:{line}: {corner} code {int(code)} twice")
        curve[int(code)] = value
    absent = [corner for corner in CORNERS if len(curves.get(corner, {})) < 2]
    if absent:
        raise ValueError(f"{path}: fewer than two codes at {', '.join(absent)}")
    return {corner: (sorted(curve), [curve[c] for c in sorted(curve)]) for corner, curve in curves.items()}


def plot_error_code(path, run, out):
    curves = read_sweep(path)
    plt = pyplot()
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner in CORNERS:
        codes, values = curves[corner]
        axis.plot(codes, values, "o-", color=COLOURS[corner], label=corner)
    axis.set_xlabel("delay code")
    axis.set_ylabel("log10 of bit error probability (model)")
    axis.set_xticks(list(CODES))
    axis.grid(True, color="0.9")
    axis.legend(fontsize=8)
    finish(figure, run, out)
    return curves


def finish(figure, run, out):
    figure.text(0.99, 0.01, run, ha="right", va="bottom", fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    pyplot().close(figure)

    # a 64-colour palette keeps the file small, and PIL writes no date or software stamp
    from PIL import Image
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(out, optimize=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", help="spec folder of a signoff run of signoff/canter.toml (values.csv, checker/*/run.log)")
    parser.add_argument("--spec-run", default="", help="name of that run, printed on the plot")
    parser.add_argument("--standby", help="doc/standby_temp.csv")
    parser.add_argument("--sweep", help="the model's sweep, doc/model_sweep.csv")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()

    out = Path(args.out)
    jobs = []
    if args.spec:
        jobs.append(("plot_access_code.png", plot_access_code, args.spec, args.spec_run))
    if args.standby:
        jobs.append(("plot_standby_temp.png", plot_standby, args.standby, first_line(args.standby).split(":")[0]))
    if args.sweep:
        jobs.append(("plot_error_code.png", plot_error_code, args.sweep, first_line(args.sweep) or args.sweep))
    if not jobs:
        parser.error("nothing to plot")

    # draw every plot that can be drawn, then fail if any could not
    failed = 0
    for name, plot, source, run in jobs:
        try:
            plot(source, run, out / name)
            print(f"{out / name}: from {source}")
        except (OSError, ValueError, ImportError) as error:
            print(f"{out / name} not drawn: {error}", file=sys.stderr)
            failed += 1
    sys.exit(1 if failed else 0)


def first_line(path):
    """The comment that says what made a CSV, without its #."""
    try:
        line = Path(path).read_text().splitlines()[0]
    except (OSError, IndexError):
        return ""
    return line.lstrip("# ").strip() if line.startswith("#") else ""


if __name__ == "__main__":
    main()
