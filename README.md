# Canter

Canter is a 256-bit (16 words of 16 bits) synchronous SRAM hard macro for SKY130 built on 8T cells. It times its own reads: at every wake-up a SystemVerilog controller reads a replica column of hard-wired cells at each code of a 3-bit current-starved delay line, keeps the shortest code that reads the replica correctly and adds one code of guard. The delay line fires the sense enable (SAE) of 17 double-tail sense latches, which compare each single-ended read bitline (RBL) with a gated res_high_po divider at 0.85 VDD. The macro runs from 1.6 to 1.95 V and -40 to 125 C with a 50 MHz clock, and sleeps while RST_N is low.

Everything here is transistor level on the sky130 kit under PDK_ROOT, with the controller co-simulated in Icarus through ngspice's d_cosim inside every whole-macro run. The read column is to be drawn later by a klayout.db layout template; until then every figure comes from the schematic.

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

The figures below come from one `signoff run signoff/canter.toml` of this tree (`make test`, 2026-12-25), with every block as schematic transistors and no layout extracted yet. In that run the two sf runs hit signoff's 30-minute limit, so the sf column comes from the `.ci/run` that followed on a clean clone (whole-macro benches allowed 60 minutes), which gave the same figures as that run at every other corner.

| row | limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| checkerboard errors (bits) | 0 | 0 | 0 | 0 | 0 | 0 |
| inverse checkerboard errors (bits) | 0 | 0 | 0 | 0 | 0 | 0 |
| read access, worst bit (ns) | 8 (stretch 5) | 1.40 | 2.34 | 1.30 | 2.01 | 1.96 |
| calibration (cycles) | 40 | 14 | 14 | 18 | 14 | 18 |
| calibrated code | 2 to 4 at tt (own row) | 1 | 1 | 3 | 1 | 3 |
| read current at 50 MHz (mA) | 1 | 0.144 | | | | |
| hold margin, worst of 30 samples (mV) | 150 | | 568 (1.6 V, 125 C) | 502 (1.6 V, 125 C) | | |
| standby current, whole macro (uA) | 20 (stretch 8) | | | 1.68 (1.95 V, 125 C) | | |
| standby current, periphery alone (uA) | own row | | | 1.58 (1.95 V, 125 C) | | |
| first passing code in code_sweep | 1 to 6 (own row) | 2 | 3 | 2 | 3 | 2 |
| smallest delay step (ps) | positive (own row) | 79.8 | 82.4 | 71.4 | 64.9 | 110.6 |
| retention after a sleep (bits) | 0 (own row, tt) | 0 | 0 (own run) | | | |

At tt and ss the whole macro calibrates to code 1, so code 0 already reads the replica there, while the one-column code_sweep bench fails codes 0 and 1 at every corner. code_sweep carries two latches on SAE and two columns on each RWL, where the macro carries 17 of each. A copy of code_sweep run by hand at tt with 15 more latches on SAE first passes at code 0, with only the macro's RWL load added at code 3, and with both at code 1, so the SAE tree of 17 latches makes SAE late in the macro. The row calibrated_code is open for it, and the data still reads without error at code 1.


The whole list of open rows and parts is signoff/pending, which CI prints.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine, which runs every bench at the locked corners and holds each figure to the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off. While rows and parts stand in signoff/pending the run ends SIGNOFF OPEN.

## Set-up and use

The tools are ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, Python 3 with numpy and pytest, the sky130A kit under PDK_ROOT, and `signoff`. On a fresh machine of this kind two commands do everything:

| command | what it does |
|---|---|
| `make sim` | builds the controller and runs the main job, the checkerboard run at tt, printing its figures |
| `bash .ci/run` | installs what the tests import, then runs `make test`: the unit tests and `signoff run signoff/canter.toml` |

`make sim CORNER=ss` runs another corner. `make netlists` rewrites the generated netlists and decks after an edit of scripts/netlist.py.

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

RST_N must stay high for one full cycle after the edge that samples the last write before a sleep. RST_N low clears the write enable flop at once, and the write wordline is due about 1 ns after the edge, so an earlier fall cancels or cuts short that write.

## Design

The bit cell is two canter_cell_half instances (an hvt pull-up inverter with its write access device) and a two-device read stack that discharges the RBL when the cell holds 0. The replica column holds row r at r mod 2 and carries 1.8 times a data RBL's load through a MIM capacitor (a `signoff sim` of rbl_load during design printed 1.80 at tt, 1.68 at ff and 1.93 at ss, with a latch whose input device is the one used now). Calibration reads replica rows 0 and 1 at codes 0, 1 and so on, so a code passes only when the replica has swung past VREF by SAE.

The timing block starts WLEN from a dummy kit flop whose reset follows the clock, so WLEN tracks a real clock-to-Q. The delay line starts from its own gate on that flop's output, beside the decode copy and the decoder, and has one nfet-starved stage per CODE bit weighted 1, 2 and 4. The sense latch is a double-tail latch, because the StrongARM misread reads of 1 with its inputs near VDD (doc/failures.md).

| folder | contents |
|---|---|
| spice/ | one block a file; canter.sp, canter_column.sp and canter_replica_column.sp are typed out by scripts/netlist.py and canter_row_decoder.sp by scripts/row_decoder.py, the rest is hand-written |
| rtl/ | canter_ctrl.sv, the calibration controller |
| benches/ | ngspice decks; checker, checker_inv, standby, standby_periphery, code_sweep and retention come from scripts/netlist.py, the rest is hand-written |
| scripts/ | netlist.py and row_decoder.py, and butterfly.py which takes the hold margin from the hnm curves |
| signoff/ | canter.toml, the locked limits' copy and the pending list |
| tests/ | unit tests of the measurement code, test inputs in tests/cases, the planted fault in tests/faults |
| doc/ | design_review.rst and failures.md |

## CPU time

A whole-macro run holds about 3,800 kit devices and 1.27 us of transient. In the `signoff run` above (seven runs side by side on 8 cores, one thread each), the checker took 26 minutes at tt and 29 minutes at ss, against the budget of 9 minutes at the slowest corner. At sf it took 32 minutes in a run of its own beside that one. The spec check of that run took 56 minutes of wall time. The `.ci/run` on a clean clone, six runs side by side, took 54 minutes (3,224 s) in all, against the 30-minute aim, and 29 minutes for the checker at sf. Both budgets are missed: each iteration evaluates every device of the array (about 30 ms for the macro), and the kit's models are expanded for each instance (about 2.7 GB a run, which is why `make test` runs six at a time). The levers still open are fewer time points per cycle and starting the user accesses as soon as READY rises instead of after the worst-case 28 cycles.
