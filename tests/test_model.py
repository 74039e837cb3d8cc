"""Unit tests of the read model, the model bench's readers and the model sweep, on made-up inputs in tests/cases."""

import copy
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "model"))
import canter_model as model  # noqa: E402
import model_bench  # noqa: E402
import model_sweep  # noqa: E402
import spice_output as spice  # noqa: E402

RECORD = json.loads((CASES / "model_inputs.json").read_text())


def inputs(**changes):
    record = copy.deepcopy(RECORD)
    for path, value in changes.items():
        part, key = path.split("__")
        record[part][key] = value
    return model.read_inputs(record)


# the case: SAE at 1.0 ns + 0.1 ns a code, comparison 0.1 ns later; the wordline ramp leaves 0 V at
# 0.85 ns and lets the full 100 uA through at once, so the data RBL (40 fF) falls 2.5 V/ns and the
# replica's (160 fF) 0.625 V/ns

def test_timing_sums():
    case = inputs()
    assert model.sae_time(case.timing, 0) == pytest.approx(1.0e-9)
    assert model.sae_time(case.timing, 7) == pytest.approx(1.7e-9)
    assert model.wordline_time(case.timing) == pytest.approx(0.9e-9)
    assert model.wordline_start(case.timing) == pytest.approx(0.85e-9)


def test_read_of_0_margin_from_current_and_capacitance():
    data = model.column_reads(inputs(), "data")
    # code 0: 0.25 ns at 2.5 V/ns from VDD is 1.175 V, 355 mV under VREF
    assert data.read0_margin[0] == pytest.approx(0.355, abs=1e-4)
    # code 2: 0.45 ns, 1.125 V down to 0.675 V
    assert data.read0_margin[2] == pytest.approx(1.53 - 0.675, abs=1e-4)
    replica = model.column_reads(inputs(), "replica")
    assert replica.read0_margin[0] == pytest.approx(1.53 - (1.8 - 0.15625), abs=1e-4)
    assert replica.read0_margin[2] == pytest.approx(0.01125, abs=1e-4)


def test_boost_and_threshold_move_the_margins_their_way():
    base = model.column_reads(inputs(), "data")
    boosted = model.column_reads(inputs(bitline__data_boost=0.05), "data")
    assert boosted.read0_margin[0] == pytest.approx(base.read0_margin[0] - 0.05, abs=1e-4)
    assert boosted.read1_margin[0] == pytest.approx(base.read1_margin[0] + 0.05, abs=1e-4)
    lowered = model.column_reads(inputs(latch__threshold=-0.1), "data")
    assert lowered.read0_margin[0] == pytest.approx(base.read0_margin[0] - 0.1, abs=1e-6)
    assert lowered.read1_margin[0] == pytest.approx(base.read1_margin[0] + 0.1, abs=1e-6)


def test_a_slower_wordline_delays_the_discharge():
    case = inputs(bitline__wordline_volts=[0.0, 0.9, 1.8], bitline__wordline_share=[0.0, 0.0, 1.0])
    level = model.discharge(case, "data", 2e-9)
    # no current until RWL passes 0.9 V at 0.9 ns, then a growing share up to 0.95 ns
    assert level(0.9e-9) == pytest.approx(1.8, abs=1e-6)
    assert level(1.2e-9) < 1.8 - 2.5e9 * 0.25e-9
    assert level(1.2e-9) > 1.8 - 2.5e9 * 0.3e-9


def test_droop_of_a_read_of_1():
    case = inputs()
    # 15 cells of 1 nA over 0.2 ns on 40 fF, 2 fC of kick, 0.1 % of a 0.625 V neighbour fall
    expected = 15 * 1e-9 * 0.2e-9 / 40e-15 + 2e-15 / 40e-15 + 0.001 * 0.625
    assert model.droop(case.bitline, "data", 0.2e-9, 2e-15, 0.625, 1.8) == pytest.approx(expected)
    assert model.column_reads(case, "data").read1_margin[0] == pytest.approx(0.27 - expected, abs=1e-5)
    # the replica has no RBL beside it
    assert model.droop(case.bitline, "replica", 0.2e-9, 2e-15, 0.625, 1.8) == pytest.approx(
        8 * 1e-9 * 0.2e-9 / 160e-15 + 2e-15 / 160e-15)


def test_error_probability():
    assert model.log10_error(0.12, 0.02) == pytest.approx(math.log10(9.8659e-10), abs=1e-3)
    assert model.log10_error(-0.12, 0.02) == pytest.approx(0.0, abs=1e-8)
    assert model.log10_error(0.0, 0.02) == pytest.approx(math.log10(0.5))
    with pytest.raises(ValueError):
        model.log10_error(0.1, 0.0)
    latch = inputs().latch
    assert model.sense_sigma(latch, 0.625, 0.05) == pytest.approx(math.sqrt(0.02 ** 2 + 0.001 ** 2 + 0.03125 ** 2))


def test_bit_error_is_the_worse_read_in_either_order():
    assert list(model.worst_log10([-3.0, -9.0], [-5.0, -2.0])) == [-3.0, -2.0]
    assert list(model.worst_log10([-5.0, -2.0], [-3.0, -9.0])) == [-3.0, -2.0]
    side = model.Side(np.zeros(2), np.zeros(2), np.array([-3.0, -9.0]), np.array([-5.0, -2.0]))
    assert list(side.log10_error) == [-3.0, -2.0]


def test_decision_fit_recovers_a_known_latch():
    t_sat, tau, corner = model.decision_fit(RECORD["latch"]["read0"]["margin"], RECORD["latch"]["read0"]["time"])
    assert t_sat == pytest.approx(0.5e-9, rel=0.01)
    assert tau == pytest.approx(0.2e-9, rel=0.01)
    assert corner == pytest.approx(0.05, rel=0.01)
    assert model.decision_time((0.5e-9, 0.2e-9, 0.05), 0.05) == pytest.approx(0.5e-9 + 0.2e-9 * math.log(2))
    assert model.decision_time((0.5e-9, 0.2e-9, 0.05), -0.01) == math.inf


def test_decision_fit_refuses_what_is_not_a_latch():
    with pytest.raises(ValueError):
        model.decision_fit([0.02, 0.05, 0.1], [0.5e-9, 0.6e-9, 0.7e-9])
    with pytest.raises(ValueError):
        model.decision_fit([0.02, 0.05], [0.7e-9, 0.6e-9])
    with pytest.raises(ValueError):
        model.decision_fit([0.02, -0.05, 0.1], [0.7e-9, 0.6e-9, 0.5e-9])


def test_calibration_rule():
    # the case's replica first reads 0 right at code 2, so CODE is 3
    prediction = model.predict(inputs())
    assert prediction.first_pass == 2
    assert prediction.code == 3 and not prediction.cal_fail

    def side(errors0, errors1):
        return model.Side(np.zeros(8), np.zeros(8), np.array(errors0, float), np.array(errors1, float))
    passing, failing = -3.0, -0.1
    # a code passes only with both reads right, whichever of the two fails
    assert model.calibration(side([failing] * 2 + [passing] * 6, [passing] * 3 + [failing] + [passing] * 4))[:2] == (2, 3)
    assert model.calibration(side([passing] * 3 + [failing] + [passing] * 4, [failing] * 2 + [passing] * 6))[:2] == (2, 3)
    assert model.calibration(side([failing] * 7 + [passing], [passing] * 8)) == (7, 7, True)
    assert model.calibration(side([failing] * 8, [passing] * 8)) == (None, 7, True)


def test_access_is_the_slower_read_in_either_order():
    case = inputs()
    data = model.column_reads(case, "data")
    # code 3: SAE at 1.3 ns; the read of 0 compares with 1.105 V of margin, the read of 1 with 218.4 mV
    margin1 = 0.27 - (15 * 1e-9 * 0.5e-9 / 40e-15 + 0.05 + 0.001 * 1.375)
    read0 = 1.3e-9 + 0.5e-9 + 0.2e-9 * math.log1p(0.05 / 1.105)
    read1 = 1.3e-9 + 0.5e-9 + 0.2e-9 * math.log1p(0.05 / margin1)
    assert data.read1_margin[3] == pytest.approx(margin1, abs=1e-5)
    assert model.access_time(case, data, 3) == pytest.approx(read1 + 0.2e-9, rel=1e-3)
    swapped = inputs(latch__q_fall=0.2e-9, latch__q_rise=0.15e-9)
    assert model.access_time(swapped, data, 3) == pytest.approx(read0 + 0.2e-9, rel=1e-3)


def test_missing_or_garbled_inputs_fail():
    for broken in (
        {k: v for k, v in RECORD.items() if k != "vdd"},
        {k: v for k, v in RECORD.items() if k != "timing"},
    ):
        with pytest.raises(ValueError):
            model.read_inputs(broken)
    with pytest.raises(ValueError):
        inputs(timing__delay=RECORD["timing"]["delay"][:7])
    with pytest.raises(ValueError):
        inputs(timing__wordline="fast")
    with pytest.raises(ValueError):
        inputs(latch__offset_sigma=float("nan"))
    with pytest.raises(ValueError):
        inputs(bitline__volts=[1.8, 0.0])


def test_a_stack_without_current_at_vdd_fails():
    with pytest.raises(ValueError):
        model.predict(inputs(bitline__data_read=[1e-4, 0.0]))


# readers of ngspice output and of the netlist

def test_values_known_missing_repeated_garbled():
    text = "a = 1.5\nnoise: b = 2\n  b   =  -2e-3\nc = 1.5.3\n"
    assert spice.values(text, ["a", "b"]) == {"a": 1.5, "b": -2e-3}
    with pytest.raises(ValueError):
        spice.values(text, ["a", "c"])
    with pytest.raises(ValueError):
        spice.values(text + "a = 2\n", ["a"])


def test_table_known_and_broken(tmp_path):
    volts, first, second = spice.table(CASES / "model_wrdata.txt", 2)
    assert volts == [0.0, 0.9, 1.8]
    assert first == [1e-6, 5e-5, 1e-4] and second == [2e-6, 4e-5, 8e-5]
    with pytest.raises(ValueError):
        spice.table(CASES / "model_wrdata.txt", 3)
    broken = tmp_path / "broken.txt"
    broken.write_text((CASES / "model_wrdata.txt").read_text().replace("5.00000000e-05", "5.0e-05x"))
    with pytest.raises(ValueError):
        spice.table(broken, 2)
    broken.write_text((CASES / "model_wrdata.txt").read_text().replace(" 9.00000000e-01  4", " 9.10000000e-01  4"))
    with pytest.raises(ValueError):
        spice.table(broken, 2)
    with pytest.raises(FileNotFoundError):
        spice.table(tmp_path / "none.txt", 2)


def test_farads():
    assert spice.farads("30.8f") == pytest.approx(30.8e-15)
    assert spice.farads("4.6763e-16") == pytest.approx(4.6763e-16)
    assert spice.farads("2p") == pytest.approx(2e-12)
    with pytest.raises(ValueError):
        spice.farads("lots")


def test_capacitances_on_a_net_in_either_order():
    lines = spice.subcircuit((CASES / "model_column.spice").read_text(), "pair")
    caps = spice.capacitances(lines, "rbl")
    assert caps == pytest.approx({"VSS": 30e-15, "VDD": 2.5e-15, "xsa_dib": 1e-15})
    with pytest.raises(ValueError):
        spice.capacitances(lines, "WWL")
    with pytest.raises(ValueError):
        spice.subcircuit((CASES / "model_column.spice").read_text(), "other")


def test_excerpt_of_a_latch():
    lines = spice.subcircuit((CASES / "model_column.spice").read_text(), "pair")
    ports = {"SAE": "SAE", "rbl": "RBL", "VREF": "VREF", "Q": "Q", "VDD": "VDD", "VSS": "VSS"}
    text = spice.excerpt(lines, "xsa_", ports, "latch", owned=("Q",)).splitlines()
    assert text[0] == ".subckt latch SAE RBL VREF Q VDD VSS"
    assert [line.split()[0] for line in text[1:-1]] == ["X1", "X2", "X3", "X4", "C3", "C4", "C5", "C6", "C7"]
    assert "C3 RBL dib 1f" in text and "C5 dia VSS 0.2f" in text and "C7 Q VSS 0.3f" in text
    with pytest.raises(ValueError):
        spice.excerpt(lines + ["X9 xsa_dia WWL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15"], "xsa_", ports, "latch")


def test_window_noise_of_white_noise():
    frequency = np.logspace(0, 13, 4000)
    density = np.full(frequency.size, 1e-8)
    # an integration over T sees white noise through a bandwidth of 1 / (2 T)
    assert model_bench.window_noise(frequency, density, 1e-10) == pytest.approx(1e-8 * math.sqrt(1 / 2e-10), rel=0.02)
    with pytest.raises(ValueError):
        model_bench.window_noise(frequency, -density, 1e-10)
    with pytest.raises(ValueError):
        model_bench.window_noise(frequency[::-1], density, 1e-10)


# the sweep

def write_results(folder, skip=None, broken=None):
    for index, corner in enumerate(model_sweep.CORNERS):
        if corner == skip:
            continue
        path = folder / corner / "model_result.json"
        path.parent.mkdir(parents=True)
        errors = [-0.5 * code - index for code in range(8)]
        path.write_text("{" if corner == broken else json.dumps({"code": 2 + index % 3, "log10_p_error": errors}))


def test_sweep_writes_every_corner_and_code(tmp_path):
    write_results(tmp_path)
    out = tmp_path / "sweep.csv"
    model_sweep.write_csv(model_sweep.sweep(tmp_path), "made by a test", out)
    lines = out.read_text().splitlines()
    assert lines[0] == "# made by a test"
    assert lines[1] == "corner,code,log10_p_error,p_error,model_code,checker_code"
    assert len(lines) == 2 + 5 * 8
    assert lines[2] == "tt,0,0.0000,1,2,3"
    assert lines[2 + 8 + 3] == "ss,3,-2.5000,0.00316,3,3"


def test_sweep_missing_or_garbled_corner_fails(tmp_path):
    write_results(tmp_path / "a", skip="ff")
    with pytest.raises(FileNotFoundError):
        model_sweep.sweep(tmp_path / "a")
    write_results(tmp_path / "b", broken="sf")
    with pytest.raises(ValueError):
        model_sweep.sweep(tmp_path / "b")
    path = tmp_path / "c.json"
    path.write_text(json.dumps({"code": 3, "log10_p_error": [0.5] * 8}))
    with pytest.raises(ValueError):
        model_sweep.read_result(path)
