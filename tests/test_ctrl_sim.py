"""Unit tests of scripts/ctrl_sim.py on a made-up simulation log (tests/cases/ctrl_sim)."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import ctrl_sim  # noqa: E402

LOG = (ROOT / "tests/cases/ctrl_sim/ctrl_bench.log").read_text()


def test_count_is_read_from_its_own_line():
    assert ctrl_sim.figure_of(LOG, "failures") == 12


def test_a_simulation_that_did_not_finish_fails():
    unfinished = LOG[:LOG.index("failures =")]
    with pytest.raises(ValueError):
        ctrl_sim.figure_of(unfinished, "failures")


def test_a_repeated_or_garbled_count_fails():
    with pytest.raises(ValueError):
        ctrl_sim.figure_of(LOG + "failures = 0\n", "failures")
    with pytest.raises(ValueError):
        ctrl_sim.figure_of(LOG.replace("failures = 12", "failures = x"), "failures")
    with pytest.raises(ValueError):
        ctrl_sim.figure_of(LOG.replace("failures = 12", "failures = -3"), "failures")


def test_a_missing_routed_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ctrl_sim, "ROUTED", Path("build/nowhere/6_final.v"))
    assert ctrl_sim.main(["benches/ctrl_reset.sv", "unknown_outputs", "--out", str(tmp_path)]) == 1
