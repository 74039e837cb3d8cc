# Canter

Canter is a 256-bit (16 words of 16 bits) synchronous SRAM hard macro for SKY130 built on 8T cells. It times its own reads: at every wake-up a SystemVerilog controller reads a replica column of hard-wired cells at each code of a 3-bit current-starved delay line, keeps the shortest code that reads the replica correctly and adds one code of guard. The delay line fires the sense enable (SAE) of 17 StrongARM sense latches, which compare each single-ended read bitline (RBL) with a gated res_high_po divider at 0.85 VDD. The macro runs from 1.6 to 1.95 V and -40 to 125 C with a 50 MHz clock, and sleeps while RST_N is low.

Everything here is transistor level on the sky130 kit under PDK_ROOT, with the controller co-simulated in Icarus through ngspice's d_cosim inside every whole-macro run. The read column (16 cells, precharge, write driver and latch) and the replica column are drawn by a klayout.db layout template and checked by KLayout, Magic and netgen. Every whole-macro bench simulates the read column's extraction in all 16 data columns and the replica column's extraction beside them. The rest of the macro is schematic.

```
 A[3:0] D[15:0] EN WE      CLK      RST_N
      |                     |         |
 +----v---------------------v--+   +--v-------------------+
 | interface (kit cells)       |<--| controller (SV,      |
 | mux user/cal, input flops,  |   | co-simulated)        |
 | code latches, Q drivers     |-->| sync, wake, cal FSM  |
 +--+--------+--------+--------+   +--+-------------------+
    |A,RE,WE |CODE    |D                 |AWAKE, READY, CAL_FAIL, CODE
 +--v-----+ +v-------------+ +---------+ |
 | timing |-| delay line   | |reference|<+ AWAKE gates the divider
 | PREB,  | | 3-bit code   | | VREF    |
 | WLEN   | +------+-------+ +----+----+
 +--+-----+        | SAE          | VREF
 +--v-----------+  +--------------+---------------------------+
 | row decoder  |  | 16 data columns          | replica column |
 | RWL[15:0]    |->| 16 x 8T, precharge,      | 16 hard-wired  |
 | WWL[15:0]    |  | write driver, latch      | cells, latch   |
 +--------------+  +-----------+--------------+-------+--------+
                               | Q[15:0]              | REP_Q -> controller
```

## Results

The figures below come from the `.ci/run` on a clean clone of commit d9da18e (2026-12-26 23:26 to 2026-12-27 00:27 UTC, with a copy of the shared lock beside the clone, exit 0), the first on the column at the cell's own pitch (design review, DR37 and DR40). Its `signoff run signoff/canter.toml` met all 38 spec items and caught two of its three planted faults; the third, the replica's read stack drawn twice as wide, is a listed miss in signoff/pending (DR41), so that configuration ended SIGNOFF OPEN, and signoff/canter_column.toml and signoff/canter_replica_column.toml ended SIGNOFF PASS. The read-of-1 rows held 48 mV in that run; they now hold 56 mV (4 sigma of the 11.7 mV latch offset and the 8.8 mV neighbour droop that the same run measured), and every figure of the run is above it. Whole-macro benches simulate the drawn data column's extraction in all 16 columns and the drawn replica column's extraction (marked "extracted"); signoff's own table labels these rows "met on the schematic", since the periphery is schematic. The kit's standard cells (in the interface, the timing block and the buffer of REP_Q) are simulated from the kit's SPICE netlists, which carry W and L only, without junction areas or layout parasitics. With the cells' extracted layouts the calibrated code comes out higher and the read access longer than the figures given here, which hold for those netlists only. Retention at ss, ff, sf and fs is `make retention-corners` on commit 0b2f41d, on earlier circuits, and has not been run again.

| row | limit | tt | ss | ff | sf | fs | view |
|---|---|---|---|---|---|---|---|
| checkerboard errors (bits) | 0 | 0 | 0 | 0 | 0 | 0 | extracted |
| inverse checkerboard errors (bits) | 0 | 0 | 0 | 0 | 0 | 0 | extracted |
| read access, worst bit, checkerboard (ns) | 8 (stretch 5) | 2.07 | 3.32 | 1.61 | 2.77 | 2.70 | extracted |
| read access, worst bit, inverse (ns) | 8 (stretch 5) | 2.07 | 3.32 | 1.61 | 2.77 | 2.70 | extracted |
| calibration (cycles) | 40 | 18 | 18 | 16 | 16 | 18 | extracted |
| calibrated code (checker) | 2 to 4 at tt (own row) | 3 | 3 | 2 | 2 | 3 | extracted |
| code_sweep first pass | 1 to 6 (own row) | 2 | 2 | 1 | 1 | 2 | extracted |
| Q held after reads (bits) | 0 (own row) | 0 | 0 | 0 | 0 | 0 | extracted |
| read current at 50 MHz (mA) | 1 (at tt) | 0.270 | 0.236 | 0.306 | 0.229 | 0.251 | extracted |
| retention after a sleep (bits) | 0 (own row, tt) | 0 | | | | | extracted |
| read of 1 margin at SAE, column bench (mV) | 56 (own row, ss ff fs; 48 in the CI run) | 169 | 168 | 157 | 149 | 160 | extracted |
| read of 0 margin at SAE, column bench (mV) | printed | -24 | 102 | 186 | 20 | 205 | extracted |
| column bench code | | 3 | 4 | 3 | 3 | 4 | extracted |
| column bench errors | 0 (own row) | 0 | 0 | 0 | 0 | 0 | extracted |
| replica to data RBL capacitance | 1.55 (own row) | 1.78 | 1.83 | 1.72 | 1.79 | 1.77 | both RBLs extracted |
| first against back-to-back SAE (ps) | 12 (own row) | 1.5 | 2.0 | 1.2 | 1.2 | 1.0 | schematic |
| dummy flop reset lead (ps) | above 0 (own row) | 58 | 100 | 47 | 83 | 72 | schematic |
| smallest delay step (ps) | above 0 (own row) | 83 | 79 | 85 | 32 | 102 | schematic |
| latch flip point, macro's SAE edge (mV) | -20 to 20 (own row, tt ss ff) | -0.4 | 1.2 | -0.4 |  |  | extracted column |
| latch flip point, 100 ps SAE edge (mV) | -20 to 20 (own row, tt ss ff) | -0.4 | 0.4 | -0.4 |  |  | extracted column |
| latch offset sigma, 30 samples (mV) | 12 (own row) | 11.70 | | | | | extracted column |
| hold margin, worst of 30 samples (mV) | 150 | | 568 (1.6 V, 125 C) | 502 (1.6 V, 125 C) | | | schematic |
| standby current, whole macro (uA) | 20 (stretch 8) | | | 3.48 (1.95 V, 125 C) | | | extracted |
| standby current, periphery alone (uA) | own row | | | 3.32 (1.95 V, 125 C) | | | schematic |
| model access against the transistor read (%) | 10 | 0.38 | | | | | model, extracted three columns |
| model's calibrated code | 2 to 4 at tt (own row) | 3 | | | | | model |
| model bit error probability at that code (log10) | -9 (own row) | -16.8 | | | | | model |
| dies with a bit that reads wrong (ppm) | 0.25 (own row, tt ss) | 9.0e-8 | 0.022 | | | | model |
| bit cell area (um2) | 15 (own row) | 8.48 | | | | | layout |
| column area a bit (um2) | 30 (own row) | 27.1 | | | | | layout |
| controller bench failures, reset unknowns, routing violations | 0 | 0, 0, 0 | | | | | RTL and routed netlist |
| controller worst slack, slow and fast Liberty, 5 % derate (ns) | 0 | 0.59 and 0.14 | | | | | routed netlist |

The reset lead over 30 mismatch samples was 50 ps at worst (tt and ss). The checker's CODE equals code_sweep's first pass plus one at every corner. Read current is a row at tt; the other corners are the checker's printed figure. The read of 0 at the column bench's trim code reads right at every corner, although at tt its RBL is still 24 mV above VREF at SAE's midpoint (the bench now takes that level by interpolation, design review DR38): the 4/0.15 input pair's tail conducts before SAE's midpoint, its outputs split 0.3 to 0.6 ns after it, and its kick pulls the RBL down by about 210 mV at tt as SAE rises (latch bench), so the RBL at SAE is no longer the whole read-of-0 margin. The replica column carries the same drawn latch, so calibration tunes on that same behaviour (design review, DR35).

The model bench (model/model_bench.py) measures the model's parameters in block decks at the corner, from the drawn data latch and the drawn replica's own latch, and then reads one column of the three-column extraction from the clock pin to Q at the model's code. It takes the read-current sigma from 400 read stacks (7.4 % at tt, 10.0 % at ss) and each latch's offset sigma from 60 samples, spreads the code that each die calibrates to by the replica's own mismatch, and gives the share of dies with a bit that reads wrong with the 90 % band of its sample counts. In the CI run above it gave 9.0 x 10^-8 ppm at tt and 0.022 ppm at ss against 0.25 ppm. `make model-sweep` on the circuits of that run (2026-12-27, 00:33 to 00:53 UTC, working tree of e37d3b8 with documents edited) gave 9.0 x 10^-8 ppm at tt (band 4 x 10^-10 to 0.0012), 0.022 at ss (0.0007 to 0.60), 8.6 x 10^-9 at sf, and two corners over the row's 0.25 ppm where CI does not judge it: 0.32 ppm at ff (band 0.00014 to 189), where the error rises with the code because a later SAE leaves the read of 1 longer to droop at 125 C, and 0.50 ppm at fs (0.024 to 9.3) (doc/model_die.csv). Its calibrated codes are 3, 3, 3, 2 and 4 (tt, ss, ff, sf, fs) against the checker's 3, 3, 2, 2 and 3 in the CI run. doc/datasheet.md carries the curves.

The drawn data column alone (signoff/canter_column.toml) and the drawn replica column alone (signoff/canter_replica_column.toml), each driven from bench sources, read with no error at the five corners and pass KLayout and Magic DRC, netgen LVS and extraction. The three-column extraction gives 0.97 % of RBL to neighbour-RBL coupling and 6.2 to 8.8 mV of droop (0.04 % and under 1 mV on the column at the latch row's pitch); the MIMs' plates and pads are the new metal near the neighbours' RBLs, but which shapes carry the coupling has not been traced. Column_alone's read-of-1 margin is 83 to 109 mV at the five corners. Outside CI, and on the column at the latch row's pitch before the cell took its own (commits before 5e10821), `make crossings` ran every block bench at seven crossings of the specification's ranges with no row missed (doc/crossings.md), `make column-mc` ran its 90 samples (tree of 13d54dd) with no error and no CAL_FAIL, the column bench was rerun at the seven crossings with the read-of-0 margin taken at SAE by interpolation (doc/crossings.md), and `make drift` (tree of 6ed8a89) read every code calibrated at each supply and temperature extreme at the other three with no error (doc/drift.md). None of these has been run again on the column at the cell's pitch, whose RBL loads and delay line differ, but for column_mc at fs: 30 samples with no error and no CAL_FAIL, codes 3 and 4, worst read-of-1 margin 156 mV (doc/column_mc.md); tt and ss are still to run there.

The whole list of open rows and parts is signoff/pending, which CI prints.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine, which runs every bench at the locked corners and holds each figure to the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off. A row of a configuration that stands in signoff/pending is still run and printed, and a run with such a row failing ends SIGNOFF OPEN. The parts not built yet stand in the same list under keys with no colon, which signoff does not judge, so a run can end SIGNOFF PASS while they are open.

## Set-up and use

The tools are ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13 for the controller, Verilator 5 and g++ for the whole-macro decks' vector driver, KLayout (and its Python module), Magic and Netgen for the drawn column, OpenROAD-flow-scripts (FLOW_HOME) with Yosys and OpenROAD for the controller's flow, Python 3 with numpy, scipy and pytest, the sky130A kit under PDK_ROOT, and `signoff`. On a fresh machine of this kind two commands do everything:

| command | what it does |
|---|---|
| `make sim` | builds the controller, the vector driver and the layout, and runs the main job, the checkerboard run at tt, printing its figures |
| `bash .ci/run` | installs what the tests import, then runs `make test`: the controller and driver builds, the layout, the netlist check, the check of the wire figures against a fresh extraction of the column, the controller's OpenROAD flow, the unit tests, `signoff run signoff/canter.toml`, `signoff run signoff/canter_column.toml` and `signoff run signoff/canter_replica_column.toml` |

`make sim CORNER=ss` runs another corner. `make netlists` rewrites the generated netlists and decks after an edit of scripts/netlist.py. `make layout` draws the column and the replica column into build/gds, and `make layout-png` renders doc/canter_column.png. Runs too long for CI are make targets whose results are recorded in doc/: `make drift`, `make column-mc`, `make retention-corners`, `make crossings`, `make model-sweep` and `make standby-temp`.

The datasheet (doc/datasheet.md) is built outside CI. `make standby-temp` runs the standby bench at 1.95 V and -40, 0, 27, 85 and 125 C at tt and ff, two runs at a time, and writes doc/standby_temp.csv. `make datasheet DATASHEET_RUN="clean-clone CI run of <commit>"` types the table of electrical characteristics into the datasheet from the values.csv of a `signoff run` (SPEC_RUN, build/signoff/canter/spec by default), and `make plots` with the same name draws the datasheet's curves into doc/. Only `make plots` needs matplotlib, so CI does not install it.

## Ports

| port | dir | meaning |
|---|---|---|
| CLK | in | 50 MHz clock; high phase is the access, low phase the precharge |
| RST_N | in | low puts the macro into standby at once (divider, precharge and wordlines off, no clock edge needed); rising wakes it and starts calibration |
| EN, WE | in | access enable and write enable, sampled at CLK rise, ignored until READY |
| A[3:0], D[15:0] | in | word address and write data, sampled at CLK rise |
| Q[15:0] | out | read data, held until the next read |
| READY | out | calibration finished |
| CAL_FAIL | out | no code read the replica, or the passing code left no room for the guard (CODE is then 7) |
| CODE[2:0] | out | the delay code in use |
| VDD, VSS | supply | one supply for cells and periphery |

RST_N must stay high for one full cycle after the edge that samples the last write before a sleep. RST_N low clears the write enable latch at once (through AWAKE), and the write wordline is due about 1 ns after the edge, so an earlier fall cancels or cuts short that write.

## Design

The bit cell is two canter_cell_half instances (an hvt pull-up inverter with its write access device) and a two-device read stack that discharges the RBL when the cell holds 0. The replica column holds row r at r mod 2. Each data RBL carries a MIM capacitor that takes the input pair's kick on a read of 1 (design review, DR40), and a larger MIM on the replica's RBL brings the extracted replica RBL to about 1.78 times the extracted data RBL at tt (rbl_load: 59.0 fF against 33.1 fF), so the replica swings more slowly than any data column. Calibration reads replica rows 0 and 1 at codes 0, 1 and so on, so a code passes only when the replica has swung past VREF by SAE.

The sense latch is an NMOS-input StrongARM with all four inner nodes reset while SAE is low, followed by a NAND SR latch. Its 4/0.15 input pair holds the drawn latch's offset sigma to 11.7 mV under the macro's SAE edge (latch_offset, 30 samples at tt), and its gate charge kicks the floating RBL when SAE rises, which the data RBL's MIM keeps well clear of VREF on a read of 1. The devices that the StrongARM drives sit at the foot of the SR latch's stacks, because at the top their load followed the stored bit and gave 25 mV of hysteresis. Every deck runs under Gear with trtol=3: with the default trtol a single time step covered the latch's integration and settled on the wrong state. ngspice lowers trtol to 1 in a deck with XSPICE devices, so the configuration sets xtrtol to the same 3 for the whole-macro decks.

The timing block starts each access from a dummy kit flop with D high, clocked one buffer after CK while its reset is CK itself, so the reset is always released ahead of the edge that it samples. RE and WE are taken by latches that open only once CLK and the decode copy are both low and close at CK rise, so they are settled before the dummy flop fires. The first read after a write or an idle cycle then fires SAE at the same time as a back-to-back read (within 3 ps in the timing bench, which runs at trtol=1 because its steps at trtol=3 left up to 14 ps of numerical difference between reads), and no runt reaches SAE after a read. The delay line starts from its own gate on the dummy flop's output and has one nfet-starved stage per CODE bit weighted 1, 2 and 4. Its 13.44/6.72 driver carries 17 latches, the drawn columns' SAE wire (13.8 fF each) and the tree, about 340 fF. The input pairs' kick helps every read of 0, and the latch still reads a 0 when SAE comes a few tens of ps after the replica's wordline, so the line is sized for SAE at code 0 to come ahead of the wordline: on the column at the cell's pitch, whose wordline comes earlier, a 6.72/3.36 driver with 1.26 um stage nfets let code 0 pass at tt, and the 13.44/6.72 driver with 2.52 um stage nfets and 5.04 um legs puts the first passing code at 2 there (design review, DR40).

The drawn column comes from layout/canter_template.py. An alias table maps generic layers to sky130 with the few rule values the script uses. The bit cell is a hand-drawn leaf 5.77 um wide and 1.47 um tall (8.5 um2): five vertical strips of diffusion (the read stack, the true half's access and pull-down, the two pull-ups in a well that runs down the whole array, the complement half), local interconnect for the storage nodes, both wordlines in metal 1 across the row, and the bitline and supply contacts on the row boundaries, shared with the mirrored neighbour. The cell's width is the column's pitch. The periphery is folded into ten rows at that pitch, each placed by horizontal and vertical constraint graphs solved as longest paths and holding one kind of device where it can, so that its implants and well run to both edges and meet the next column's. From the bottom they are the latch's output nfets and pfets, the cross-coupled nfets and pfets, the reset pfets, the input pair, the tail, the write driver's nfets and pfets, and the precharge. Tap rows hold the array's substrate and well taps at both ends. The column is 5.77 x 75.18 um, 27.1 um2 a bit (`make layout` prints the sizes, and bench area reads them back from the GDS). Each RBL runs on metal 2 over its column's read stacks between its own VSS and VDD lanes, 0.34 um from each, and carries 14.1 fF of wire; without the MIMs a three-column extraction gave 0.09 % of RBL to RBL coupling, and with them 0.97 %. A MIM capacitor (cap_mim_m3_1, 2.3 um square) over the write driver's two rows, centred on the SAE lane so that D and db lie under its plates alike, brings the data RBL to 33.1 fF; its bottom plate goes to the right VSS lane and its top plate reaches the RBL lane through metal 4 and a metal 3 pad. The latch's pairs are drawn side by side in one orientation with end dummies, and its metal 2 lanes (outa, dia, SAE, dib, outb) and each row's tracks are mirrored about SAE between quiet tracks, so the two halves of each pair see the same wire. The tail reaches its own row on two lanes at the outer places, so dia and dib see it alike, and Q and qn (output rows) and D and db (write driver rows) reuse the latch's lane places above and below it. RBL, VREF and the tail run above a VSS shield in the input row. scripts/latch_coupling.py prints the twin couplings of an extraction.

The replica column is drawn by the same template on the same pitch and row heights, so its wordlines line up with the data columns'. Its cell rows keep the read stacks alone, each at the data cell's place, and the driver gate of each stack is tied through a poly contact beside it to the VDD lane in even rows and to the stack's own VSS contact in odd rows. It has the data column's precharge, latch and tap rows. The write driver's two rows are left blank and hold the RBL's MIM capacitor (cap_mim_m3_1, 2.9 x 6.0 um), drawn as the data column's is but as far right as the VSS lane allows. The replica latch drives REP_Q directly, and its kit buffer to the controller sits in the top level.

![drawn column](doc/canter_column.png)

| folder | contents |
|---|---|
| spice/ | one block a file; canter.sp, canter_column.sp and canter_replica_column.sp are typed out by scripts/netlist.py and canter_row_decoder.sp by scripts/row_decoder.py, the rest is hand-written |
| layout/ | the klayout.db template of the read and replica columns and the script that renders its PNG |
| rtl/ | canter_ctrl.sv, the calibration controller |
| flow/ | ctrl/: the controller's configuration and SDC for the stock OpenROAD flow, and the OpenSTA script of the ctrl_flow bench |
| model/ | canter_model.py, the model of read timing and bit errors; model_bench.py, the bench that measures its parameters and the transistor read; model_sweep.py for `make model-sweep` |
| benches/ | ngspice decks, the controller's Icarus testbenches (ctrl_bench.sv, ctrl_reset.sv) and the whole-macro decks' vector driver (canter_driver.sv with its vector reader); standby, standby_periphery, code_sweep, other_columns (the other 15 columns' loads, included by code_sweep and column) and checker_cells (the checker decks' starting states) come from scripts/netlist.py, the rest is hand-written |
| scripts/ | netlist.py and row_decoder.py, butterfly.py which takes the hold margin from the hnm curves, wire_loads.py which holds netlist.py's wire figures to the column's extraction, latch_coupling.py which prints the latch's twin couplings from an extraction, drift.py for the drift cross-check, ctrl_sim.py and ctrl_flow.py behind the controller's benches, and plots.py, datasheet.py and standby_temp.py for the datasheet, with csv_records.py, their shared checked CSV reader |
| signoff/ | canter.toml (the macro), canter_column.toml (the drawn column, kind analog), canter_replica_column.toml (the drawn replica column, kind analog), the locked limits' copy and the pending list |
| mc/ | column_mc.toml, the column mismatch run that is too long for CI |
| runs/ | crossings.toml, the block benches at the crossings of the specification's ranges, outside CI |
| tests/ | unit tests of the measurement code, test inputs in tests/cases (the checkerboard, inverse and retention vectors), planted faults in tests/faults |
| doc/ | datasheet.md with its curves, design_review.rst, failures.md, drift.md, column_mc.md, crossings.md, model_sweep.csv, standby_temp.csv and the layout's PNG |

## Controller verification

The controller has a self-checking testbench (benches/ctrl_bench.sv) that Icarus runs twice, on the RTL and on the routed netlist with the kit cells' functional models at one unit of delay a cell. Around the controller it models the replica column, a 16 x 16 array and the interface's select muxes, AND gates and code latches. The replica reads correctly from code N on, for N = 0 to 7 and for never, and a read below N goes wrong in row 0, in row 1 or in both. REP_Q follows 4 ns after the edge that launches a read and holds until the next one. For each case the bench checks CODE and CAL_FAIL, READY within 40 cycles, the settle time and the order of the calibration reads, and that the user's writes and reads (driven all through calibration) reach the array only after READY. It also drops RST_N between edges with the clock stopped at every cycle from release to DONE and checks that every output clears, and pulses RST_N during the search to check that calibration starts over. benches/ctrl_reset.sv holds RST_N low from power-up with no clock edge and counts outputs that are X or Z. Note that RST_N must go from unknown to low in these benches: held low by an initialiser it gives the RTL's edge-triggered clears no event, and the RTL outputs then stay X until a clock edge.

`make ctrl-flow` takes rtl/canter_ctrl.sv through the stock OpenROAD flow (ORFS in FLOW_HOME with its Yosys and OpenROAD, sky130hd) with flow/ctrl/config.mk and flow/ctrl/constraint.sdc, and writes everything under build/ctrl_flow. It repairs at the kit's ss 100 C 1.60 V and ff -40 C 1.95 V Liberty with a 5 % derate, a 50 MHz clock, REP_Q arriving up to 8 ns after the edge and 4 ns for the other ports. `make test` runs it before sign-off. The ctrl_flow bench reads its routing reports and times the routed design in OpenSTA with the extracted parasitics, one Liberty at a time. The three benches in the clean-clone CI of 42e88fc gave the failures, unknowns, violations, slack and power below (the later clean-clone CI runs gave the same). The cycles to READY and the size come from the logs of `signoff sim` runs of ctrl_bench and of the flow on the same RTL, which CI does not print.

| figure | value |
|---|---|
| ctrl_bench failures, RTL and routed | 0 and 0 |
| cycles from release to READY, first pass at code 0 to never | 14 to 28 |
| ctrl_reset unknown outputs, RTL and routed | 0 and 0 |
| routing violations (DRC, antenna, unrouted nets) | 0 |
| worst slack at ss, 100 C, 1.60 V (hold; setup 11.84) | 0.59 ns |
| worst slack at ff, -40 C, 1.95 V (hold; setup 11.86) | 0.14 ns |
| power at tt, 50 MHz, the timer's default input activity | 110 uW (23 uW switching) |
| size | 132 cells (31 flops) and 50 taps on 4,500 um2 of die |

The whole-macro decks run the controller as logic, so the read current row does not count its 110 uW (about 0.06 mA at 1.8 V). Two runs of the flow on one thread took 101 and 109 s of CPU and 1 minute 40 s and 1 minute 48 s of wall time, half of it in global and detailed routing. The three benches take 1 to 3 s of CPU each under `signoff sim`. The planted fault tests/faults/ctrl_guard_launch_code.patch adds the guard step to the code of the read still in the pipe, and ctrl_bench counts 23 failures on it.

## CPU time

A whole-macro run holds about 4,200 kit devices plus the drawn columns' parasitic capacitors, and about 1.15 us of transient: calibration, 16 writes, 16 back-to-back reads and, in the checkerboard run, a read, idle and write sequence that checks Q is held. Every run uses KLU, Gear and trtol=3, and one thread. ngspice lowers trtol to 1 in any deck with XSPICE devices, which every whole-macro deck has, so the configuration sets xtrtol=3 for those. The checker decks set bypass=1 themselves (design review, DR31). The cells' starting states come from forcing sources released 0.2 ns into the run rather than from `.ic` lines, because ngspice spends about a minute of every operating point on 256 `.ic` nodes (doc/failures.md).

The `.ci/run` on a clean clone of d9da18e took 61 minutes of wall time and 340 minutes of summed CPU (20,192 s of user and 189 s of system time of all its processes, from /usr/bin/time), with up to seven runs side by side on 8 cores, against 321 minutes for 5ae5cbf on the column at the latch row's pitch. That is over both the project's 200-minute budget and the 150 minutes that the current step aims at, and it stands in signoff/pending as cpu_budget. By their run folders' timestamps the ten checker runs took 17.5 to 24.2 minutes each, 209 minutes together (ss and sf the longest), and retention 13.1 minutes. In a 300 ns piece of the checker with `rusage` (tt) a time point took 4.4 Newton iterations of about 17 ms for the 4,222 kit transistors, 68 % of it loading the devices, and 21 % of the points were rejected by the truncation error, none by Newton failures. Each kit transistor carries its own copy of the kit's binned model cards (about 0.7 MB a device), and a device's load costs more the more devices a deck holds, so a whole-macro deck is slow per device. The options that would cut the checker (a looser chgtol or trtol, 13 to 29 % on the piece) loosen the truncation error that the StrongARM's decision needs (doc/failures.md, design review DR39).
