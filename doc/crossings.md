# Corner crossings

Every run below was made on the column drawn at the latch row's 15.12 um pitch, before the cell took its own (commit 5e10821: the MIM on the data RBL, the larger replica MIM and the retuned delay line). None has been run again on the column at the cell's pitch.

The five locked corners pair slow transistors with cold and the low supply, and fast transistors with hot and the high supply. The specification's ranges allow every other pairing as well, so each block's shortest bench was run once at seven crossings that the corners leave out. The runs are `make crossings JOBS=4` (runs/crossings.toml, which includes signoff/canter.toml and adds the corners below), outside CI, on 2026-12-26 between 12:05 and 12:34 UTC on the circuits of commit f095aca: the mirrored latch with its 4/0.15 input pair, the drawn replica column and the 6.72/3.36 SAE driver. Every row of signoff/canter.toml that names no corner was judged at each crossing, and the latch_threshold rows, which name theirs, were judged at the crossings too.

| crossing | process | supply (V) | temperature (C) | resistors and capacitors |
|---|---|---|---|---|
| ss_cold_high | ss | 1.95 | -40 | high |
| ff_hot_low | ff | 1.6 | 125 | low |
| ff_cold_low | ff | 1.6 | -40 | low |
| sf_hot | sf | 1.6 | 125 | nominal |
| fs_cold | fs | 1.6 | -40 | nominal |
| ss_passives_low | ss | 1.6 | -40 | low |
| ff_passives_high | ff | 1.6 | 125 | high |

ff_cold_low was added after the drift cross-check (doc/drift.md) calibrated to code 7 at ff, 1.6 V and -40 C.

## Results

| bench | block | result at the seven crossings |
|---|---|---|
| hnm | bit cell hold | hold margin at least 466 mV over 30 samples each (row hold_margin, 150) |
| cell_write | bit cell write and read stack | every write flips the cell in 74 to 107 ps; read current 67 to 117 uA |
| decoder | row decoder | WLEN to RWL 163 to 293 ps, RWL rise 125 to 203 ps, unselected rows under 0.4 mV |
| rbl_load | replica load, both RBLs extracted | rbl_ratio 1.63 to 1.88 (row, 1.55) |
| latch | StrongARM, drawn | reads 1 and 0 at every crossing, decision 610 to 1,021 ps for a 1 and 751 to 1,274 ps for a 0, kick on the floating RBL 143 to 191 mV |
| latch_threshold | StrongARM, drawn | flip point 1.2 to 2.7 mV above VREF under both SAE edges (rows, within 20 mV) |
| reference | divider | VREF 0.8503 to 0.8505 of VDD, divider current 13.0 to 20.0 uA |
| delay | delay line | every step positive, smallest 63 ps (row delay_step_min) |
| timing | timing start | recovery lead at least 61 ps, SAE runt under 0.2 mV, first against back-to-back SAE 0.4 to 3.6 ps (row sae_first_read, 12) |
| recovery | dummy flop reset | lead at least 53 ps, 30 mismatch samples each (rows recovery_margin and recovery_margin_mismatch) |
| ctrl_cosim | controller co-simulation | calibration in 14 cycles at every crossing |
| code_sweep | calibration | first pass 1 at ff_cold_low and sf_hot, 2 elsewhere (row replica_first_pass, 1 to 6), no data error |
| column | column read at the trim code | no error, code 4 at ss_cold_high and 3 elsewhere, no CAL_FAIL; read-of-1 margin 217 to 285 mV (row read1_margin) |

## Cases found

No row was missed at the crossings.

- The first read after an idle cycle at ff, 1.6 V and -40 C had shown 13.7 ps against a back-to-back read in the earlier crossings. It was the timing deck's time step, not the circuit (doc/failures.md), and at trtol=1 that deck gives 3.6 ps there.
- code_sweep's first pass sits on the lower bound of its row (code 1) at ff_cold_low and sf_hot. The column bench's own trim search passes first at code 2 there and reads with code 3.
- The column bench's read of 0 at the trim code leaves the RBL above VREF at SAE's midpoint at three crossings (101 mV at ff_cold_low, 172 mV at fs_cold and 179 mV at ss_passives_low) and still reads right. The 4/0.15 input pair's tail conducts before SAE's midpoint, the latch decides 750 to 1,270 ps after SAE, and its kick pulls the RBL down by up to 190 mV, so the RBL at SAE no longer measures the read of 0 by itself. The replica column has the same drawn latch and calibrates on the same behaviour, which is what the design review's DR35 asked for; its mismatch behaviour is in doc/column_mc.md. These read-of-0 figures come from the column bench's rerun at the seven crossings (`signoff sim runs/crossings.toml column`, 2026-12-26, 16:21 to 16:45 UTC, on the tree of commit 13d54dd) with the margin taken at SAE by interpolation (design review, DR38); before, the margin was the first time point after SAE and read up to about 120 mV high.
