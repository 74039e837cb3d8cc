#!/usr/bin/env python3
"""Model bench: block simulations at one corner give the read model its parameters, and a transistor
read of the drawn columns at the model's code is the figure the model is held to."""

import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import canter_model as model  # noqa: E402
import spice_output as spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
KIT_LIBRARY = "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
PROJECT_CELLS = ["canter_timing", "canter_delay_line", "canter_row_decoder", "canter_reference",
                 "canter_sense_latch", "canter_precharge", "canter_cell_replica"]
REPLICA = "canter_replica_column"
THREE = "canter_column3"
LATCH = "canter_latch_drawn"
REPLICA = "canter_replica_column"
REPLICA_LATCH = "canter_latch_replica"
ROWS = model.ROWS
MIDDLE = 1
MACRO_COLUMNS = 16
# Mismatch samples. The stacks cost an operating point, so they are many. The latches go ten to a
# deck, because every latch in a transient adds its own regeneration to the time steps of all the
# others: at tt a deck of 40 latches took 80 s of CPU, one of 20 took 20 s and one of 10 about 6 s.
STACKS = 400
LATCHES = 60
GROUP = 10
BOLTZMANN = 1.380649e-23

# cells holding 0 beside a read of 1: the data column's other 15 rows, the replica's 8 even rows
DATA_UNSELECTED = ROWS - 1
REPLICA_UNSELECTED = ROWS // 2

# Latch test margins at the comparison, in V. Reads of 0 start at 180 mV: closer to the flip, at ss
# and sf, the RBL is still at VDD while SAE rises, the latch leans to a 1 and then stalls for
# nanoseconds once the RBL has fallen, which is no regeneration time to fit.
ZERO_MARGINS = (0.18, 0.24, 0.36, 0.48, 0.72, 0.96)
ONE_MARGINS = (0.03, 0.06, 0.12, 0.2, 0.3, 0.4)


class Failure(Exception):
    pass


class Bench:
    def __init__(self, environment):
        try:
            self.folder = Path(environment["SIGNOFF_DIR"])
            self.header = Path(environment["SIGNOFF_HEADER"])
            self.netlist = Path(environment["SIGNOFF_NETLIST"])
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.temp = float(environment["SIGNOFF_TEMP"])
            self.corner = environment.get("SIGNOFF_CORNER", "")
        except KeyError as missing:
            raise Failure(f"{missing} is not set: run this from signoff") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise Failure(f"{path} is missing")
        seed = re.search(r"^\.option\b.*\bseed=(\d+)", self.header.read_text(), re.M | re.I)
        if not seed:
            raise Failure(f"{self.header} sets no seed")
        self.seed = int(seed.group(1))
        self.netlist_text = self.netlist.read_text()
        self.column = spice.subcircuit(self.netlist_text, THREE)
        if not any(line[0] in "cC" for line in self.column):
            raise Failure(f"{self.netlist} holds no capacitor: the model bench needs the extracted columns")
        try:
            spice.subcircuit(self.netlist_text, REPLICA)
        except ValueError as error:
            raise Failure(f"{self.netlist}: {error}; the model bench needs the drawn replica's extraction") from None
        self.subcircuits = self.library()
        # the middle column's latch with its drawn parasitics, for the latch's own decks
        self.subcircuits[LATCH] = spice.excerpt(
            self.column, f"xcol{MIDDLE}_xsa_", {"SAE": "SAE", f"xcol{MIDDLE}_rbl": "RBL", "VREF": "VREF",
                                                 f"Q{MIDDLE}": "Q", "VDD": "VDD", "VSS": "VSS"}, LATCH, owned=(f"Q{MIDDLE}",))
        self.subcircuits[REPLICA_LATCH], self.replica_source = replica_latch(
            self.netlist_text, (ROOT / "spice" / f"{REPLICA}.sp").read_text(), str(self.netlist))
        self.log = open(self.folder / "model_bench.log", "w")
        self.note(f"replica latch: {self.replica_source}")

    # netlists

    @staticmethod
    def node(column, *path):
        """A net inside the three drawn columns, whose names the extraction flattens."""
        return "xdut." + "_".join([f"xcol{column}", *path])

    def library(self):
        """Every subcircuit a deck may use: the netlist's first, then the project's, then the kit's cells."""
        header = self.header.read_text()
        match = re.search(r"(\S*/sky130A)/libs\.tech", header)
        if not match:
            raise Failure(f"{self.header} names no sky130A kit")
        sources = [self.netlist_text] + [(ROOT / "spice" / f"{name}.sp").read_text() for name in PROJECT_CELLS]
        sources.append((Path(match.group(1)) / KIT_LIBRARY).read_text())
        found = {}
        for text in sources:
            for block in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b.*?$", text, re.M | re.S | re.I):
                found.setdefault(block.group(1).lower(), block.group(0))
        return found

    def cells(self, deck):
        """The subcircuits that a deck's instances need, with theirs in turn."""
        wanted, done, order = self.instances(deck), set(), []
        while wanted:
            name = wanted.pop()
            if name in done or name.startswith("sky130_fd_pr__"):
                continue
            if name not in self.subcircuits:
                raise Failure(f"no subcircuit {name}")
            done.add(name)
            order.append(name)
            wanted |= self.instances(self.subcircuits[name])
        return "\n".join(self.subcircuits[name] for name in sorted(order)) + "\n"

    @staticmethod
    def instances(text):
        names = set()
        for line in text.splitlines():
            words = [word for word in line.split() if "=" not in word]
            if len(words) > 2 and words[0][0] in "xX":
                names.add(words[-1].lower())
        return names

    def wire(self, net):
        """A drawn column's capacitance on one of the nets it shares with the others, per column."""
        return sum(spice.capacitances(self.column, net).values()) / 3

    def tree(self, net):
        """The macro's estimated tree wire on SAE or PREB, as the top level carries it."""
        for line in (ROOT / "spice/canter.sp").read_text().splitlines():
            fields = line.split()
            if len(fields) == 4 and fields[0].lower() == f"c{net}" and fields[1].lower() == net:
                return spice.farads(fields[3])
        raise Failure(f"spice/canter.sp has no c{net}")

    @staticmethod
    def pin_load():
        """The Q pin load of the whole-macro benches."""
        for line in (ROOT / "benches/macro_bench.sp").read_text().splitlines():
            fields = line.split()
            if len(fields) == 4 and fields[0].lower() == "cq0":
                return spice.farads(fields[3])
        raise Failure("benches/macro_bench.sp has no Q pin load")

    # running

    def run(self, name, body, mismatch=False, sparse=False, stream=0):
        """Write a deck around body, simulate it, and return ngspice's output; any error fails the bench.

        Every deck of the header draws the same random numbers, so two mismatch decks of the same
        devices would repeat each other's samples. A mismatch deck therefore takes a seed of its own,
        1000 times the header's plus its stream number; ngspice keeps the first seed it reads, so
        that line goes ahead of the header."""
        lines = [f"* Canter model bench: {name}"]
        if mismatch:
            lines.append(f".option seed={1000 * self.seed + stream}")
        lines.append(f".include {self.header}")
        if mismatch:
            # the header switches mismatch off outside sampled runs
            lines.append(".param MC_MM_SWITCH=1")
        if sparse:
            # KLU gives wrong .noise, so this deck goes back to the sparse solver
            lines.append(".option sparse")
        cells = self.folder / f"{name}_cells.spice"
        cells.write_text(self.cells(body))
        lines.append(f".include {cells}")
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join(lines + body.splitlines() + [".end"]) + "\n")
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=self.folder, capture_output=True, text=True)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        output = done.stdout + done.stderr
        (self.folder / f"{name}.log").write_text(output)
        errors = [line for line in output.splitlines() if re.match(r"\s*(error|.*failed)", line, re.I)]
        if done.returncode or errors:
            raise Failure(f"{name}: ngspice exit {done.returncode}, {errors[:3]} (see {name}.log)")
        solver = re.findall(r"Using (\S+) .*as Direct Linear Solver", output)
        if sparse and (not solver or any(found != "SPARSE" for found in solver)):
            raise Failure(f"{name}: the noise deck did not run on the sparse solver ({solver})")
        self.note(f"{name}: {seconds:.1f} s of CPU, solver {', '.join(sorted(set(solver)))}")
        return output

    def note(self, text):
        self.log.write(text + "\n")
        self.log.flush()

    # decks

    def column_deck(self):
        """Read current and leakage of the middle drawn column and the replica against the RBL level,
        their capacitance, and VREF."""
        vdd = self.vdd
        low = " ".join(["low"] * ROWS)
        rest = " ".join(["low"] * (ROWS - 2))
        states = []
        for row in range(ROWS):
            holds = row == 1
            states += [f"v({self.node(MIDDLE, f'xcell{row}', 'q')})={vdd if holds else 0}",
                       f"v({self.node(MIDDLE, f'xcell{row}', 'qb')})={0 if holds else vdd}"]
            for column in (0, 2):
                states += [f"v({self.node(column, f'xcell{row}', 'q')})={vdd}",
                           f"v({self.node(column, f'xcell{row}', 'qb')})=0"]
        # DC points are dear under the kit's HSPICE compatibility, which restarts every point, so the
        # sweeps take 0.1 V steps
        step = vdd / 18
        levels = [vdd * share for share in (0.3, 0.6, 0.85, 1.0)]
        body = [
            f"vsup vdd 0 {vdd}",
            f"vpreb preb 0 {vdd}",
            "vlow low 0 0",
            f"vref_in vref 0 {0.85 * vdd}",
            "vrwl0 rwl0 0 0",
            "vrwl1 rwl1 0 0",
            f"xdut {low} rwl0 rwl1 {rest} low low low low preb low vref q0 q1 q2 vdd 0 {THREE}",
            f"xrep rwl0 rwl1 {rest} preb low vref rep_q vdd 0 canter_replica_column",
            "* the middle RBL is driven and the replica's follows it; the neighbours stay precharged",
            f"vdata drive 0 dc {vdd} ac 1",
            f"vdm drive {self.node(MIDDLE, 'rbl')} 0",
            "erep rep_drive 0 drive 0 1",
            "vrm rep_drive xrep.rbl 0",
            f"vnb0 {self.node(0, 'rbl')} 0 {vdd}",
            f"vnb2 {self.node(2, 'rbl')} 0 {vdd}",
            "* the reference, for VREF",
            f"vawake awake 0 {vdd}",
            "xref awake vref_div vdd 0 canter_reference",
        ]
        body += [".nodeset " + " ".join(states[index:index + 6]) for index in range(0, len(states), 6)]
        body += [".control", "set num_threads=1", "op", "let vref_level = v(vref_div)", "print vref_level",
                 f"alter vrwl0 dc = {vdd}", f"dc vdata 0 {vdd} {step}", "wrdata column_read0.txt i(vdm) i(vrm)",
                 "alter vrwl0 dc = 0", f"alter vrwl1 dc = {vdd}", "op",
                 "let data_leak_total = i(vdm)", "let replica_leak_total = i(vrm)",
                 "print data_leak_total replica_leak_total", "alter vrwl1 dc = 0"]
        for index, level in enumerate(levels):
            body += [f"alter vdata dc = {level}", "ac lin 1 1e6 1e6",
                     f"let cap_data_{index} = imag(i(vdm))/(2*pi*1e6)",
                     f"let cap_replica_{index} = imag(i(vrm))/(2*pi*1e6)",
                     f"print cap_data_{index} cap_replica_{index}"]
        body += [f"alter vdata dc = {vdd}", f"alter vrwl0 dc = {vdd}", f"dc vrwl0 0 {vdd} {step}",
                 "wrdata column_wordline.txt i(vdm)", ".endc"]
        output = self.run("column", "\n".join(body))

        names = (["vref_level", "data_leak_total", "replica_leak_total"]
                 + [f"cap_{side}_{index}" for index in range(len(levels)) for side in ("data", "replica")])
        printed = spice.values(output, names)
        volts, data0, replica0 = spice.table(self.folder / "column_read0.txt", 2)
        wordline_volts, wordline_current = spice.table(self.folder / "column_wordline.txt", 1)
        if not wordline_current[-1] > 0:
            raise Failure("column: no read current with RWL at VDD")
        data_cap = [printed[f"cap_data_{index}"] for index in range(len(levels))]
        replica_cap = [printed[f"cap_replica_{index}"] for index in range(len(levels))]
        if min(data_cap + replica_cap) <= 0:
            raise Failure(f"column: an RBL capacitance is not positive ({data_cap}, {replica_cap})")
        toward = spice.capacitances(self.column, f"xcol{MIDDLE}_rbl")
        neighbour = sum(value for net, value in toward.items() if re.fullmatch(r"xcol[02]_rbl", net))
        return {
            "vref": printed["vref_level"],
            "volts": volts, "data_read": data0, "replica_read": replica0,
            "data_leak": printed["data_leak_total"] / DATA_UNSELECTED,
            "replica_leak": printed["replica_leak_total"] / REPLICA_UNSELECTED,
            "wordline_volts": wordline_volts,
            "wordline_share": [value / wordline_current[-1] for value in wordline_current],
            "cap_volts": levels, "data_cap": data_cap, "replica_cap": replica_cap,
            "neighbour_cap": neighbour, "wire_cap": sum(toward.values()),
        }

    def coupling_deck(self, vref, timing):
        """The boost that PREB and the wordline couple onto a floating RBL: a read of row 1 with every
        drawn cell holding 1, PREB and RWL1 rising as in the macro, data and replica RBLs floating."""
        vdd = self.vdd
        rest = " ".join(["low"] * (ROWS - 2))
        preb_full, rwl_full = timing["preb_rise"] / 0.6, timing["wordline_rise"] / 0.6
        preb_start = 0.1e-9
        rwl_start = preb_start + (timing["clock_to_wlen"] + timing["wordline"] - rwl_full / 2) \
            - (timing["clock_to_preb"] - preb_full / 2)
        settled = rwl_start + rwl_full + 0.05e-9
        if rwl_start <= preb_start:
            raise Failure("coupling: the wordline rises before PREB")
        states = []
        for column in range(3):
            for row in range(ROWS):
                states += [f"v({self.node(column, f'xcell{row}', 'q')})={vdd}",
                           f"v({self.node(column, f'xcell{row}', 'qb')})=0"]
        states += [f"v({self.node(column, 'rbl')})={vdd}" for column in range(3)] + [f"v(xrep.rbl)={vdd}"]
        body = [f"vsup vdd 0 {vdd}", "vlow low 0 0", f"vref_in vref 0 {vref}",
                f"vpreb preb 0 pwl(0 0 {preb_start} 0 {preb_start + preb_full} {vdd})",
                f"vrwl1 rwl1 0 pwl(0 0 {rwl_start} 0 {rwl_start + rwl_full} {vdd})",
                f"xdut {' '.join(['low'] * ROWS)} low rwl1 {rest} low low low low preb low vref q0 q1 q2 vdd 0 {THREE}",
                f"xrep low rwl1 {rest} preb low vref rep_q vdd 0 canter_replica_column"]
        body += [".ic " + " ".join(states[index:index + 6]) for index in range(0, len(states), 6)]
        body += [f".save v({self.node(MIDDLE, 'rbl')}) v(xrep.rbl)", ".control", "set num_threads=1",
                 f"tran 5p {settled + 0.05e-9}",
                 f"meas tran m_data find v({self.node(MIDDLE, 'rbl')}) at={settled}",
                 f"meas tran m_replica find v(xrep.rbl) at={settled}",
                 f"let data_boost = m_data - {vdd}", f"let replica_boost = m_replica - {vdd}",
                 "print data_boost replica_boost", ".endc"]
        printed = spice.values(self.run("coupling", "\n".join(body)), ["data_boost", "replica_boost"])
        for name, value in printed.items():
            if abs(value) > 0.25 * vdd:
                raise Failure(f"coupling: {name} = {value:.3g} V")
        return printed

    def periphery_deck(self, loads):
        """Clock to WLEN_R, WLEN_R to RWL, clock to DLY_IN and DLY_IN to SAE at each code, with the
        macro's clock tree and the loads of 16 data columns and the replica."""
        vdd, half = self.vdd, self.vdd / 2
        rows = " ".join(f"rwl{row}" for row in range(ROWS))
        writes = " ".join(f"wwl{row}" for row in range(ROWS))
        edges = [11e-9 + 10e-9 * code for code in range(model.CODES)]
        codes = []
        for bit in range(3):
            # each code is set in the low phase before its edge, while the code latches are open
            points = ["0 0"]
            for code, edge in enumerate(edges):
                level = vdd if code >> bit & 1 else 0
                points += [f"{edge - 3.05e-9} {points[-1].split()[1]}", f"{edge - 3e-9} {level}"]
            codes.append(f"vc{bit} code_d{bit} 0 pwl({' '.join(points)})")
        body = [
            f"vsup vdd 0 {vdd}",
            *codes,
            f"vclk clk_src 0 pulse(0 {vdd} 1n 0.1n 0.1n 4.9n 10n)",
            "rclk clk_src clk 50",
            f"vawake awake 0 {vdd}",
            f"vre re 0 {vdd}",
            "vlow low 0 0",
            f"vref_in vref 0 {loads['vref']}",
            "* the interface's clock tree: 20 flops, 3 code latches and the controller's clock buffer",
            "xclk clk 0 0 vdd vdd clk_int sky130_fd_sc_hd__clkbuf_4",
            "xcclk clk_int 0 0 vdd vdd c_clk sky130_fd_sc_hd__buf_1",
        ]
        body += [f"xff{index} clk_int low 0 0 vdd vdd ff_q{index} sky130_fd_sc_hd__dfxtp_1" for index in range(20)]
        body += [f"xcode{bit} code_d{bit} clk_int 0 0 vdd vdd code{bit} sky130_fd_sc_hd__dlxtn_1" for bit in range(3)]
        body += [
            "xtim clk awake re low preb wlen_r wlen_w dly_in vdd 0 canter_timing",
            "xdl dly_in code0 code1 code2 sae vdd 0 canter_delay_line",
            f"xdec low low low low wlen_r wlen_w {rows} {writes} vdd 0 canter_row_decoder",
            f"xrep {rows} preb sae vref rep_q vdd 0 canter_replica_column",
            "* the data columns: latch with its Q buffer, precharge and read stack on the selected row",
        ]
        for index in range(MACRO_COLUMNS):
            body += [f"xsa{index} sae vdd vref q{index} vdd 0 canter_sense_latch",
                     f"xbq{index} q{index} 0 0 vdd vdd qo{index} sky130_fd_sc_hd__buf_2",
                     f"xpre{index} preb vdd vdd canter_precharge",
                     f"xst{index} rwl0 vdd vdd vdd 0 canter_cell_replica"]
        body += [f"csae sae 0 {MACRO_COLUMNS * loads['sae'] + loads['sae_tree']}",
                 f"cpreb preb 0 {MACRO_COLUMNS * loads['preb'] + loads['preb_tree']}",
                 f"crwl0 rwl0 0 {MACRO_COLUMNS * loads['rwl']}",
                 ".save v(clk) v(wlen_r) v(rwl0) v(dly_in) v(sae) v(preb)",
                 ".control", "set num_threads=1", f"tran 50p {edges[-1] + 4e-9}"]
        # One edge a code after a first edge at code 0: the first edge after the operating point
        # fires SAE about 30 ps late. The clock runs at 10 ns, which leaves every node settled.
        for index, edge in enumerate(edges):
            count = index + 2
            body += [f"meas tran m_clk when v(clk)={half} rise={count}",
                     f"meas tran m_dly when v(dly_in)={half} rise={count}",
                     f"meas tran m_sae when v(sae)={half} rise={count}",
                     f"let delay_{index} = m_sae - m_dly",
                     f"let clock_to_delay_{index} = m_dly - m_clk",
                     f"print delay_{index} clock_to_delay_{index}"]
            if index == 0:
                body += [f"meas tran m_wlen when v(wlen_r)={half} rise={count}",
                         f"meas tran m_rwl when v(rwl0)={half} rise={count}",
                         f"meas tran m_sae20 when v(sae)={0.2 * vdd} rise={count}",
                         f"meas tran m_sae80 when v(sae)={0.8 * vdd} rise={count}",
                         f"meas tran m_rwl20 when v(rwl0)={0.2 * vdd} rise={count}",
                         f"meas tran m_rwl80 when v(rwl0)={0.8 * vdd} rise={count}",
                         f"meas tran m_preb when v(preb)={half} rise={count}",
                         f"meas tran m_preb20 when v(preb)={0.2 * vdd} rise={count}",
                         f"meas tran m_preb80 when v(preb)={0.8 * vdd} rise={count}",
                         "let clock_to_wlen = m_wlen - m_clk", "let wordline = m_rwl - m_wlen",
                         "let sae_rise = m_sae80 - m_sae20", "let wordline_rise = m_rwl80 - m_rwl20",
                         "let clock_to_preb = m_preb - m_clk", "let preb_rise = m_preb80 - m_preb20",
                         "print clock_to_wlen wordline sae_rise wordline_rise clock_to_preb preb_rise"]
        body += [".endc"]
        output = self.run("periphery", "\n".join(body))
        names = (["clock_to_wlen", "wordline", "sae_rise", "wordline_rise", "clock_to_preb", "preb_rise"]
                 + [f"delay_{code}" for code in range(model.CODES)]
                 + [f"clock_to_delay_{code}" for code in range(model.CODES)])
        printed = spice.values(output, names)
        starts = [printed[f"clock_to_delay_{code}"] for code in range(model.CODES)]
        # The start of the delay line hardly depends on the code (CODE0 loads its first stage by a
        # few ps), so the model takes the mean.
        if max(starts) - min(starts) > 0.02 * np.mean(starts):
            raise Failure(f"periphery: clock to DLY_IN moves with the code ({min(starts):.3g} to {max(starts):.3g} s)")
        for name in names:
            if not 0 < printed[name] < 3e-9:
                raise Failure(f"periphery: {name} = {printed[name]:.3g} s")
        result = {name: printed[name] for name in ("clock_to_wlen", "wordline", "sae_rise", "wordline_rise",
                                                    "clock_to_preb", "preb_rise")}
        result.update({"clock_to_delay": float(np.mean(starts)),
                       "delay": [printed[f"delay_{code}"] for code in range(model.CODES)]})
        return result

    def sae_source(self, name, node, at, rise):
        """SAE as a ramp of the macro's 20 to 80 % rise time, half way at the given time."""
        full = rise / 0.6
        return f"{name} {node} 0 pwl(0 0 {at - full / 2} 0 {at + full / 2} {self.vdd})"

    def bisection(self, sources, levels, span, probes, at, stop, steps=10):
        """ngspice lines that find, for each latch, the offset of its RBL source at which Q flips.

        A source is a DC source with its level, or a ramp given as (VREF, slope, time at VREF). Only a
        Q within a tenth of the supply of ground counts as a read of 0: near its flip a late-falling
        RBL can leave the latch stalled with one output part way down and Q anywhere. Both ends of
        the span are simulated first; the bench checks that every latch reads 0 at one and not at
        the other."""
        count = len(sources)
        if count < 2:
            # ngspice takes a vector of one as a scalar, which cannot be indexed
            raise Failure("a bisection needs two or more latches")

        def apply(vector):
            lines = []
            for index, (source, level) in enumerate(zip(sources, levels)):
                if isinstance(level, tuple):
                    lines += self.shift(source, *level, f"{vector}[{index}]")
                else:
                    lines += [f"let level = {level} + {vector}[{index}]", f"alter {source} dc = $&level"]
            return lines

        def decide():
            lines = [f"tran 10p {stop}"]
            for index, probe in enumerate(probes):
                lines += [f"meas tran m_q find v({probe}) at={at}", f"let up[{index}] = m_q gt {0.1 * self.vdd}"]
            return lines + ["setplot const"]

        # The search's vectors live in the constants plot, which every transient's plot can see;
        # a vector first made after a transient would stay in that transient's plot.
        lines = ["setplot const", f"let low = vector({count})*0 - {span}", f"let high = vector({count})*0 + {span}",
                 f"let up = vector({count})*0", "let middle = low", "let flip = low", "let level = 0",
                 "let shift = 0", "let top = 0", "let bottom = 0",
                 "let ends_low = 0", "let ends_high = 0"]
        lines += apply("low") + decide() + [f"let ends_low = mean(up)*{count}"]
        lines += apply("high") + decide() + [f"let ends_high = mean(up)*{count}", "print ends_low ends_high"]
        lines += [f"repeat {steps}", "let middle = (low + high)/2"] + apply("middle") + decide()
        lines += ["let high = up*middle + (1 - up)*high", "let low = up*low + (1 - up)*middle", "end",
                  "let flip = (low + high)/2"]
        return lines

    def flips(self, output, names, count):
        printed = spice.values(output, ["ends_low", "ends_high"] + names)
        if printed["ends_low"] != 0 or printed["ends_high"] != count:
            raise Failure(f"a latch does not flip within the searched span ({printed['ends_low']:.0f} read high at "
                          f"the low end, {printed['ends_high']:.0f} of {count} at the high end)")
        return [printed[name] for name in names]

    def stack_deck(self, vref):
        """Read-current spread over many mismatch samples of the read stack (the data cell's and the
        replica's devices), each at the middle of the swing with RWL at VDD."""
        vdd = self.vdd
        body = [f"vsup vdd 0 {vdd}", f"vmid mid 0 {(vdd + vref) / 2}"]
        for index in range(STACKS):
            body += [f"vm{index} mid st{index} 0", f"xst{index} vdd st{index} vdd vdd 0 canter_cell_replica"]
        body += [".control", "set num_threads=1", "op"]
        body += [f"let stack_{index} = i(vm{index})" for index in range(STACKS)]
        names = [f"stack_{index}" for index in range(STACKS)]
        body += ["print " + " ".join(names[index:index + 40]) for index in range(0, STACKS, 40)]
        body += [".endc"]
        output = self.run("stacks", "\n".join(body), mismatch=True, stream=1)
        stacks = list(spice.values(output, names).values())
        if min(stacks) <= 0:
            raise Failure("stacks: a read stack sinks no current")
        if np.std(stacks) == 0:
            raise Failure("stacks: the samples do not differ, so mismatch was off")
        return {"current_sigma": float(np.std(stacks, ddof=1) / np.mean(stacks)), "current_samples": STACKS,
                "current_mean": float(np.mean(stacks))}

    def offset_deck(self, vref, rise, latch, stream):
        """Offsets of GROUP mismatch samples of one latch, with stiff inputs so that the offset is the
        latch's own."""
        vdd, at = self.vdd, 0.5e-9
        body = [f"vsup vdd 0 {vdd}", f"vref_in vref 0 {vref}", self.sae_source("vsae", "sae", at, rise)]
        for index in range(GROUP):
            body += [f"vr{index} rl{index} 0 dc {vref}", f"xsa{index} sae rl{index} vref q{index} vdd 0 {latch}"]
        body += [".ic " + " ".join(f"v(q{index})=0" for index in range(GROUP))]
        body += [".control", "set num_threads=1"]
        body += self.bisection([f"vr{index}" for index in range(GROUP)], [vref] * GROUP, 0.3,
                               [f"q{index}" for index in range(GROUP)], 1.9e-9, "2n")
        names = [f"offset_{index}" for index in range(GROUP)]
        body += [f"let {name} = flip[{index}]" for index, name in enumerate(names)]
        body += ["print " + " ".join(names), ".endc"]
        output = self.run(f"offsets{stream}", "\n".join(body), mismatch=True, stream=stream)
        return self.flips(output, names, GROUP)

    def mismatch_deck(self, vref, rise):
        """Offset spread of the drawn data latch and of the replica's latch over LATCHES mismatch samples
        each, GROUP to a deck."""
        if LATCHES % GROUP:
            raise Failure(f"{LATCHES} latch samples do not fill decks of {GROUP}")
        offsets, stream = {LATCH: [], REPLICA_LATCH: []}, 2
        for latch in offsets:
            for _ in range(LATCHES // GROUP):
                offsets[latch].append(self.offset_deck(vref, rise, latch, stream))
                stream += 1
        groups = [tuple(group) for groups in offsets.values() for group in groups]
        if len(set(groups)) != len(groups):
            raise Failure("mismatch: two decks drew the same samples")
        data = [value for group in offsets[LATCH] for value in group]
        replica = [value for group in offsets[REPLICA_LATCH] for value in group]
        if np.std(data) == 0 or np.std(replica) == 0:
            raise Failure("mismatch: the samples do not differ, so mismatch was off")
        return {"offset_sigma": float(np.std(data, ddof=1)), "offset_mean": float(np.mean(data)),
                "replica_offset_sigma": float(np.std(replica, ddof=1)), "replica_offset_mean": float(np.mean(replica)),
                "offset_samples": len(data), "replica_offset_samples": len(replica)}

    def ramp(self, source, node):
        """A PWL source for an RBL that falls at a read's slope; shift() places it before each run."""
        return f"{source} {node} 0 pwl(0 {self.vdd} 1e-9 {self.vdd} 2e-9 {self.vdd})"

    def shift(self, source, vref, slope, at, offset):
        """Control lines that set a ramp to pass VREF + offset (a vector expression) at the given time,
        held between VDD and a third of VDD."""
        vdd, floor = self.vdd, self.vdd / 3
        return [f"let shift = {offset}",
                f"let top = {at} + ({vref} + shift - {vdd})/{slope}",
                f"let bottom = {at} + ({vref} + shift - {floor})/{slope}",
                f"alter @{source}[pwl] = [ 0 {vdd} $&top {vdd} $&bottom {floor} {at + 5e-9} {floor} ]"]

    def latch_deck(self, vref, rise, slopes, cap, pin):
        """The nominal latch: its aperture after SAE, found as the RBL level at SAE at which Q flips with
        the RBL falling at the data and replica slopes against a still one; decision times at several
        margins; the Q driver; its kick on a floating RBL; and the start of regeneration."""
        vdd, half, at, stop = self.vdd, self.vdd / 2, 1e-9, "5.5n"
        body = [f"vsup vdd 0 {vdd}", f"vref_in vref 0 {vref}", self.sae_source("vsae", "sae", at, rise)]

        # Thresholds and apertures: each latch on a still RBL and on one falling at its column's
        # slope, the data latch driving a Q buffer into the pin load, the replica's latch the
        # controller's input buffer as in the replica column.
        data, replica = (vref, slopes["data"], at), (vref, slopes["replica"], at)
        body += [f"vhold0 rap0 0 dc {vref}", self.ramp("vhold1", "rap1"), self.ramp("vhold2", "rap2"),
                 f"vhold3 rap3 0 dc {vref}"]
        for index in range(2):
            body += [f"xap{index} sae rap{index} vref qap{index} vdd 0 {LATCH}",
                     f"xbap{index} qap{index} 0 0 vdd vdd qoap{index} sky130_fd_sc_hd__buf_2", f"cap{index} qoap{index} 0 {pin}"]
        for index in range(2, 4):
            body += [f"xap{index} sae rap{index} vref qap{index} vdd 0 {REPLICA_LATCH}",
                     f"xbap{index} qap{index} 0 0 vdd vdd qoap{index} sky130_fd_sc_hd__buf_1"]

        # decisions: reads of 0 on a falling RBL, reads of 1 on a still one
        for index, (margin, high) in enumerate(zip(ZERO_MARGINS, ONE_MARGINS)):
            body += [self.ramp(f"vzero{index}", f"rz{index}"),
                     f"xz{index} sae rz{index} vref qz{index} vdd 0 {LATCH}",
                     f"xbz{index} qz{index} 0 0 vdd vdd qoz{index} sky130_fd_sc_hd__buf_2", f"cz{index} qoz{index} 0 {pin}",
                     f"vone{index} ro{index} 0 {vref + high}",
                     f"xo{index} sae ro{index} vref qo{index} vdd 0 {LATCH}",
                     f"xbo{index} qo{index} 0 0 vdd vdd qoo{index} sky130_fd_sc_hd__buf_2", f"co{index} qoo{index} 0 {pin}"]

        # kick on a floating RBL of the data column's capacitance
        body += ["rkick vdd rkick 1meg", f"ckick rkick 0 {cap}", f"xkick sae rkick vref qkick vdd 0 {LATCH}"]
        count = len(ZERO_MARGINS)
        body += [".ic " + " ".join([f"v(qap{index})=0" for index in range(4)] + [f"v(qz{index})={vdd}" for index in range(count)]
                                   + [f"v(qo{index})=0" for index in range(count)] + ["v(qkick)=0"])]
        body += [".control", "set num_threads=1"]
        # a span past VDD - VREF, since the slow corners compare long after SAE
        body += self.bisection(["vhold0", "vhold1", "vhold2", "vhold3"], [vref, data, replica, vref], 1.2,
                               ["qap0", "qap1", "qap2", "qap3"], 5.4e-9, stop, steps=11)
        body += ["let flip_still = flip[0]", "let flip_data = flip[1]", "let flip_replica = flip[2]",
                 "let flip_replica_still = flip[3]",
                 f"let aperture_data = (flip_data - flip_still)/{slopes['data']}",
                 f"let aperture_replica = (flip_replica - flip_replica_still)/{slopes['replica']}",
                 "print flip_still flip_replica_still aperture_data aperture_replica"]
        # Margin m at the comparison, against the drawn latch's own threshold VREF + flip_still: a read
        # of 0 passes VREF + flip_still - m one aperture after SAE, a read of 1 sits at VREF + flip_still + m.
        for index, (margin, high) in enumerate(zip(ZERO_MARGINS, ONE_MARGINS)):
            body += self.shift(f"vzero{index}", *data, f"{slopes['data']}*aperture_data + flip_still - {margin}")
            body += [f"let level = {vref + high} + flip_still", f"alter vone{index} dc = $&level"]
        # the still latch just off balance, for the start of regeneration
        body += [f"let level = {vref} + flip_still + 0.002", "alter vhold0 dc = $&level", f"tran 5p {stop}"]
        for index in range(count):
            body += [f"meas tran m_z trig v(sae) val={half} rise=1 targ v(qz{index}) val={half} fall=1",
                     f"meas tran m_zq trig v(qz{index}) val={half} fall=1 targ v(qoz{index}) val={half} fall=1",
                     f"meas tran m_o trig v(sae) val={half} rise=1 targ v(qo{index}) val={half} rise=1",
                     f"meas tran m_oq trig v(qo{index}) val={half} rise=1 targ v(qoo{index}) val={half} rise=1",
                     f"let zero_time_{index} = m_z", f"let one_time_{index} = m_o",
                     f"let q_fall_{index} = m_zq", f"let q_rise_{index} = m_oq",
                     f"print zero_time_{index} one_time_{index} q_fall_{index} q_rise_{index}"]
        body += [f"meas tran m_before find v(rkick) at={at - 0.2e-9}",
                 f"meas tran m_low min v(rkick) from={at - 0.2e-9} to={at + 0.8e-9}",
                 "let kick = m_before - m_low",
                 f"meas tran m_sae when v(sae)={half} rise=1",
                 "let common = (v(xap0.outa) + v(xap0.outb))/2",
                 f"meas tran m_onset when common={0.9 * vdd} fall=1",
                 "meas tran m_dia find v(xap0.dia) at=$&m_onset", "meas tran m_dib find v(xap0.dib) at=$&m_onset",
                 "let onset = m_onset - m_sae", "let drain = (m_dia + m_dib)/2",
                 "print kick onset drain", ".endc"]
        output = self.run("latch", "\n".join(body))
        names = (["flip_still", "flip_replica_still", "aperture_data", "aperture_replica", "kick", "onset", "drain"]
                 + [f"{kind}_{index}" for index in range(count) for kind in ("zero_time", "one_time", "q_fall", "q_rise")])
        self.flips(output, [], 4)
        printed = spice.values(output, names)
        for name in names:
            if name.startswith(("zero_time", "one_time", "q_", "onset")) and not 0 < printed[name] < 4.4e-9:
                raise Failure(f"latch: {name} = {printed[name]:.3g} s")
        if not 0 < printed["kick"] < vdd / 2:
            raise Failure(f"latch: kick of {printed['kick']:.3g} V")
        return {
            "aperture_data": printed["aperture_data"], "aperture_replica": printed["aperture_replica"],
            "still_offset": printed["flip_still"], "replica_offset": printed["flip_replica_still"], "kick": printed["kick"], "kick_charge": printed["kick"] * cap,
            "read0": {"margin": list(ZERO_MARGINS), "time": [printed[f"zero_time_{index}"] for index in range(count)]},
            "read1": {"margin": list(ONE_MARGINS), "time": [printed[f"one_time_{index}"] for index in range(count)]},
            "q_fall": float(np.mean([printed[f"q_fall_{index}"] for index in range(count)])),
            "q_rise": float(np.mean([printed[f"q_rise_{index}"] for index in range(count)])),
            "onset": printed["onset"], "drain": printed["drain"],
        }

    def noise_deck(self, vref, drain, onset):
        """Input-referred noise of the latch and the noise of VREF.

        ngspice has no periodic noise analysis, so the latch's noise is an estimate: .noise with the
        input pair at its operating point at the start of regeneration (SAE high, both drains held at
        the level they had then), weighted by an integration over the time from SAE to that start."""
        vdd = self.vdd
        body = [f"vsup vdd 0 {vdd}", f"vsae sae 0 {vdd}", f"vref_in vref 0 {vref}", f"vrbl rbl 0 dc {vref} ac 1",
                f"xsa sae rbl vref q vdd 0 {LATCH}",
                f"vha xsa.dia 0 {drain}", f"vhb xsa.dib 0 {drain}",
                "* noiseless readers of the pair's drain currents",
                "hna na 0 vha 1k", "hnb nb 0 vhb 1k",
                f"vsupr vddr 0 dc {vdd} ac 1", f"vawake awake 0 {vdd}",
                "xref awake vref_div vddr 0 canter_reference",
                ".control", "set num_threads=1", "op",
                "let divider_current = -i(vsupr)", "let divider_vref = v(vref_div)",
                "print divider_current divider_vref",
                "noise v(na,nb) vrbl dec 20 1k 100g", "setplot noise1",
                "wrdata latch_noise.txt inoise_spectrum",
                "noise v(vref_div) vsupr dec 20 1k 100g", "setplot noise3",
                "wrdata reference_noise.txt onoise_spectrum", ".endc"]
        output = self.run("noise", "\n".join(body), sparse=True)
        printed = spice.values(output, ["divider_current", "divider_vref"])
        frequency, latch_density = spice.table(self.folder / "latch_noise.txt", 1)
        frequency_ref, reference_density = spice.table(self.folder / "reference_noise.txt", 1)
        latch_sigma = window_noise(frequency, latch_density, onset)
        reference_sigma = window_noise(frequency_ref, reference_density, onset)

        # The divider's resistors must make thermal noise: well below its corner VREF carries
        # 4 k T R_th, with R_th the two halves in parallel.
        current, level = printed["divider_current"], printed["divider_vref"]
        if current <= 0:
            raise Failure("noise: the divider draws no current")
        upper, lower = (vdd - level) / current, level / current
        thevenin = upper * lower / (upper + lower)
        ratio = reference_density[1] ** 2 / (4 * BOLTZMANN * (273.15 + self.temp) * thevenin)
        if ratio < 0.5:
            raise Failure(f"noise: VREF carries {ratio:.2f} of the divider's thermal noise, so its resistors are noiseless")
        return {"noise_sigma": latch_sigma, "reference_noise": reference_sigma, "reference_noise_ratio": ratio}

    def read_deck(self, code, loads, pin):
        """The transistor read: clock pin, interface cells, timing, delay line, reference and decoder as in
        the macro, the three drawn columns and the replica, and the other 13 columns' loads. The middle
        column reads row 1 at the first edge (5 ns), whose SAE comes late after the operating point,
        then 0 (row 0) at 25 ns and 1 (row 1, among rows holding 0) at 45 ns."""
        vdd, half = self.vdd, self.vdd / 2
        rows = " ".join(f"rwl{row}" for row in range(ROWS))
        writes = " ".join(f"wwl{row}" for row in range(ROWS))
        body = [
            f"vsup vdd 0 {vdd}",
            f"vclk clk_src 0 pulse(0 {vdd} 5n 0.1n 0.1n 9.9n 20n)", "rclk clk_src clk 50",
            f"vawake awake_src 0 {vdd}", "rawake awake_src awake_in 1000",
            f"vre re_src 0 {vdd}", "rre re_src re_in 1000",
            f"va0 a0_src 0 pwl(0 {vdd} 15n {vdd} 15.1n 0 35n 0 35.1n {vdd})", "ra0 a0_src a0_d 1000",
        ]
        for bit in range(3):
            body += [f"vc{bit} c{bit}_src 0 {vdd if code >> bit & 1 else 0}", f"rc{bit} c{bit}_src code_d{bit} 1000"]
        body += [
            "vlow low 0 0",
            "* the interface: AWAKE gate, RE buffer, clock tree with its 23 pins, flops and code latches",
            "xawake awake_in vdd 0 0 vdd vdd awake sky130_fd_sc_hd__and2_1",
            "xbuf_re re_in 0 0 vdd vdd re sky130_fd_sc_hd__buf_1",
            "xclk clk 0 0 vdd vdd clk_int sky130_fd_sc_hd__clkbuf_4",
            "xcclk clk_int 0 0 vdd vdd c_clk sky130_fd_sc_hd__buf_1",
            "xffa0 clk_int a0_d 0 0 vdd vdd a0 sky130_fd_sc_hd__dfxtp_1",
        ]
        body += [f"xffa{bit} clk_int low 0 0 vdd vdd a{bit} sky130_fd_sc_hd__dfxtp_1" for bit in (1, 2, 3)]
        body += [f"xffd{bit} clk_int low 0 0 vdd vdd d{bit} sky130_fd_sc_hd__dfxtp_1" for bit in range(16)]
        body += [f"xlatch{bit} code_d{bit} clk_int 0 0 vdd vdd code{bit} sky130_fd_sc_hd__dlxtn_1" for bit in range(3)]
        body += [
            "xtim clk awake re low preb wlen_r wlen_w dly_in vdd 0 canter_timing",
            "xdl dly_in code0 code1 code2 sae vdd 0 canter_delay_line",
            "xref awake vref vdd 0 canter_reference",
            f"xdec a0 a1 a2 a3 wlen_r wlen_w {rows} {writes} vdd 0 canter_row_decoder",
            f"xdut {writes} {rows} d0 d1 d2 wlen_w preb sae vref q0 q1 q2 vdd 0 {THREE}",
            f"xrep {rows} preb sae vref rep_q vdd 0 canter_replica_column",
        ]
        for column in range(3):
            body += [f"xbq{column} q{column} 0 0 vdd vdd q_out{column} sky130_fd_sc_hd__buf_2", f"cq{column} q_out{column} 0 {pin}"]
        others = MACRO_COLUMNS - 3
        body += [f"* the other {others} columns: latch, Q buffer, precharge, RBL wire and stacks holding 1 on rows 0 and 1"]
        for index in range(others):
            body += [f"xpre_x{index} preb rbl_x{index} vdd canter_precharge", f"crbl_x{index} rbl_x{index} 0 {loads['rbl']}",
                     f"xsa_x{index} sae rbl_x{index} vref q_x{index} vdd 0 canter_sense_latch",
                     f"xbq_x{index} q_x{index} 0 0 vdd vdd q_out_x{index} sky130_fd_sc_hd__buf_2",
                     f"xrwl_x{index}_0 rwl0 rbl_x{index} 0 vdd 0 canter_cell_replica",
                     f"xrwl_x{index}_1 rwl1 rbl_x{index} 0 vdd 0 canter_cell_replica"]
        body += [f"csae sae 0 {others * loads['sae'] + loads['sae_tree']}",
                 f"cpreb preb 0 {others * loads['preb'] + loads['preb_tree']}",
                 f"crwl_x0 rwl0 0 {others * loads['rwl']}", f"crwl_x1 rwl1 0 {others * loads['rwl']}"]

        # Middle column: row 0 holds 0, row 1 holds 1, the rest 0. Its neighbours hold 1 in row 0 and
        # 0 in row 1, so they discharge beside it in its read of 1.
        states = []
        for column in range(3):
            for row in range(ROWS):
                holds = (row == 1) if column == MIDDLE else (row == 0)
                states += [f"v({self.node(column, f'xcell{row}', 'q')})={vdd if holds else 0}",
                           f"v({self.node(column, f'xcell{row}', 'qb')})={0 if holds else vdd}"]
        states += [f"v(q{column})={vdd}" for column in range(3)] + [f"v(xrep.rep_latch)={vdd}"]
        body += [".ic " + " ".join(states[index:index + 6]) for index in range(0, len(states), 6)]
        body += [f".save v(clk) v(q_out{MIDDLE}) v(sae) v(vref) v({self.node(MIDDLE, 'rbl')})",
                 ".control", "set num_threads=1", "tran 50p 65n",
                 f"meas tran m_clk0 when v(clk)={half} rise=2",
                 f"meas tran m_clk1 when v(clk)={half} rise=3",
                 f"meas tran m_q0 when v(q_out{MIDDLE})={half} fall=1",
                 f"meas tran m_q1 when v(q_out{MIDDLE})={half} rise=1",
                 f"meas tran m_first find v(q_out{MIDDLE}) at=24.5n",
                 f"meas tran m_end0 find v(q_out{MIDDLE}) at=44.5n",
                 f"meas tran m_end1 find v(q_out{MIDDLE}) at=64.5n",
                 f"meas tran m_sae0 when v(sae)={half} rise=2",
                 f"meas tran m_sae1 when v(sae)={half} rise=3",
                 "let access0 = m_q0 - m_clk0", "let access1 = m_q1 - m_clk1",
                 f"let wrong = (m_first lt {half}) + (m_end0 gt {half}) + (m_end1 lt {half})",
                 "let sae0 = m_sae0 - m_clk0", "let sae1 = m_sae1 - m_clk1",
                 "print access0 access1 wrong sae0 sae1", ".endc"]
        output = self.run("read", "\n".join(body))
        printed = spice.values(output, ["access0", "access1", "wrong", "sae0", "sae1"])
        if printed["wrong"] != 0:
            raise Failure(f"read: the drawn column read wrong at code {code}, so there is no access time")
        for name in ("access0", "access1"):
            # Q must flip within its own cycle
            if not 0 < printed[name] < 10e-9:
                raise Failure(f"read: {name} = {printed[name]:.3g} s")
        return printed


def replica_latch(netlist, schematic, where):
    """The replica column's own latch as a subcircuit SAE RBL VREF Q VDD VSS, from the netlist if it
    holds the replica column, else from the schematic; returns the subcircuit and what it was.

    A hierarchical replica column names its latch cell, which the subcircuit instantiates. An extracted
    one is flat, so its latch is cut out by the nets of its devices (prefix*dia and the like), as the
    data latch is cut from the three columns: of the nets they reach, SAE, VREF, VDD and VSS are the
    column's ports, the RBL is the net named rbl, and the one left is the latch's output."""
    found = re.search(rf"^\s*\.subckt\s+{REPLICA}\b", netlist, re.M | re.I)
    text, origin = (netlist, where) if found else (schematic, f"spice/{REPLICA}.sp")
    lines = spice.subcircuit(text, REPLICA)
    latches = [line.split() for line in lines
               if line[0] in "xX" and [word for word in line.split() if "=" not in word][-1].lower() == "canter_sense_latch"]
    if len(latches) > 1:
        raise Failure(f"{origin}: {REPLICA} holds {len(latches)} latches")
    if latches:
        if len([word for word in latches[0] if "=" not in word]) != 8:
            raise Failure(f"{origin}: the replica's latch instance '{' '.join(latches[0])}' does not have six nets")
        body = [f".subckt {REPLICA_LATCH} SAE RBL VREF Q VDD VSS", "xlatch SAE RBL VREF Q VDD VSS canter_sense_latch",
                f".ends {REPLICA_LATCH}"]
        return "\n".join(body), f"the schematic latch canter_sense_latch of {REPLICA} in {origin}"

    prefixes = {match.group(1) for line in lines for match in re.finditer(r"(?:^|\s)(\S*xsa_)dia(?=\s|$)", line)}
    if len(prefixes) != 1:
        raise Failure(f"{origin}: {REPLICA} holds no latch instance, and {len(prefixes)} drawn latches (nets *xsa_dia)")
    prefix = prefixes.pop()
    reached = set()
    for line in lines:
        fields = line.split()
        if fields[0][0] in "xX" and len(fields) > 5 and any(net.startswith(prefix) for net in fields[1:5]):
            reached |= {net for net in fields[1:5] if not net.startswith(prefix)}
    named = {net.lower(): net for net in reached}
    missing = [net for net in ("sae", "vref", "vdd", "vss") if net not in named]
    bitlines = [net for net in reached if re.fullmatch(r"(?:\S*_)?rbl", net, re.I)]
    rest = reached - {named.get(net) for net in ("sae", "vref", "vdd", "vss")} - set(bitlines)
    if missing or len(bitlines) != 1 or len(rest) != 1:
        raise Failure(f"{origin}: the drawn replica latch {prefix}* reaches {sorted(reached)}, not SAE, VREF, VDD, VSS, "
                      f"one RBL and one output")
    output = rest.pop()
    ports = {named["sae"]: "SAE", bitlines[0]: "RBL", named["vref"]: "VREF", output: "Q",
             named["vdd"]: "VDD", named["vss"]: "VSS"}
    try:
        cut = spice.excerpt(lines, prefix, ports, REPLICA_LATCH, owned=(output,))
    except ValueError as error:
        raise Failure(f"{origin}: {error}") from None
    return cut, f"the drawn latch {prefix}* of the extracted {REPLICA} in {origin}, output {output}"


def window_noise(frequency, density, window):
    """rms of a noise density (V/sqrt(Hz)) seen through an integration of the given length:
    sigma^2 = integral of S(f) * sinc^2(pi f T) df."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if np.any(density < 0) or np.any(np.diff(frequency) <= 0) or window <= 0:
        raise ValueError("noise density, frequency or window out of range")
    weight = np.sinc(frequency * window) ** 2
    power = density ** 2 * weight
    return float(math.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(frequency))))


def main():
    bench = Bench(os.environ)
    loads = {
        "sae": bench.wire("SAE"), "preb": bench.wire("PREB"), "rwl": bench.wire("RWL0"),
        "rbl": sum(spice.capacitances(bench.column, f"xcol{MIDDLE}_rbl").values()),
        "sae_tree": bench.tree("sae"), "preb_tree": bench.tree("preb"),
    }
    pin = bench.pin_load()

    column = bench.column_deck()
    loads["vref"] = column["vref"]
    timing = bench.periphery_deck(loads)
    vref = column["vref"]
    coupling = bench.coupling_deck(vref, timing)

    def slope(current, caps):
        return float(np.interp(vref, column["volts"], current) / np.interp(vref, column["cap_volts"], caps))

    slopes = {"data": slope(column["data_read"], column["data_cap"]),
              "replica": slope(column["replica_read"], column["replica_cap"])}
    if min(slopes.values()) <= 0:
        raise Failure(f"column: an RBL does not fall at VREF ({slopes})")
    stacks = bench.stack_deck(vref)
    spread = bench.mismatch_deck(vref, timing["sae_rise"])
    cap_vdd = float(np.interp(bench.vdd, column["cap_volts"], column["data_cap"]))
    latch = bench.latch_deck(vref, timing["sae_rise"], slopes, cap_vdd, pin)
    noise = bench.noise_deck(vref, latch["drain"], latch["onset"])

    record = {
        "corner": bench.corner, "vdd": bench.vdd, "vref": vref,
        "timing": {key: timing[key] for key in ("clock_to_wlen", "wordline", "wordline_rise", "clock_to_delay", "delay")},
        "bitline": {key: column[key] for key in ("volts", "data_read", "replica_read", "wordline_volts", "wordline_share",
                                                 "data_leak", "replica_leak", "cap_volts", "data_cap", "replica_cap",
                                                 "neighbour_cap")},
        "latch": {key: latch[key] for key in ("aperture_data", "aperture_replica", "kick_charge", "read0", "read1",
                                              "q_fall", "q_rise")}
        | {"threshold": latch["still_offset"], "replica_threshold": latch["replica_offset"]},
    }
    record["bitline"].update(data_boost=coupling["data_boost"], replica_boost=coupling["replica_boost"],
                             current_sigma=stacks["current_sigma"], current_samples=stacks["current_samples"],
                             data_unselected=DATA_UNSELECTED,
                             replica_unselected=REPLICA_UNSELECTED)
    record["latch"].update(offset_sigma=spread["offset_sigma"], offset_samples=spread["offset_samples"],
                           replica_offset_sigma=spread["replica_offset_sigma"],
                           replica_offset_samples=spread["replica_offset_samples"], noise_sigma=noise["noise_sigma"],
                           reference_noise=noise["reference_noise"])
    (bench.folder / "model_inputs.json").write_text(json.dumps(record, indent=1) + "\n")

    inputs = model.read_inputs(record)
    prediction = model.predict(inputs)
    code = prediction.code
    die = model.die(inputs, prediction.data, prediction.replica)
    read = bench.read_deck(code, loads, pin)
    transistor = max(read["access0"], read["access1"])
    predicted = prediction.access[code]
    if not math.isfinite(predicted):
        raise Failure(f"the model reads wrong at its own code {code}, so it gives no access time")
    below = max(code - 1, 0)

    figures = {
        "access_ns": transistor * 1e9,
        "model_access_ns": predicted * 1e9,
        "access_error_pct": 100 * abs(predicted - transistor) / transistor,
        "model_code": code,
        "model_first_pass": -1 if prediction.first_pass is None else prediction.first_pass,
        "model_cal_fail": int(prediction.cal_fail),
        "log10_p_error_cal": float(prediction.data.log10_error[code]),
        "log10_p_error_below": float(prediction.data.log10_error[below]),
        "access0_ns": read["access0"] * 1e9, "access1_ns": read["access1"] * 1e9,
        "t_sae_ns": read["sae1"] * 1e9, "model_t_sae_ns": prediction.sae[code] * 1e9,
        "read0_margin_mv": prediction.data.read0_margin[code] * 1e3,
        "read1_margin_mv": prediction.data.read1_margin[code] * 1e3,
        "clock_to_wlen_ps": timing["clock_to_wlen"] * 1e12, "wordline_ps": timing["wordline"] * 1e12,
        "wordline_rise_ps": timing["wordline_rise"] * 1e12,
        "data_boost_mv": coupling["data_boost"] * 1e3, "replica_boost_mv": coupling["replica_boost"] * 1e3,
        "clock_to_delay_ps": timing["clock_to_delay"] * 1e12,
        "vref_ratio": vref / bench.vdd,
        "c_rbl_ff": cap_vdd * 1e15, "c_rbl_wire_ff": loads["rbl"] * 1e15,
        "c_replica_ff": float(np.interp(bench.vdd, column["cap_volts"], column["replica_cap"])) * 1e15,
        "neighbour_share_pct": 100 * column["neighbour_cap"] / cap_vdd,
        "i_read_ua": float(np.interp(vref, column["volts"], column["data_read"])) * 1e6,
        "i_replica_ua": float(np.interp(vref, column["volts"], column["replica_read"])) * 1e6,
        "i_leak_cell_na": column["data_leak"] * 1e9,
        "current_sigma_pct": 100 * stacks["current_sigma"], "current_samples": stacks["current_samples"],
        "current_sigma_low_pct": 100 * die.bands["current"][0], "current_sigma_high_pct": 100 * die.bands["current"][1],
        "offset_sigma_mv": spread["offset_sigma"] * 1e3, "offset_mean_mv": spread["offset_mean"] * 1e3,
        "offset_samples": spread["offset_samples"],
        "offset_sigma_low_mv": die.bands["offset"][0] * 1e3, "offset_sigma_high_mv": die.bands["offset"][1] * 1e3,
        "replica_offset_sigma_mv": spread["replica_offset_sigma"] * 1e3, "replica_offset_samples": spread["replica_offset_samples"],
        "replica_offset_mean_mv": spread["replica_offset_mean"] * 1e3,
        "replica_offset_sigma_low_mv": die.bands["replica_offset"][0] * 1e3,
        "replica_offset_sigma_high_mv": die.bands["replica_offset"][1] * 1e3,
        "replica_threshold_mv": latch["replica_offset"] * 1e3,
        "die_fail_ppm": die.fail * 1e6, "die_fail_ppm_low": die.fail_low * 1e6, "die_fail_ppm_high": die.fail_high * 1e6,
        "die_cal_fail_ppm": die.cal_fail * 1e6, "die_fail_nominal_code_ppm": die.fail_at_code[code] * 1e6,
        "aperture_data_ps": latch["aperture_data"] * 1e12, "aperture_replica_ps": latch["aperture_replica"] * 1e12,
        "kick_mv": latch["kick"] * 1e3, "threshold_mv": latch["still_offset"] * 1e3,
        "decision0_sat_ps": inputs.latch.read0_fit[0] * 1e12, "decision0_tau_ps": inputs.latch.read0_fit[1] * 1e12,
        "decision0_corner_mv": inputs.latch.read0_fit[2] * 1e3,
        "decision1_sat_ps": inputs.latch.read1_fit[0] * 1e12, "decision1_tau_ps": inputs.latch.read1_fit[1] * 1e12,
        "decision1_corner_mv": inputs.latch.read1_fit[2] * 1e3,
        "q_fall_ps": latch["q_fall"] * 1e12, "q_rise_ps": latch["q_rise"] * 1e12,
        "latch_noise_uv": noise["noise_sigma"] * 1e6, "integration_ps": latch["onset"] * 1e12,
        "vref_noise_uv": noise["reference_noise"] * 1e6, "ref_noise_ratio": noise["reference_noise_ratio"],
    }
    figures.update({f"delay_{c}_ps": timing["delay"][c] * 1e12 for c in range(model.CODES)})
    figures.update({f"log10_p_error_{c}": float(prediction.data.log10_error[c]) for c in range(model.CODES)})
    figures.update({f"log10_p_replica_{c}": float(prediction.replica.log10_error[c]) for c in range(model.CODES)})
    figures.update({f"die_code_{c}_chance": float(die.code_chances[c]) for c in range(model.CODES)})
    figures.update({f"die_fail_at_{c}_ppm": float(die.fail_at_code[c]) * 1e6 for c in range(model.CODES)})

    print("note: the latch noise is an estimate from .noise at the input pair's operating point at the start "
          "of regeneration, since ngspice has no periodic noise analysis")
    print(f"note: replica latch: {bench.replica_source}")
    print(f"note: die_fail_ppm is the share of dies with a bit that reads wrong; its band holds the sigmas' "
          f"chi-square bands ({stacks['current_samples']} stacks, {spread['offset_samples']} data latches, "
          f"{spread['replica_offset_samples']} replica latches) at {100 * die.confidence:.0f} % together")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    (bench.folder / "model_result.json").write_text(json.dumps(
        {"corner": bench.corner, "figures": figures, "code": code,
         "log10_p_error": [float(value) for value in prediction.data.log10_error],
         "log10_p_replica": [float(value) for value in prediction.replica.log10_error],
         "die": {"fail_ppm": die.fail * 1e6, "fail_ppm_low": die.fail_low * 1e6, "fail_ppm_high": die.fail_high * 1e6,
                 "confidence": die.confidence, "cal_fail_ppm": die.cal_fail * 1e6,
                 "code_chances": [float(value) for value in die.code_chances],
                 "replica_latch": bench.replica_source}}, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (Failure, ValueError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
