#!/usr/bin/env python3
"""The model's error probability against code and its share of failing dies at the five corners, beside the
checker's calibrated code."""

import argparse
import json
import math
import sys
from pathlib import Path

CORNERS = ("tt", "ss", "ff", "sf", "fs")
CODES = 8

# CODE after calibration in the checker runs of the clean-clone CI of daafc67 (Results table)
CHECKER_CODE = {"tt": 3, "ss": 3, "ff": 3, "sf": 2, "fs": 3}


def read_result(path):
    """One corner's model_result.json: the calibrated code, log10 error probability at codes 0 to 7, and the
    share of dies with a failing bit in ppm with its band (point, low, high)."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    try:
        record = json.loads(path.read_text())
        code = record["code"]
        errors = [float(value) for value in record["log10_p_error"]]
        die = tuple(float(record["die"][key]) for key in ("fail_ppm", "fail_ppm_low", "fail_ppm_high"))
    except (ValueError, KeyError, TypeError) as error:
        raise ValueError(f"{path}: unreadable ({error})") from None
    if code not in range(CODES) or len(errors) != CODES:
        raise ValueError(f"{path}: code {code} or {len(errors)} error figures")
    if any(not math.isfinite(value) or value > 0 for value in errors):
        raise ValueError(f"{path}: an error probability that is not a probability")
    if any(not math.isfinite(value) or not 0 <= value <= 1e6 for value in die) or not die[1] <= die[0] <= die[2]:
        raise ValueError(f"{path}: die figures {die} are not a share in ppm inside its band")
    return code, errors, die


def sweep(folder):
    """Corner to (model code, errors), from a signoff sim of the model bench at every corner."""
    return {corner: read_result(Path(folder) / corner / "model_result.json") for corner in CORNERS}


def rows(results):
    for corner in CORNERS:
        code, errors, _ = results[corner]
        for index, value in enumerate(errors):
            yield corner, index, value, code, CHECKER_CODE[corner]


def write_csv(results, made_by, out):
    lines = [f"# {made_by}", "corner,code,log10_p_error,p_error,model_code,checker_code"]
    for corner, index, value, code, checker in rows(results):
        value = round(value, 4) + 0.0  # no "-0.0000"
        lines.append(f"{corner},{index},{value:.4f},{10 ** value:.3g},{code},{checker}")
    Path(out).write_text("\n".join(lines) + "\n")


def write_die_csv(results, made_by, out):
    lines = [f"# {made_by}", "corner,model_code,die_fail_ppm,die_fail_ppm_low,die_fail_ppm_high"]
    for corner in CORNERS:
        code, _, die = results[corner]
        lines.append(f"{corner},{code}," + ",".join(f"{value:.4g}" for value in die))
    Path(out).write_text("\n".join(lines) + "\n")


def table(results):
    lines = ["corner  " + " ".join(f"{f'code {code}':>8}" for code in range(CODES))
             + "   model  checker   die ppm (band)"]
    for corner in CORNERS:
        code, errors, die = results[corner]
        lines.append(f"{corner:<8}" + " ".join(f"{value:8.2f}" for value in errors)
                     + f"   {code:>5}  {CHECKER_CODE[corner]:>7}   {die[0]:.3g} ({die[1]:.3g} to {die[2]:.3g})")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the model bench's runs, one folder a corner (SPEC/model)")
    parser.add_argument("--made-by", required=True, help="the run that made the figures, for the CSV's first line")
    parser.add_argument("--out", default="doc/model_sweep.csv")
    parser.add_argument("--die-out", default="doc/model_die.csv")
    args = parser.parse_args()
    try:
        results = sweep(args.folder)
    except (OSError, ValueError) as error:
        print(f"model_sweep: {error}", file=sys.stderr)
        return 1
    print("log10 of the bit-error probability of a data column against code, and the share of dies with a bit "
          "that reads wrong in ppm (model)")
    print(table(results))
    write_csv(results, args.made_by, args.out)
    write_die_csv(results, args.made_by, args.die_out)
    print(f"wrote {args.out} and {args.die_out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
