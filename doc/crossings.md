# Corner crossings

The five locked corners pair slow transistors with cold and the low supply, and fast transistors with hot and the high supply. The specification's ranges allow every other pairing as well, so each block's shortest bench was run once at seven crossings that the corners leave out. The runs are `make crossings` (runs/crossings.toml, which includes signoff/canter.toml and adds the corners below), outside CI, on 2026-12-25 between 21:23 and 22:00 UTC on the tree of commit 0b2f41d. Every row of signoff/canter.toml that names no corner was judged at each crossing.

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
| decoder | row decoder | WLEN to RWL 162 to 300 ps, RWL rise 121 to 351 ps (ff_cold_low the slowest), unselected rows under 0.4 mV |
| rbl_load | replica load | rbl_ratio 1.65 to 1.94 (row, 1.55) |
| latch | StrongARM | reads 1 and 0 at every crossing, decision 223 to 349 ps, kick on the RBL 52 to 72 mV |
| reference | divider | VREF 0.8503 to 0.8505 of VDD, divider current 13.0 to 20.0 uA |
| delay | delay line | every step positive, smallest 63 ps (row delay_step_min) |
| timing | timing start | recovery lead 58 to 100 ps, SAE runt under 0.2 mV; first against back-to-back SAE 0.9 to 3.2 ps, but 13.9 ps at ff_cold_low (row sae_first_read, 12) |
| recovery | dummy flop reset | lead at least 53 ps, 30 mismatch samples each (rows recovery_margin and recovery_margin_mismatch) |
| ctrl_cosim | controller co-simulation | calibration in 14 cycles at every crossing |
| code_sweep | calibration | first pass 2 to 4 and no data error, but first pass 7 at ff_cold_low (row replica_first_pass, 1 to 6) |
| column | column read at the trim code | no error; read-of-1 margin 265 to 332 mV; code 7 at ff_cold_low |

## Cases found

Fast transistors at -40 C and 1.6 V are the one crossing where blocks miss rows, and both misses come from the same place.

- Calibration runs out of codes. code_sweep passes the replica only at code 7, so the controller keeps code 7 with no room for its guard and raises CAL_FAIL. In the drift cross-check at ff, 1.6 V and -40 C with nominal passives the data column read correctly from code 4 on, and at this crossing the column bench's trim search (first pass 6) keeps code 7 and reads with no error. The decoder bench shows why the replica is late: at ff_cold_low the RWL takes 351 ps to rise, against 121 ps at ss_cold_high and 242 ps at ff_hot_low, while the delay line is about as fast as at the other fast crossings (572 ps at code 0 against 531 ps at ff_hot_low, about 76 ps a step). Why the fast corner gives the slowest wordline has not been worked out yet; the drivers' hvt pull-ups at -40 C and 1.6 V are the first thing to look at, in the decoder bench. Until the wordline drivers or the delay line's range are mended, this stays in signoff/pending as crossing_ff_cold_calibration.
- The first read after an idle cycle fires SAE 13.9 ps after a back-to-back read, against the 12 ps (a quarter of the 50 ps smallest step) of row sae_first_read. The smallest step there is about 76 ps, so the difference is 18 % of a step. It stays in signoff/pending as crossing_ff_cold_sae_first.
