#!/usr/bin/env python3
"""Hold noise margin of the canter cell from the butterfly written by the hnm bench."""

import os
import sys

import numpy as np

CURVE_FILE = "hnm_curves.txt"
COLUMNS = ("in_true", "out_true", "in_comp", "out_comp")
MIN_POINTS = 16
SQRT2 = np.sqrt(2.0)


def _rotated_side(x, y, name):
    # One butterfly side in the frame turned by 45 degrees. Along a line of
    # slope +1, u is constant and v is the distance, so the square's diagonal
    # is a separation in v at equal u.
    u = (y - x) / SQRT2
    v = (x + y) / SQRT2
    step = np.diff(u)
    if not (np.all(step > 0) or np.all(step < 0)):
        raise ValueError(f"curve {name} is not a falling transfer curve")
    order = np.argsort(u)
    return u[order], v[order]


def lobe_sides(in_a, out_a, in_b, out_b):
    """Side of the largest square in each lobe, as (upper left, lower right).

    Curve A is drawn as out_a over in_a, curve B mirrored as in_b over out_b.
    Raises ValueError unless the curves cross three times and form two lobes.
    """
    curves = [np.asarray(c, dtype=float) for c in (in_a, out_a, in_b, out_b)]
    if any(c.ndim != 1 for c in curves) or len({c.size for c in curves}) != 1:
        raise ValueError("the four columns must be 1-D and of equal length")
    in_a, out_a, in_b, out_b = curves
    if in_a.size < MIN_POINTS:
        raise ValueError(f"only {in_a.size} points, need {MIN_POINTS}")
    if not all(np.all(np.isfinite(c)) for c in curves):
        raise ValueError("curves hold non-finite values")

    # sweep must cover the rails
    full_scale = max(np.ptp(in_a), np.ptp(in_b), out_a.max(), out_b.max())
    if full_scale <= 0:
        raise ValueError("curves have no swing")
    for sweep, name in ((in_a, "A"), (in_b, "B")):
        if not np.all(np.diff(sweep) > 0):
            raise ValueError(f"input of curve {name} is not a rising sweep")
        if sweep[0] > 0.02 * full_scale or sweep[-1] < 0.98 * full_scale:
            raise ValueError(f"input of curve {name} does not span the supply")

    u_a, v_a = _rotated_side(in_a, out_a, "A")
    u_b, v_b = _rotated_side(out_b, in_b, "B")

    low = max(u_a[0], u_b[0])
    high = min(u_a[-1], u_b[-1])
    if low >= high:
        raise ValueError("curves do not overlap")
    grid = np.concatenate((u_a, u_b, [low, high]))
    grid = np.unique(grid[(grid >= low) & (grid <= high)])
    separation = np.interp(grid, u_a, v_a) - np.interp(grid, u_b, v_b)

    # lobes lie between crossings, the tails beyond the stable points do not count
    tolerance = 1e-6 * full_scale
    sign = np.where(np.abs(separation) <= tolerance, 0, np.sign(separation))
    lobes = []
    start = None
    for i in range(len(sign) + 1):
        current = sign[i] if i < len(sign) else 0
        if start is not None and current != sign[start]:
            if start > 0 and i < len(sign):
                piece = slice(start, i)
                lobes.append((sign[start], np.abs(separation[piece]).max(), grid[piece].mean()))
            start = None
        if start is None and current != 0:
            start = i

    positive = [lobe for lobe in lobes if lobe[0] > 0]
    negative = [lobe for lobe in lobes if lobe[0] < 0]
    if not positive or not negative:
        raise ValueError("curves form no two lobes, the pair is not bistable")
    biggest = [max(group, key=lambda lobe: lobe[1]) for group in (positive, negative)]
    biggest.sort(key=lambda lobe: -lobe[2])
    return tuple(lobe[1] / SQRT2 for lobe in biggest)


def hold_margin(in_a, out_a, in_b, out_b):
    """Seevinck hold margin in the units of the curves: the smaller lobe's square."""
    return min(lobe_sides(in_a, out_a, in_b, out_b))


def read_curves(path):
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path} holds no curves")
    names = [name.removeprefix("v(").removesuffix(")") for name in lines[0]]
    try:
        index = [names.index(column) for column in COLUMNS]
    except ValueError:
        raise ValueError(f"{path} lacks one of the columns {', '.join(COLUMNS)}") from None
    rows = lines[1:]
    if any(len(row) != len(names) for row in rows):
        raise ValueError(f"{path} has rows of the wrong length")
    data = np.array(rows, dtype=float)
    return tuple(data[:, i] for i in index)


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], CURVE_FILE)
    else:
        print("butterfly: give the curve file or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        margin = hold_margin(*read_curves(path))
    except (OSError, ValueError) as error:
        print(f"butterfly: {error}", file=sys.stderr)
        return 1
    print(f"hnm_mv = {margin * 1000:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
