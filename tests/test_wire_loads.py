"""Unit tests of scripts/wire_loads.py on a made-up extraction (tests/cases/wire_loads.spice)."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import wire_loads  # noqa: E402

CASE = (ROOT / "tests/cases/wire_loads.spice").read_text().splitlines()


def test_sums_count_every_capacitor_on_a_net():
    caps = wire_loads.net_caps_ff(CASE)
    # SAE: 10 + 3.1 + 1.4 (its coupling to RWL1 counts on both nets)
    assert caps["SAE"] == pytest.approx(14.5)
    assert caps["RWL1"] == pytest.approx(3.9)
    assert caps["VSS"] == pytest.approx(10 + 4.5 + 3.0 + 2.5 + 30.8)


def test_wordline_figure_is_the_largest_row_in_either_order():
    caps = wire_loads.net_caps_ff(CASE)
    assert wire_loads.measured_figures(caps, rows=2)["RWL"] == pytest.approx(3.9)
    swapped = dict(caps, RWL0=caps["RWL1"], RWL1=caps["RWL0"])
    assert wire_loads.measured_figures(swapped, rows=2)["RWL"] == pytest.approx(3.9)


def test_a_figure_off_by_a_tenth_fails_and_a_rounded_one_passes():
    measured = {"SAE": 13.09, "PREB": 4.46, "RWL": 3.87, "rbl": 30.78}
    _, misses = wire_loads.compare({"SAE": 13.1, "PREB": 4.5, "RWL": 3.9, "rbl": 30.8}, measured)
    assert misses == 0
    _, misses = wire_loads.compare({"SAE": 13.2, "PREB": 4.5, "RWL": 3.9, "rbl": 30.8}, measured)
    assert misses == 1


def test_a_garbled_capacitor_fails():
    with pytest.raises(ValueError):
        wire_loads.net_caps_ff(CASE + ["C7 SAE VSS lots"])
    with pytest.raises(ValueError):
        wire_loads.net_caps_ff(CASE + ["C8 SAE"])


def test_a_missing_net_fails():
    caps = wire_loads.net_caps_ff([line for line in CASE if "PREB" not in line])
    with pytest.raises(ValueError):
        wire_loads.measured_figures(caps, rows=2)


def test_a_missing_file_fails(tmp_path):
    sys.argv = ["wire_loads.py", str(tmp_path / "none.spice")]
    assert wire_loads.main() == 1
