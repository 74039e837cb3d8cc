# Canter datasheet

Canter is a 256-bit synchronous SRAM hard macro for the SKY130 process (sky130A kit), organised as 16 words of 16 bits. It is built on 8T cells, whose decoupled read port discharges a single-ended read bitline (RBL), and each RBL is sensed by a StrongARM latch against a switched resistor divider at 0.85 VDD. The moment of sensing is not fixed. At every wake-up the macro reads a replica column of hard-wired cells at each code of a 3-bit delay line, shortest delay first, keeps the first code that reads the replica correctly and adds one code of guard. The macro therefore trims its own read timing to the process, supply and temperature it wakes up in.

The macro runs from one 1.6 to 1.95 V supply, from -40 to 125 C, with a 50 MHz clock from the host. It sleeps while RST_N is low, keeping its data, and recalibrates every time RST_N rises.

Every figure on this sheet comes from simulation: transistor-level ngspice runs on the sky130A models, the read-timing model built on them, and Icarus and OpenSTA for the controller's logic. There is no silicon yet. Each figure names the run that made it, and the sources (schematic, extracted column or model) are given in the table.

## Block diagram

```
 A[3:0] D[15:0] EN WE      CLK      RST_N
      |                     |         |
 +----v---------------------v--+   +--v-------------------+
 | interface (kit cells)       |<--| controller           |
 | mux user/cal, input flops,  |   | sync, wake,          |
 | code latches, Q drivers     |-->| calibration FSM      |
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

The interface samples the user's address, data and controls at the CLK rise, or the controller's during calibration. The timing block starts each access from a dummy flop, raises the read or write wordline enable once the address is decoded, and starts the delay line, whose output fires the sense enable (SAE) of all 17 latches. The replica column holds row r at r mod 2 and carries about 1.8 times the RBL load of a data column, so it is always slower than any data column and a code that reads the replica also reads the data. The controller is synthesisable SystemVerilog.

## Pins

| pin | direction | function |
|---|---|---|
| CLK | input | 50 MHz clock. The high phase is the access and the low phase is the precharge. |
| RST_N | input | Low puts the macro into standby at once, with no clock edge needed (divider, precharge and wordlines off). The rising edge wakes it and starts calibration. |
| EN | input | Access enable, sampled at the CLK rise. Ignored until READY is high. |
| WE | input | Write enable (high) or read (low), sampled at the CLK rise with EN. |
| A[3:0] | input | Word address, sampled at the CLK rise. |
| D[15:0] | input | Write data, sampled at the CLK rise. |
| Q[15:0] | output | Read data. Changes only after the CLK rise of a read and is held until the next read. |
| READY | output | Calibration finished. High until the next sleep. |
| CAL_FAIL | output | Calibration found no usable code: either no code read the replica, or only code 7 did and there was no room for the guard. CODE is then 7. |
| CODE[2:0] | output | The delay code in use, for test and monitoring. |
| VDD | supply | One supply for cells and periphery. |
| VSS | ground | |

The pins follow Canter architecture, section Top-level ports.

## Operating conditions

| parameter | min | typical | max | unit |
|---|---|---|---|---|
| supply VDD | 1.6 | 1.8 | 1.95 | V |
| temperature | -40 | 27 | 125 | C |
| clock frequency | | 50 | | MHz |

These are the ranges of the Canter specification. Only 50 MHz with a 50 % duty cycle (10 ns high) and 0.1 ns edges through 50 Ohm has been simulated. The corners at which the rows are judged pair the kit's process corners with the ends of these ranges, and are listed under the table below.

## Operation

### Wake-up and calibration

RST_N is synchronised to CLK in two cycles, after which the controller raises AWAKE internally (divider and precharge on) and waits 8 cycles for VREF to settle. It then reads replica row 0 (holds 0) and row 1 (holds 1) at code 0, one cycle each, then at code 1 and so on. The first code c that reads both rows correctly gives CODE = c + 1, and READY rises. If only code 7 passes, or no code does, CODE is 7 and CAL_FAIL rises with READY, so the host is never left waiting. EN is ignored until READY is high.

```
             sync    VREF settles      replica reads, two cycles a code
CLK      _/-\_/-\_/-\_/-\ .. _/-\_/-\_/-\_/-\_/-\_/-\ .. _/-\_/-\_/-\_/-\_
RST_N    __/-----------------------------------------------------------------
AWAKE    ________/-----------------------------------------------------------
replica            (none)        | r0 | r1 | r0 | r1 |  ..  | r0 | r1 |
code tried                       |    0    |    1    |  ..  |    c    |
READY    ______________________________________________________ .. ____/----
CODE     ==0=================================================== .. ====X c+1
EN       xxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxx .. xxxxxx| user
```

In the clean-clone CI run of d9da18e the checkerboard runs counted 16 to 18 cycles from the RST_N rise to READY, against the 40 cycles that the specification allows, and calibrated to code 3 at tt, ss and fs and 2 at ff and sf (kit cells without layout parasitics; with them the code is higher and calibration takes more cycles). The read-timing model gives 3 at tt in that run (the other corners are under Curves). The controller's worst case, CAL_FAIL after code 7, is 28 cycles (Canter architecture, section Calibration). The macro keeps its code while it is awake. On the column bench of the earlier column, drawn at the latch row's pitch, the code picked at each supply and temperature extreme read the data column without error at the other three (Drift cross-check); that run has not been repeated on the column at the cell's pitch.

### Read and write

Every access reads or writes a whole 16-bit word. A, D, EN and WE are sampled at the CLK rise. The wordline is up during the high phase and the read bitlines are precharged during the low phase. A write is done within the high phase of its own cycle. On a read, Q changes after the CLK rise and then holds until the next read, so idle and write cycles leave it unchanged.

```
           -10 ns        0 ns                 10 ns                20 ns
CLK        ______________/--------------------\____________________/-------
A, EN, WE  ==X=========== read, word 5 =======X===== next =================
RWL5       _______________/-----------------\______________________________
SAE        ______________________/----------\______________________________
Q          ================ old =========X======= word 5 ================== (held)
                         |<- t_access -->|
```

t_access is measured from the start of the CLK rise at the testbench's source (0.1 ns edge through 50 Ohm) to Q crossing VDD/2 into 20 fF, and the figure is the worst bit over every read of the run. In the clean-clone CI run of d9da18e it was 1.61 ns at ff to 3.32 ns at ss (kit cells without layout parasitics; with them the access is longer), against 8 ns (specification) and 5 ns (stretch). The model bench's transistor read of one column, from the clock pin to Q at the calibrated code, agreed with the model within 0.38 % at tt. The CI run measured 0.270 mA of supply current during continuous reads at 50 MHz at tt, against 1 mA. The controller runs as logic in those decks, and its routed netlist adds about 110 uW at 50 MHz (about 0.06 mA) by OpenSTA's power report at tt with its default input activity.

Setup and hold times have not been characterised. In the testbenches the inputs change at the CLK fall (100 ps edges through 1 kOhm), so they are set up half a cycle before the CLK rise that samples them and held half a cycle after it.

### Sleep

RST_N low stops the macro at once, with no clock edge needed. The divider, precharge and wordlines go off and the cells keep their data. RST_N must stay high for one full cycle after the edge that samples the last write before a sleep, because RST_N low clears the write enable and the write wordline is due about 1 ns after the edge (the project overview, section Ports). When RST_N rises again the macro recalibrates and the data written before the sleep reads back (retention row in the table).

The standby current was 3.48 uA at ff, 1.95 V and 125 C in the clean-clone CI run of d9da18e, against 20 uA (specification) and 8 uA (stretch); the periphery alone drew 3.32 uA there, most of the rise from 2.33 uA in earlier runs coming with the delay line's wider SAE driver. Its dependence on temperature is given under Curves, from runs on the earlier circuits of 42e88fc (1.80 uA at that point), which have not been repeated since.

## Electrical characteristics

The whole-macro benches (checkerboard, inverse checkerboard, retention and standby) simulate the extracted netlist of the drawn read column in all 16 data columns and that of the drawn replica column, with the rest of the macro (decoder, timing, delay line, reference, interface) as schematic. These are marked "macro, extracted column". The kit's standard cells (in the interface, the timing block and the buffer of REP_Q) are simulated from the kit's SPICE netlists, which carry W and L only, without junction areas or layout parasitics. With the cells' extracted layouts the calibrated code comes out higher and the read access longer than the figures given here, which hold for those netlists only. The column bench runs one extracted column, and the code sweep and RBL load benches carry the extracted column's RBL. Block benches marked "schematic" run the block's schematic with estimated wire loads. Rows with samples use fixed-seed mismatch.

<!-- generated by scripts/datasheet.py from the clean-clone CI run of d9da18e: rerun the script, do not edit the table -->
### Electrical characteristics, the clean-clone CI run of d9da18e

Rows of the specification:

| parameter | conditions | limit | unit | tt | ss | ff | sf | fs | source | status |
|---|---|---|---|---|---|---|---|---|---|---|
| Checkerboard errors, typical corner | tt | ≤ 0 | bits | 0 |  |  |  |  | macro, extracted column | met |
| Checkerboard errors | every corner | ≤ 0 | bits | 0 | 0 | 0 | 0 | 0 | macro, extracted column | met |
| Inverse checkerboard errors | every corner | ≤ 0 | bits | 0 | 0 | 0 | 0 | 0 | macro, extracted column | met |
| Read access, checkerboard run | every corner | ≤ 8 | ns | 2.07 | 3.32 | 1.61 | 2.77 | 2.70 | macro, extracted column | met |
| Read access, inverse run | every corner | ≤ 8 | ns | 2.07 | 3.32 | 1.61 | 2.77 | 2.70 | macro, extracted column | met |
| Read access, stretch | every corner | ≤ 5 | ns | 2.07 | 3.32 | 1.61 | 2.77 | 2.70 | macro, extracted column | met (stretch) |
| Calibration time | every corner | ≤ 40 | cycles | 18 | 18 | 16 | 16 | 18 | macro, extracted column | met |
| Calibration time, inverse run | every corner | ≤ 40 | cycles | 18 | 18 | 16 | 16 | 18 | macro, extracted column | met |
| Hold noise margin | ss and ff, 1.6 V, 125 C, worst of 30 samples | ≥ 150 | mV |  | 568 | 502 |  |  | schematic | met |
| Standby current | ff, 1.95 V, 125 C | ≤ 20 | uA |  |  | 3.48 |  |  | macro, extracted column | met |
| Standby current, stretch | ff, 1.95 V, 125 C | ≤ 8 | uA |  |  | 3.48 |  |  | macro, extracted column | met (stretch) |
| Supply current, continuous reads at 50 MHz | tt | ≤ 1 | mA | 0.270 |  |  |  |  | macro, extracted column | met |
| Model read access against the extracted column | tt | ≤ 10 | % | 0.375 |  |  |  |  | model | met |
| Controller bench failures | logic, no corners | ≤ 0 | failures | 0 |  |  |  |  | RTL | met |
| Controller outputs unknown after reset | logic, no corners | ≤ 0 | outputs | 0 |  |  |  |  | RTL | met |
| Controller routing and DRC violations | logic, no corners | ≤ 0 | violations | 0 |  |  |  |  | routed netlist | met |
| Controller slack, slow corner | logic, no corners | ≥ 0 | ns | 0.592 |  |  |  |  | routed netlist | met |
| Controller slack, fast corner | logic, no corners | ≥ 0 | ns | 0.144 |  |  |  |  | routed netlist | met |

The project's own rows:

| parameter | conditions | limit | unit | tt | ss | ff | sf | fs | source | status |
|---|---|---|---|---|---|---|---|---|---|---|
| Smallest delay step | every corner | ≥ 1 | ps | 82.6 | 79.3 | 84.8 | 31.5 | 102 | schematic | met |
| Dummy flop reset lead | every corner | ≥ 1 | ps | 57.9 | 100 | 46.9 | 82.6 | 71.8 | schematic | met |
| Dummy flop reset lead, mismatch | tt and ss, worst of 30 samples | ≥ 1 | ps | 50.3 | 83.8 |  |  |  | schematic | met |
| SAE of a first read against a back-to-back read | every corner | ≤ 12 | ps | 1.46 | 1.95 | 1.19 | 1.18 | 1.04 | schematic | met |
| SAE runt after a read | every corner | ≤ 100 | mV | 0.00962 | 0.00554 | 0.325 | 0.00568 | 0.0706 | schematic | met |
| Sense latch offset sigma | tt, sigma of 30 samples | ≤ 12 | mV | 11.7 |  |  |  |  | schematic | met |
| Sense latch flip point against VREF, the macro's SAE edge | tt, ss and ff | -20 to 20 | mV | -0.391 | 1.17 | -0.391 |  |  | schematic | met |
| Sense latch flip point against VREF, a 100 ps SAE edge | tt, ss and ff | -20 to 20 | mV | -0.391 | 0.391 | -0.391 |  |  | schematic | met |
| Replica to data RBL capacitance | every corner | ≥ 1.55 | ratio | 1.78 | 1.83 | 1.72 | 1.79 | 1.77 | extracted column's RBL | met |
| Calibrated code | tt | 2 to 4 | code | 3 |  |  |  |  | macro, extracted column | met |
| Standby current, periphery alone | ff, 1.95 V, 125 C | ≤ 20 | uA |  |  | 3.32 |  |  | schematic | met |
| Q bits moved after a read | every corner | ≤ 0 | bits | 0 | 0 | 0 | 0 | 0 | macro, extracted column | met |
| Retention errors after a sleep | tt | ≤ 0 | bits | 0 |  |  |  |  | macro, extracted column | met |
| Replica first passing code, code sweep | every corner | 1 to 6 | code | 2 | 2 | 1 | 1 | 2 | extracted column's RBL | met |
| Data errors at passing codes, code sweep | every corner | ≤ 0 | reads | 0 | 0 | 0 | 0 | 0 | extracted column's RBL | met |
| Read-of-1 margin at SAE | ss, ff and fs | ≥ 56 | mV |  | 168 | 157 |  | 160 | extracted column | met |
| Column bench errors | every corner | ≤ 0 | reads | 0 | 0 | 0 | 0 | 0 | extracted column | met |
| Calibrated code predicted by the model | tt | 2 to 4 | code | 3 |  |  |  |  | model | met |
| Bit error probability at the calibrated code, log10 | tt | ≤ -9 | log10 | -16.8 |  |  |  |  | model | met |
| Dies with a bit that reads wrong, model | tt and ss | ≤ 0.25 | ppm | 9.01e-08 | 0.0219 |  |  |  | model | met |
| bit cell at its own pitch: the column's width times the cell row's height | tt | ≤ 15 | um2 | 8.48 |  |  |  |  | schematic | met |
| drawn column with its periphery, tap rows and edge rows, over its 16 bits | tt | ≤ 30 | um2 | 27.1 |  |  |  |  | schematic | met |

Corners: tt (tt, 1.8 V, 27 C), ss (ss, 1.6 V, -40 C, resistors and wire capacitance high), ff (ff, 1.95 V, 125 C, resistors and wire capacitance low), sf (sf, 1.6 V, -40 C), fs (fs, 1.6 V, 125 C).
<!-- end of the table generated by scripts/datasheet.py -->

## Curves

![read access and calibrated code against corner](plot_access_code.png)

Read access (checkerboard and inverse checkerboard runs) and the calibrated code at each corner, from the clean-clone CI run of d9da18e (kit cells without layout parasitics; with them the code is higher and the access longer).

![standby current against temperature](plot_standby_temp.png)

Standby current of the whole macro at 1.95 V against temperature at tt and ff, from `make standby-temp`.

The standby bench wakes the macro, lets RST_N fall during calibration, stops the clock and averages the supply current over 50 ns, 200 ns after the fall. The ten runs below are the standby bench at 1.95 V on the tree of commit 42e88fc (`signoff sim` with five runs at a time, the runs of `make standby-temp`, collected into doc/standby_temp.csv). The ff points keep the ff corner's low resistors and wire capacitance.

| temperature (C) | -40 | 0 | 27 | 85 | 125 |
|---|---|---|---|---|---|
| tt, 1.95 V (uA) | 0.0220 | 0.0240 | 0.0272 | 0.0760 | 0.278 |
| ff, 1.95 V (uA) | 0.0162 | 0.0237 | 0.0499 | 0.422 | 1.80 |

Below room temperature the current flattens at about 20 nA at both corners, and at -40 C tt draws a little more than ff.

![bit error probability against delay code](plot_error_code.png)

The bit error probability of a data read against the delay code at the five corners, from the read-timing model (`make model-sweep`, doc/model_sweep.csv). For each code the model takes the RBL's distance from the latch's threshold at the moment of comparison, for a read of 0 and a read of 1, and divides it by the spread of the read stack's current (mismatch), the latch's offset and its noise. The parameters come from block simulations at each corner: the read current and its sigma over 400 stacks, the RBL capacitance of the extracted column, the delay of each code with the macro's SAE load, and each latch's decision, threshold, offset (60 samples of the drawn data latch and 60 of the replica's own latch) and noise. ngspice has no periodic noise analysis, so the latch noise is an estimate from a .noise analysis at the input pair's operating point at the start of regeneration. Calibration picks the code after the first one at which the replica reads right, and the model predicts that code at each corner.

A mismatch error is fixed on a die, so the model also gives the share of dies with a bit that reads wrong (doc/model_die.csv). The replica's own cell and latch mismatch spreads the code that a die calibrates to, and at each code every one of the 256 bits may fail by its cell's and latch's mismatch. The band beside the figure holds the three sigmas' chi-square bands for their sample counts, at 90 % together. For example, at tt in `make model-sweep` on the circuits of the clean-clone CI run of d9da18e, 77 % of dies calibrate to code 3, where 4.3 x 10^-9 ppm of them carry a failing bit, and 23 % calibrate to code 2, where 3.7 x 10^-7 ppm do, so code 2 sets the figure of 9.0 x 10^-8 ppm.

![drawn read column](canter_column.png)

The drawn read column at the cell's 5.77 um pitch (16 cells, a tap row at each end, and the precharge, write driver with the RBL's MIM above it and sense latch in ten rows), rendered by `make layout-png`.

## Unmet and open

The following stand open in the project's list of open items.

- The model gives 0.50 ppm of dies with a bit that reads wrong at fs (band 0.024 to 9.3 ppm) and 0.32 ppm at ff (band 0.00014 to 189 ppm) in `make model-sweep` on the circuits of the CI run above, against the project's own 0.25 ppm, which CI holds at tt and ss (9.0 x 10^-8 and 0.022 ppm in that run).
- The planted fault that draws the replica's read stack twice as wide is no longer caught: it moves the model's code at tt from 3 to 2, inside the project's row of 2 to 4, and the macro still reads right there.

The column mismatch run (mc/column_mc.toml, outside CI for its length) read all 30 samples at fs right on the circuits of the CI run above (doc/column_mc.md); its tt and ss samples have run only on the earlier column.
