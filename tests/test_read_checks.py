"""The checker deck's own measures, run on scripted pins in place of the macro."""

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None or shutil.which("verilator") is None,
                                reason="ngspice and verilator are needed")

VDD = 1.8
PERIOD = 20.0
READY_NS = 306.0
FIRST_NS = 325.0          # the first edge after READY, which samples the first access
RAMP = 0.1

# write, two back-to-back reads, an idle and a write after reads, a last read and an idle
ACCESSES = [(7, 0, 0xAAAA), (6, 1, 0x5555), (6, 0, 0xAAAA), (4, 0, 0x0000), (7, 3, 0x5555),
            (6, 1, 0x5555), (4, 0, 0x0000)]
START_Q = 0xAAAA
READ_RUN = (1, 3)         # cycles of the first run of back-to-back reads
RUN_MA, OTHER_MA = 0.2, 1.0
FIGURES = ("errors", "cal_cycles", "code", "idd_read_ma", "q_hold_errors", "run_reads", "t_access_ns")


@pytest.fixture(scope="module")
def driver(tmp_path_factory):
    """A driver of our own, built on a cases folder that each test fills."""
    build = tmp_path_factory.mktemp("driver")
    cases = build / "cases"
    cases.mkdir()
    library = build / "canter_driver.so"
    subprocess.run(["make", "-s", f"DRIVER={library}", f"DRIVER_OBJ={build / 'obj'}", f"DRIVER_CASES={cases}", str(library)],
                   cwd=ROOT, check=True, capture_output=True)
    return library, cases


def vectors(accesses):
    lines = ["4 0 0000", "8 0 0000"] + [f"{control:x} {address:x} {data:04x}" for control, address, data in accesses]
    return "\n".join(lines) + "\n"


def q_waveform(bit, delays, stuck, glitches):
    """PWL points of Q[bit]: each read moves it to the expected level after delays.get((cycle, bit), 1.5) ns."""
    level = START_Q >> bit & 1
    points = [(0.0, level)]
    for cycle, (control, _, data) in enumerate(ACCESSES):
        edge = FIRST_NS + PERIOD * cycle
        if (cycle, bit) in glitches:
            points += [(edge + 5, level), (edge + 5 + RAMP, 1 - level), (edge + 7, 1 - level), (edge + 7 + RAMP, level)]
        if control == 6 and (data >> bit & 1) != level and (cycle, bit) not in stuck:
            at = edge + delays.get((cycle, bit), 1.5)
            points += [(at, level), (at + RAMP, 1 - level)]
            level = 1 - level
    return " ".join(f"{time:.3f}n {VDD * value}" for time, value in points)


def mock_bench(library, ready, delays, stuck, glitches):
    """macro_bench.sp with scripted READY, CODE, Q and supply current in place of the macro."""
    text = (ROOT / "benches/macro_bench.sp").read_text().replace("$ROOT/build/rtl/canter_driver.so", str(library))
    text = "\n".join(line for line in text.split("\n") if not line.startswith(".include"))
    start, end = text.index("xdut clk"), text.index("* pin loads")
    run_from, run_to = (FIRST_NS + PERIOD * cycle for cycle in READ_RUN)
    mock = [f"vready ready 0 pwl(0 0 {READY_NS}n 0 {READY_NS + RAMP}n {VDD if ready else 0})",
            "vcal_fail cal_fail 0 0", f"vcode0 code0 0 {VDD}", f"vcode1 code1 0 {VDD}", "vcode2 code2 0 0",
            f"iload vdd 0 pwl(0 {OTHER_MA}m {run_from}n {OTHER_MA}m {run_from + 0.001}n {RUN_MA}m"
            f" {run_to}n {RUN_MA}m {run_to + 0.001}n {OTHER_MA}m)"]
    mock += [f"vq{bit} q{bit} 0 pwl({q_waveform(bit, delays, stuck, glitches)})" for bit in range(16)]
    text = text[:start] + "\n".join(mock) + "\n" + text[end:]
    return "\n".join(line for line in text.split("\n") if not re.match(r"c(q\d+|ready) ", line))


def simulate(tmp_path, driver, ready=True, delays=None, stuck=(), glitches=(), vector_text=None):
    library, cases = driver
    (cases / "checker.vec").unlink(missing_ok=True)
    if vector_text != "":
        (cases / "checker.vec").write_text(vector_text if vector_text is not None else vectors(ACCESSES))
    (tmp_path / "bench.sp").write_text(mock_bench(library, ready, delays or {}, set(stuck), set(glitches)))
    body = (ROOT / "benches/checker_common.sp").read_text().replace(".include benches/macro_bench.sp", ".include bench.sp")
    # the cells' forcing sources name nodes inside the macro, which the scripted pins replace
    body = "\n".join(line for line in body.split("\n") if not line.startswith((".ic ", ".include benches/checker_cells.sp")))
    deck = ["checker on scripted pins", f".param vdd={VDD}", ".param inverse=0",
            "acase1 d_case1 bench_low", "acase0 d_case0 bench_low", body, ".end"]
    (tmp_path / "deck.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], capture_output=True, text=True, cwd=tmp_path, timeout=300)
    text = done.stdout + done.stderr
    found = {name: float(value) for name, value in re.findall(rf"(?m)^({'|'.join(FIGURES)}) = (\S+)", text)}
    return found, done.returncode


def test_clean_run_gives_known_figures(tmp_path, driver):
    found, code = simulate(tmp_path, driver)
    assert code == 0
    assert found["errors"] == 0
    assert found["q_hold_errors"] == 0
    assert found["cal_cycles"] == math.ceil((READY_NS - 15) / PERIOD)
    assert found["code"] == 3
    assert found["run_reads"] == 2
    assert found["idd_read_ma"] == pytest.approx(RUN_MA, rel=0.01)
    assert found["t_access_ns"] == pytest.approx(1.5 + RAMP / 2, abs=0.02)


@pytest.mark.parametrize("slow", [{(1, 0): 2.5, (2, 2): 2.0}, {(1, 0): 2.0, (2, 2): 2.5}])
def test_worst_access_in_either_order(tmp_path, driver, slow):
    # bit 0 rises in cycle 1 and bit 2 falls in cycle 2
    found, _ = simulate(tmp_path, driver, delays=slow)
    assert found["errors"] == 0
    assert found["t_access_ns"] == pytest.approx(2.5 + RAMP / 2, abs=0.02)


def test_wrong_bit_is_an_error_and_voids_the_access_time(tmp_path, driver):
    found, _ = simulate(tmp_path, driver, stuck=[(5, 2)])
    assert found["errors"] == 1
    assert "t_access_ns" not in found


@pytest.mark.parametrize("cycle", [3, 4])
def test_q_that_moves_after_a_read_is_counted(tmp_path, driver, cycle):
    # cycle 3 is an idle after a read, cycle 4 a write after it
    found, _ = simulate(tmp_path, driver, glitches=[(cycle, 7)])
    assert found["q_hold_errors"] == 1
    assert found["errors"] == 0


def test_glitch_inside_a_read_is_not_a_hold_error(tmp_path, driver):
    found, _ = simulate(tmp_path, driver, glitches=[(1, 7)])
    assert found["q_hold_errors"] == 0


def test_no_ready_fails_the_run(tmp_path, driver):
    found, code = simulate(tmp_path, driver, ready=False)
    assert code != 0
    assert not found


@pytest.mark.parametrize("text", ["4 0 0000\n8 0 0000\nnot a vector\n", "4 0 0000\n8 0 0000\n6 1\n", "4 0 0000\n8 0 10000\n", ""])
def test_garbled_or_missing_vectors_fail_the_run(tmp_path, driver, text):
    # the last case has no vector file at all
    found, code = simulate(tmp_path, driver, vector_text=text)
    assert code != 0
    assert not found
