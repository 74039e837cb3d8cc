"""Checked reading of the CSV files behind the datasheet: signoff's values.csv and the recorded sweeps."""

import csv
import math
from pathlib import Path


def read_rows(path, comments=True, hint=""):
    """(path, field names, [(line number, row)]) of a CSV, after any leading comment lines starting
    with # where comments is set. Every row must have exactly the header's fields."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing{hint}")
    lines = path.read_text().splitlines()
    skipped = 0
    while comments and skipped < len(lines) and lines[skipped].startswith("#"):
        skipped += 1
    if skipped == len(lines):
        raise ValueError(f"{path}: no header")
    reader = csv.DictReader(lines[skipped:])
    records = [(skipped + 2 + index, record) for index, record in enumerate(reader)]
    for line, record in records:
        if None in record or None in record.values():
            raise ValueError(f"{path}:{line}: {len(reader.fieldnames)} fields expected")
    return path, reader.fieldnames or [], records


def require(path, fields, needed):
    missing = [name for name in needed if name not in fields]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")


def number(path, line, text, name):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ValueError(f"{path}:{line}: {name} '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{path}:{line}: {name} is {value}")
    return value
