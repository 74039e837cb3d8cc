"""The checker's read measurement (errors and t_access_ns) on Q waveforms with known answers."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import netlist  # noqa: E402

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is needed")

EDGE = 100.0


def simulate(tmp_path, waveforms, reads):
    """Runs the generated control lines on Q sources given as {bit: [(time_ns, volts), ...]}."""
    lines = ["read check test", ".param vdd=1.8", ".csparam vdd_level = {vdd}"]
    for bit, points in waveforms.items():
        pwl = " ".join(f"{time}n {volts}" for time, volts in points)
        lines += [f"vq{bit} q{bit}_src 0 pwl({pwl})", f"rq{bit} q{bit}_src q{bit} 1k", f"cq{bit} q{bit} 0 1f"]
    lines += [".tran 0.01n 130n", ".control", "run", "let half = vdd_level/2"]
    lines += netlist.read_checks(reads)
    lines += ["print errors t_access_ns", ".endc", ".end"]
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    text = done.stdout + done.stderr
    found = dict(re.findall(r"(?m)^(errors|t_access_ns) = (\S+)", text))
    return {name: float(value) for name, value in found.items()}, text


def step(at_ns, rising):
    """Q leaves its old level at at_ns with a 20 ps edge."""
    low, high = (0.0, 1.8) if rising else (1.8, 0.0)
    return [(0, low), (at_ns, low), (at_ns + 0.02, high)]


def test_worst_access_is_the_slowest_bit(tmp_path):
    found, _ = simulate(tmp_path, {0: step(EDGE + 1.5, True), 1: step(EDGE + 2.5, False)},
                        [(EDGE, 0, 1), (EDGE, 1, 0)])
    assert found["errors"] == 0
    assert found["t_access_ns"] == pytest.approx(2.51, abs=0.03)


def test_worst_access_in_either_order(tmp_path):
    found, _ = simulate(tmp_path, {0: step(EDGE + 2.5, True), 1: step(EDGE + 1.5, False)},
                        [(EDGE, 0, 1), (EDGE, 1, 0)])
    assert found["t_access_ns"] == pytest.approx(2.51, abs=0.03)


def test_wrong_level_is_counted(tmp_path):
    # bit 1 falls as expected, then goes back up before the sample point
    wrong = step(EDGE + 1.0, False) + [(EDGE + 5.0, 0.0), (EDGE + 5.02, 1.8)]
    found, _ = simulate(tmp_path, {0: step(EDGE + 1.0, True), 1: wrong}, [(EDGE, 0, 1), (EDGE, 1, 0)])
    assert found["errors"] == 1


def test_missing_edge_fails_the_measure(tmp_path):
    # Q never leaves the wrong level: the access measure must fail rather than print a time
    found, text = simulate(tmp_path, {0: [(0, 0.0), (130, 0.0)]}, [(EDGE, 0, 1)])
    assert re.search(r"(?i)meas\S*\s+tran\s+tq_0_0\b.*failed", text)
    assert "t_access_ns" not in found or found["errors"] == 1
