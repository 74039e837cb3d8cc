#!/usr/bin/env python3
"""Bit cell and column areas of the drawn columns, read back from the GDS files that make layout writes."""

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

ROWS = 16
GDS = {"column": "canter_column.gds", "column3": "canter_column3.gds", "replica": "canter_replica_column.gds"}


def read(path):
    """Bounding box in um and the y of each wordline label, by name."""
    if not path.is_file():
        raise ValueError(f"no layout at {path}: run make layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"{path} does not read as GDS: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].bbox().empty():
        raise ValueError(f"{path} holds no single drawn top cell")
    top = tops[0]
    words = {}
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text() and re.fullmatch(r"[RW]WL\d+", shape.text_string):
                words[shape.text_string] = shape.text_dpos.y
    return top.dbbox(), words


def figures(folder):
    column, words = read(folder / GDS["column"])
    column3, _ = read(folder / GDS["column3"])
    replica, replica_words = read(folder / GDS["replica"])
    rows = [words.get(f"RWL{row}") for row in range(ROWS)]
    if None in rows or any(f"WWL{row}" not in words for row in range(ROWS)):
        raise ValueError("the data column lacks a wordline label")

    # Rows are mirrored in pairs, so the same track comes back every two rows.
    heights = [(rows[row + 2] - rows[row]) / 2 for row in range(ROWS - 2)]
    if max(heights) - min(heights) > 1e-3:
        raise ValueError(f"the cell rows are not evenly spaced: {min(heights):.3f} to {max(heights):.3f} um")
    if abs(column3.width() - 3 * column.width()) > 1e-3:
        raise ValueError("three columns side by side are not three pitches wide")
    if abs(replica.width() - column.width()) > 1e-3 or abs(replica.height() - column.height()) > 1e-3:
        raise ValueError("the replica column is not on the data column's pitch and height")
    if any(abs(replica_words.get(f"RWL{row}", -1e9) - rows[row]) > 1e-3 for row in range(ROWS)):
        raise ValueError("the replica's wordlines do not line up with the data column's")

    width, height = column.width(), column.height()
    return {"cell_um2": width * heights[0], "column_um2_per_bit": width * height / ROWS,
            "column_width_um": width, "column_height_um": height, "cell_height_um": heights[0]}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", type=Path, default=Path("build/gds"))
    try:
        values = figures(parser.parse_args().gds)
    except ValueError as error:
        print(f"area: {error}")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
