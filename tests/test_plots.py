"""Unit tests of the readers in scripts/plots.py and scripts/standby_temp.py."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import plots  # noqa: E402
import standby_temp  # noqa: E402

CASES = ROOT / "tests/cases"
ACCESS = {"tt": 2.1816, "ss": 3.5927, "ff": 1.9389, "sf": 3.1024, "fs": 3.1043}
CODES = {"tt": 3, "ss": 3, "ff": 5, "sf": 3, "fs": 4}


def make_run(folder, access=ACCESS, codes=CODES):
    """A spec folder as signoff leaves it: values.csv and each checker corner's run.log."""
    lines = ["row,where,value,unit,netlist"]
    for row in ("read_access", "read_access_inverse"):
        lines += [f"{row},{corner},{value},ns,schematic" for corner, value in access.items()]
    (folder / "values.csv").write_text("\n".join(lines) + "\n")
    for corner, code in codes.items():
        log = folder / "checker" / corner / "run.log"
        log.parent.mkdir(parents=True)
        log.write_text(f"code0_v             =  1.800000e+00\ncode2_v = 6.1e-09\nerrors = 0.0\ncode = {code:.10e}\n")
    return folder


# access and code

def test_access_and_code_are_read_per_corner(tmp_path):
    run = make_run(tmp_path)
    assert plots.read_access(run / "values.csv", "read_access") == pytest.approx(ACCESS)
    assert plots.read_codes(run) == CODES


def test_code_line_is_not_confused_with_code0_v(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("code1_v = 1.8\ncode = 4.0000000000e+00\ncode2_v = 0\n")
    assert plots.read_figure(log, "code") == 4


def test_two_code_lines_or_none_fail(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("code = 3\ncode = 4\n")
    with pytest.raises(ValueError):
        plots.read_figure(log, "code")
    log.write_text("code0_v = 1.8\n")
    with pytest.raises(ValueError):
        plots.read_figure(log, "code")


def test_missing_corner_garbled_access_and_missing_log_fail(tmp_path):
    run = make_run(tmp_path)
    values = run / "values.csv"
    text = values.read_text()
    values.write_text(text.replace("read_access,fs,3.1043,ns,schematic\n", ""))
    with pytest.raises(ValueError, match="fs"):
        plots.read_access(values, "read_access")
    values.write_text(text.replace("read_access,ss,3.5927", "read_access,ss,3.59.27"))
    with pytest.raises(ValueError):
        plots.read_access(values, "read_access")
    (run / "checker/sf/run.log").unlink()
    with pytest.raises(FileNotFoundError):
        plots.read_codes(run)


# standby against temperature

def test_standby_sweep_is_collected_and_sorted(tmp_path):
    points = standby_temp.read_sweep(CASES / "standby_sweep.csv")
    assert points == {("tt", 1.95, 27.0): 0.21, ("tt", 1.95, -40.0): 0.05,
                      ("ff", 1.95, 125.0): 1.79, ("ff", 1.95, -40.0): 0.08}
    out = tmp_path / "standby_temp.csv"
    standby_temp.write_table(points, "made by a test", out)
    curves = plots.read_standby(out)
    assert curves["tt"] == ([-40.0, 27.0], [0.05, 0.21])
    assert curves["ff"] == ([-40.0, 125.0], [0.08, 1.79])
    assert out.read_text().splitlines()[0] == "# made by a test"


def test_standby_sweep_with_a_point_missing_fails():
    points = standby_temp.read_sweep(CASES / "standby_sweep.csv")
    standby_temp.check_complete(points, ["tt", "ff"], 1.95, [-40.0])
    with pytest.raises(ValueError, match="tt 1.95 V 125 C"):
        standby_temp.check_complete(points, ["tt", "ff"], 1.95, [-40.0, 125.0])


def test_garbled_standby_inputs_fail(tmp_path):
    text = (CASES / "standby_sweep.csv").read_text()
    values = tmp_path / "values.csv"
    values.write_text(text.replace("tt temp=27.0 vdd=1.95,0.21", "tt temp=27.0 vdd=1.95,0.2.1"))
    with pytest.raises(ValueError):
        standby_temp.read_sweep(values)
    values.write_text(text.replace("tt temp=27.0 vdd=1.95", "tt at 27 C"))
    with pytest.raises(ValueError, match="unparsed"):
        standby_temp.read_sweep(values)
    values.write_text(text.replace(",uA,", ",nA,", 1))
    with pytest.raises(ValueError, match="unit"):
        standby_temp.read_sweep(values)
    with pytest.raises(FileNotFoundError):
        standby_temp.read_sweep(tmp_path / "none.csv")

    table = tmp_path / "standby_temp.csv"
    table.write_text("# test\ncorner,vdd_v,temp_c,i_standby_ua\ntt,1.95,27,-0.2\n")
    with pytest.raises(ValueError):
        plots.read_standby(table)
    table.write_text("# test\ncorner,vdd_v,temp_c\ntt,1.95,27\n")
    with pytest.raises(ValueError, match="i_standby_ua"):
        plots.read_standby(table)


# error probability against code

def test_model_sweep_is_read_per_corner_in_code_order():
    curves = plots.read_sweep(CASES / "model_sweep.csv")
    assert sorted(curves) == sorted(plots.CORNERS)
    assert curves["tt"] == ([0, 1, 2], [-0.3, -2.5, -9.0])
    # ss is listed out of order in the case
    assert curves["ss"] == ([0, 1, 2], [-0.3, -1.2, -4.0])


def test_model_sweep_missing_corner_or_garbled_fails(tmp_path):
    text = (CASES / "model_sweep.csv").read_text()
    sweep = tmp_path / "model_sweep.csv"
    sweep.write_text("\n".join(line for line in text.splitlines() if not line.startswith("fs,")) + "\n")
    with pytest.raises(ValueError, match="fs"):
        plots.read_sweep(sweep)
    sweep.write_text(text.replace("tt,1,-2.5", "tt,1,-2,5"))
    with pytest.raises(ValueError):
        plots.read_sweep(sweep)
    sweep.write_text(text.replace("tt,1,-2.5", "tt,1,2.5"))
    with pytest.raises(ValueError, match="above 0"):
        plots.read_sweep(sweep)
    sweep.write_text(text.replace("log10_p_error", "p_log"))
    with pytest.raises(ValueError, match="log10_p_error"):
        plots.read_sweep(sweep)


def test_missing_model_sweep_fails_the_command(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "scripts/plots.py"), "--sweep", str(tmp_path / "none.csv"),
                           "--out", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "none.csv is missing" in done.stderr
    assert not (tmp_path / "plot_error_code.png").exists()
