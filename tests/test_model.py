"""Unit tests of the read model, the model bench's readers and the model sweep, on made-up inputs in tests/cases."""

import copy
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import norm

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


def test_each_column_compares_against_its_own_latch_in_either_order():
    base_data = model.column_reads(inputs(), "data")
    base_replica = model.column_reads(inputs(), "replica")
    for data_threshold, replica_threshold in ((-0.1, 0.02), (0.02, -0.1)):
        case = inputs(latch__threshold=data_threshold, latch__replica_threshold=replica_threshold)
        data, replica = model.column_reads(case, "data"), model.column_reads(case, "replica")
        assert data.read0_margin == pytest.approx(base_data.read0_margin + data_threshold, abs=1e-6)
        assert replica.read0_margin == pytest.approx(base_replica.read0_margin + replica_threshold, abs=1e-6)
        assert replica.read1_margin == pytest.approx(base_replica.read1_margin - replica_threshold, abs=1e-6)
    # the replica's swing from VDD at code 2, 0.45 ns at 0.625 V/ns
    assert base_replica.swing[2] == pytest.approx(0.28125, abs=1e-4)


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
    for part, key in (("latch", "replica_threshold"), ("bitline", "current_samples"), ("latch", "offset_samples"),
                      ("latch", "replica_offset_sigma"), ("latch", "replica_offset_samples")):
        broken = copy.deepcopy(RECORD)
        del broken[part][key]
        with pytest.raises(ValueError):
            model.read_inputs(broken)
    with pytest.raises(ValueError):
        inputs(bitline__current_samples=299.5)
    with pytest.raises(ValueError):
        inputs(latch__offset_samples=1)
    with pytest.raises(ValueError):
        inputs(latch__replica_offset_sigma="wide")
    with pytest.raises(ValueError):
        inputs(latch__replica_offset_sigma=0.0)


def test_a_stack_without_current_at_vdd_fails():
    with pytest.raises(ValueError):
        model.predict(inputs(bitline__data_read=[1e-4, 0.0]))


# a die

def replica_side(margin0, swing, margin1):
    return model.Side(np.array(margin0, float), np.array(margin1, float), np.zeros(8), np.zeros(8), np.array(swing, float))


def test_sigma_band_of_30_and_400_samples():
    low, high = model.sigma_band(1.0, 30, 0.9)
    assert (low, high) == pytest.approx((0.8255, 1.2797), abs=2e-4)
    low, high = model.sigma_band(0.02, 400, 0.9)
    assert (low, high) == pytest.approx((0.02 * 0.9459, 0.02 * 1.0620), rel=1e-3)
    for sigma, samples, confidence in ((0.0, 30, 0.9), (1.0, 1, 0.9), (1.0, 30, 1.0)):
        with pytest.raises(ValueError):
            model.sigma_band(sigma, samples, confidence)


def test_any_bit_of_256():
    assert model.any_bit(1e-9) == pytest.approx(256e-9, rel=1e-6)
    assert model.any_bit(0.0) == 0.0 and model.any_bit(1.0) == 1.0
    assert model.any_bit(0.01, 2) == pytest.approx(1 - 0.99 ** 2)
    for broken in (-1e-3, 1.5, float("nan")):
        with pytest.raises(ValueError):
            model.any_bit(broken)


def test_bit_failure_known_and_either_read():
    # a read of 0 with 100 mV over 20 mV of offset and 4 % of 0.5 V from the current: 3.54 sigma
    expected = norm.sf(0.1 / math.sqrt(0.02 ** 2 + 0.02 ** 2)) + norm.sf(0.2 / 0.02)
    assert model.bit_failure(0.1, 0.5, 0.2, 0.02, 0.0, 0.04) == pytest.approx(expected, rel=1e-9)
    assert model.bit_failure(0.1, 0.5, 0.2, 0.02, 0.0, 0.04) == pytest.approx(2.035e-4, rel=1e-3)
    # without swing the two reads weigh alike, so their order does not matter
    assert model.bit_failure(0.05, 0.0, 0.09, 0.02, 0.001, 0.04) == pytest.approx(
        model.bit_failure(0.09, 0.0, 0.05, 0.02, 0.001, 0.04), rel=1e-12)
    assert model.bit_failure(-1.0, 0.0, -1.0, 0.02, 0.0, 0.04) == 1.0


def test_code_chances_known():
    # code 2's read of 0 has 10 mV of margin against 10 mV from the current (2 % of 0.5 V) and 10 mV of offset
    replica = replica_side([-1, -1, 0.01, 1, 1, 1, 1, 1], [0.5] * 8, [1] * 8)
    chances, cal_fail = model.code_chances(replica, 0.02, 0.01)
    passing = norm.cdf(0.01 / math.sqrt(0.01 ** 2 + 0.01 ** 2))
    assert chances[3] == pytest.approx(passing, abs=1e-5)
    assert chances[4] == pytest.approx(1 - passing, abs=1e-5)
    assert chances.sum() + cal_fail == pytest.approx(1.0, abs=1e-9)
    # reads of 1 at no margin pass only for a latch leaning to 1, else calibration never passes
    replica = replica_side([1] * 8, [0.5] * 8, [0] * 8)
    chances, cal_fail = model.code_chances(replica, 0.02, 0.01)
    assert chances[1] == pytest.approx(0.5, abs=1e-3) and cal_fail == pytest.approx(0.5, abs=1e-3)
    # a first pass at code 7 is CAL_FAIL
    replica = replica_side([-1] * 7 + [1], [0.5] * 8, [1] * 8)
    chances, cal_fail = model.code_chances(replica, 0.02, 0.01)
    assert cal_fail == pytest.approx(1.0, abs=1e-9) and chances.sum() == pytest.approx(0.0, abs=1e-9)


def test_code_chances_refuse_missing_spreads_or_swings():
    replica = replica_side([-1, -1, 0.01, 1, 1, 1, 1, 1], [0.5] * 8, [1] * 8)
    with pytest.raises(ValueError):
        model.code_chances(replica, 0.0, 0.01)
    with pytest.raises(ValueError):
        model.code_chances(replica, 0.02, -0.01)
    with pytest.raises(ValueError):
        model.code_chances(model.Side(replica.read0_margin, replica.read1_margin, np.zeros(8), np.zeros(8)), 0.02, 0.01)
    with pytest.raises(ValueError):
        model.code_chances(replica_side([-1, -1, float("nan"), 1, 1, 1, 1, 1], [0.5] * 8, [1] * 8), 0.02, 0.01)


def test_die_failure_known():
    case = inputs()
    replica = replica_side([-1, -1, 0.01, 1, 1, 1, 1, 1], [0.5] * 8, [1] * 8)
    data = replica_side([-1, -1, -1, 0.1, 1, 1, 1, 1], [0.0] * 8, [1] * 8)
    sigmas = model.Sigmas(current=0.02, offset=0.02, replica_offset=0.01)
    fail, chances, cal_fail, at_code = model.die_failure(case, data, replica, sigmas)
    bit = norm.sf(0.1 / math.sqrt(0.02 ** 2 + 0.001 ** 2))
    expected = norm.cdf(0.01 / math.sqrt(2) / 0.01) * (1 - (1 - bit) ** 256)
    assert at_code[3] == pytest.approx(1 - (1 - bit) ** 256, rel=1e-6)
    assert fail == pytest.approx(expected, rel=1e-4)
    assert cal_fail == pytest.approx(0.0, abs=1e-12)


def test_die_band_holds_the_point_with_either_count_smaller():
    case = inputs()
    prediction = model.predict(case)
    bands = []
    for current, offset in ((400, 40), (40, 400)):
        narrow = inputs(bitline__current_samples=current, latch__offset_samples=offset, latch__replica_offset_samples=offset)
        die = model.die(narrow, prediction.data, prediction.replica)
        assert die.fail_low <= die.fail <= die.fail_high
        ends = [model.die_failure(narrow, prediction.data, prediction.replica, model.Sigmas(c, o, r))[0]
                for c in die.bands["current"] for o in die.bands["offset"] for r in die.bands["replica_offset"]]
        assert die.fail_low == pytest.approx(min(ends + [die.fail]))
        assert die.fail_high == pytest.approx(max(ends + [die.fail]))
        bands.append(die.bands)
    # the same sigmas, so the point is the same; the smaller count gives the wider band
    assert bands[0]["current"][1] < bands[1]["current"][1] and bands[0]["offset"][1] > bands[1]["offset"][1]
    each = 0.9 ** (1 / 3)
    assert bands[0]["current"] == pytest.approx(model.sigma_band(0.05, 400, each))


def test_die_of_the_case():
    case = inputs()
    prediction = model.predict(case)
    die = model.die(case, prediction.data, prediction.replica)
    # The case's replica reads 0 at code 1 with -51 mV of margin on a 219 mV swing and at code 2 with
    # 11 mV on 281 mV; with 5 % of current spread and 20 mV of offset about 1 % of dies pass at code 1
    # and two thirds first at code 2.
    at_one = norm.cdf(-0.05125 / math.hypot(0.05 * 0.21875, 0.02))
    at_two = norm.cdf(0.01125 / math.hypot(0.05 * 0.28125, 0.02))
    assert die.code_chances[2] == pytest.approx(at_one, abs=1e-3)
    assert die.code_chances[3] == pytest.approx(at_two - at_one, abs=2e-3)
    assert die.code_chances.sum() + die.cal_fail == pytest.approx(1.0, abs=1e-9)
    assert 0 <= die.fail <= 1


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


def test_replica_latch_from_the_schematic_or_an_extraction():
    schematic = (ROOT / "spice/canter_replica_column.sp").read_text()
    text, origin = model_bench.replica_latch("* no replica here\n", schematic, "netlist.spice")
    assert text.splitlines()[1] == "xlatch SAE RBL VREF Q VDD VSS canter_sense_latch"
    assert "schematic" in origin and "spice/canter_replica_column.sp" in origin
    flat = (CASES / "model_replica.spice").read_text()
    text, origin = model_bench.replica_latch(flat, schematic, "netlist.spice")
    lines = text.splitlines()
    assert lines[0] == ".subckt canter_latch_replica SAE RBL VREF Q VDD VSS"
    assert [line.split()[0] for line in lines[1:-1]] == ["X1", "X2", "X3", "X4", "X5", "C2", "C3", "C4", "C5"]
    assert "X4 Q outa VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15" in lines and "C5 Q VSS 0.2f" in lines
    assert "drawn" in origin and "netlist.spice" in origin and "rep_latch" in origin


def test_replica_latch_garbled_fails():
    schematic = (ROOT / "spice/canter_replica_column.sp").read_text()
    flat = (CASES / "model_replica.spice").read_text()
    broken = flat.split("* the same latch")[1].replace("broken_replica", "canter_replica_column")
    with pytest.raises(model_bench.Failure):
        model_bench.replica_latch(broken, schematic, "netlist.spice")
    with pytest.raises(model_bench.Failure):
        model_bench.replica_latch(flat.split("* the same latch")[0].replace("xsa_", "ysa_"), schematic, "netlist.spice")
    latch = "xsa SAE rbl VREF REP_Q VDD VSS canter_sense_latch"
    assert latch in schematic
    doubled = schematic.replace(latch, latch + "\nxsb SAE rbl VREF q2 VDD VSS canter_sense_latch")
    with pytest.raises(model_bench.Failure):
        model_bench.replica_latch("", doubled, "netlist.spice")
    with pytest.raises(model_bench.Failure):
        model_bench.replica_latch("", schematic.replace("REP_Q VDD VSS canter_sense_latch", "REP_Q VDD canter_sense_latch"),
                                  "netlist.spice")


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
        die = {"fail_ppm": 0.1 * (index + 1), "fail_ppm_low": 0.01 * (index + 1), "fail_ppm_high": index + 1}
        path.write_text("{" if corner == broken else json.dumps({"code": 2 + index % 3, "log10_p_error": errors, "die": die}))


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
    die = tmp_path / "die.csv"
    model_sweep.write_die_csv(model_sweep.sweep(tmp_path), "made by a test", die)
    lines = die.read_text().splitlines()
    assert lines[:3] == ["# made by a test", "corner,model_code,die_fail_ppm,die_fail_ppm_low,die_fail_ppm_high", "tt,2,0.1,0.01,1"]
    assert lines[3] == "ss,3,0.2,0.02,2" and len(lines) == 2 + 5


def test_sweep_missing_or_garbled_corner_fails(tmp_path):
    write_results(tmp_path / "a", skip="ff")
    with pytest.raises(FileNotFoundError):
        model_sweep.sweep(tmp_path / "a")
    write_results(tmp_path / "b", broken="sf")
    with pytest.raises(ValueError):
        model_sweep.sweep(tmp_path / "b")
    path = tmp_path / "c.json"
    die = {"fail_ppm": 0.2, "fail_ppm_low": 0.1, "fail_ppm_high": 0.5}
    path.write_text(json.dumps({"code": 3, "log10_p_error": [0.5] * 8, "die": die}))
    with pytest.raises(ValueError):
        model_sweep.read_result(path)
    for broken in ({"fail_ppm": 0.2, "fail_ppm_low": 0.1}, {"fail_ppm": 0.05, "fail_ppm_low": 0.1, "fail_ppm_high": 0.5},
                   {"fail_ppm": "many", "fail_ppm_low": 0.1, "fail_ppm_high": 0.5}, None):
        path.write_text(json.dumps({"code": 3, "log10_p_error": [-1.0] * 8, "die": broken}))
        with pytest.raises(ValueError):
            model_sweep.read_result(path)
