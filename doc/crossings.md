# Corner crossings

The five locked corners pair slow transistors with cold and the low supply, and fast transistors with hot and the high supply. The specification's ranges allow every other pairing as well, so each block's shortest bench was run once at seven crossings that the corners leave out. The runs are `make crossings` (runs/crossings.toml, which includes signoff/canter.toml and adds the corners below), outside CI, on 2026-12-25 between 21:23 and 22:00 UTC on the tree of commit 0b2f41d. After the wordline drivers were changed (see below), the four benches that contain the decoder (decoder, timing, code_sweep and column) were run again at all seven crossings on 2026-12-26 between 01:00 and 01:30 UTC, and the table gives those runs for them. Every row of signoff/canter.toml that names no corner was judged at each crossing.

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
| decoder | row decoder | WLEN to RWL 163 to 293 ps, RWL rise 125 to 203 ps, unselected rows under 0.4 mV (before the change: RWL rise up to 351 ps at ff_cold_low) |
| rbl_load | replica load | rbl_ratio 1.65 to 1.94 (row, 1.55) |
| latch | StrongARM | reads 1 and 0 at every crossing, decision 223 to 349 ps, kick on the RBL 52 to 72 mV |
| reference | divider | VREF 0.8503 to 0.8505 of VDD, divider current 13.0 to 20.0 uA |
| delay | delay line | every step positive, smallest 63 ps (row delay_step_min) |
| timing | timing start | recovery lead 58 to 100 ps, SAE runt under 0.2 mV; first against back-to-back SAE 0.5 to 3.0 ps, but 13.7 ps at ff_cold_low (row sae_first_read, 12) |
| recovery | dummy flop reset | lead at least 53 ps, 30 mismatch samples each (rows recovery_margin and recovery_margin_mismatch) |
| ctrl_cosim | controller co-simulation | calibration in 14 cycles at every crossing |
| code_sweep | calibration | first pass 2 to 3 and no data error (before the change: 7 at ff_cold_low) |
| column | column read at the trim code | no error, codes 3 and 4, no CAL_FAIL; read-of-1 margin 266 to 332 mV |

## Cases found

Fast transistors at -40 C and 1.6 V were the one crossing where blocks missed rows.

- Calibration ran out of codes. code_sweep passed the replica only at code 7, so the controller would keep code 7 with no room for its guard and raise CAL_FAIL. The decoder bench showed why the replica was late: the RWL took 351 ps to rise there, against 121 ps at ss_cold_high and 242 ps at ff_hot_low. The cause is the kit's ff model of an hvt pfet 4 to 5 um wide, which gives less than half the current per um of the other widths (design review, DR30). Each wordline driver's pull-up is now two devices of half the width. The RWL rises in 160 ps at this crossing, code_sweep first passes at code 2, and the column bench calibrates to code 3 and reads with no error.
- The first read after an idle cycle fires SAE 13.7 ps after a back-to-back read, against the 12 ps (a quarter of the 50 ps smallest step) of row sae_first_read. The smallest step there is about 76 ps, so the difference is 18 % of a step. The two reads compared there are of row 10 after an idle cycle and of row 0 after it, and at the other crossings the difference stays under 3 ps. The cause has not been found. It stays in signoff/pending as crossing_ff_cold_sae_first.
