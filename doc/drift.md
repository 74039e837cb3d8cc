# Drift cross-check

Every run below was made on the column drawn at the latch row's 15.12 um pitch, before the cell took its own (commit 5e10821: the MIM on the data RBL, the larger replica MIM and the retuned delay line). None has been run again on the column at the cell's pitch.

Canter calibrates at every wake-up and then keeps its code for as long as it stays awake, while the supply and the temperature may move anywhere in 1.6 to 1.95 V and -40 to 125 C. For each process corner we take the code that the controller's rule picks at each of the four supply and temperature extremes and read the data column with it at the other three. Every one of those reads must be free of errors.

The runs use the column bench (benches/column.sp) with `sweep = 1`, which reads the replica and the data column at all eight codes in one run. The code calibrated at an extreme is the first code at which the replica reads rows 0 and 1, plus one, as in the controller. A read at another extreme with that code is the same transient as in the sweep there, because every code starts from its own operating point. The data column reads a 1 among rows holding 0 and a 0, and each margin is the smallest distance of RBL from VREF, on the right side, from SAE at half the supply until the latch has decided. In a read of 0 the RBL is still falling fast at SAE, helped by the latch's own kickback, so that margin is taken at SAE and can be negative in a read that is still correct. The errors decide the check.

## How it was run

`make drift` (scripts/drift.py) ran 20 of 20 sweeps (5 corners, 4 extremes each) with nominal devices, on the netlists that signoff/canter.toml selected at the time. The sweeps finished between 2026-12-26 19:03 and 19:27 UTC.

## Calibrated codes

The netlist column is a hash of the cells and subcircuits that each corner's sweeps simulated, so runs on different versions of the circuits can be told apart.

| corner | 1.6 V, -40 C | 1.6 V, 125 C | 1.95 V, -40 C | 1.95 V, 125 C | netlist |
|---|---|---|---|---|---|
| tt | 3 | 3 | 3 | 3 | 24c91f04 |
| ss | 4 | 4 | 4 | 4 | 24c91f04 |
| ff | 3 | 3 | 3 | 3 | 24c91f04 |
| sf | 3 | 3 | 3 | 3 | 24c91f04 |
| fs | 3 | 4 | 4 | 4 | 24c91f04 |

## Cross-check

Each cell gives the errors of the two data reads and the read-1 and read-0 margins in mV, with the code calibrated at the row's extreme read at the column's extreme. Where a read fails, the codes short is how many more codes the data column needed there.

### tt

| calibrated at (code) | read at 1.6 V, -40 C | read at 1.6 V, 125 C | read at 1.95 V, -40 C | read at 1.95 V, 125 C |
|---|---|---|---|---|
| 1.6 V, -40 C (3) | (own) | 0 errors, 227 / -22 mV | 0 errors, 277 / -54 mV | 0 errors, 269 / 75 mV |
| 1.6 V, 125 C (3) | 0 errors, 234 / -110 mV | (own) | 0 errors, 277 / -54 mV | 0 errors, 269 / 75 mV |
| 1.95 V, -40 C (3) | 0 errors, 234 / -110 mV | 0 errors, 227 / -22 mV | (own) | 0 errors, 269 / 75 mV |
| 1.95 V, 125 C (3) | 0 errors, 234 / -110 mV | 0 errors, 227 / -22 mV | 0 errors, 277 / -54 mV | (own) |

### ss

| calibrated at (code) | read at 1.6 V, -40 C | read at 1.6 V, 125 C | read at 1.95 V, -40 C | read at 1.95 V, 125 C |
|---|---|---|---|---|
| 1.6 V, -40 C (4) | (own) | 0 errors, 233 / 324 mV | 0 errors, 285 / 237 mV | 0 errors, 277 / 486 mV |
| 1.6 V, 125 C (4) | 0 errors, 240 / 79 mV | (own) | 0 errors, 285 / 237 mV | 0 errors, 277 / 486 mV |
| 1.95 V, -40 C (4) | 0 errors, 240 / 79 mV | 0 errors, 233 / 324 mV | (own) | 0 errors, 277 / 486 mV |
| 1.95 V, 125 C (4) | 0 errors, 240 / 79 mV | 0 errors, 233 / 324 mV | 0 errors, 285 / 237 mV | (own) |

### ff

| calibrated at (code) | read at 1.6 V, -40 C | read at 1.6 V, 125 C | read at 1.95 V, -40 C | read at 1.95 V, 125 C |
|---|---|---|---|---|
| 1.6 V, -40 C (3) | (own) | 0 errors, 217 / 4 mV | 0 errors, 267 / -48 mV | 0 errors, 257 / 91 mV |
| 1.6 V, 125 C (3) | 0 errors, 226 / -101 mV | (own) | 0 errors, 267 / -48 mV | 0 errors, 257 / 91 mV |
| 1.95 V, -40 C (3) | 0 errors, 226 / -101 mV | 0 errors, 217 / 4 mV | (own) | 0 errors, 257 / 91 mV |
| 1.95 V, 125 C (3) | 0 errors, 226 / -101 mV | 0 errors, 217 / 4 mV | 0 errors, 267 / -48 mV | (own) |

### sf

| calibrated at (code) | read at 1.6 V, -40 C | read at 1.6 V, 125 C | read at 1.95 V, -40 C | read at 1.95 V, 125 C |
|---|---|---|---|---|
| 1.6 V, -40 C (3) | (own) | 0 errors, 222 / 137 mV | 0 errors, 274 / 62 mV | 0 errors, 264 / 255 mV |
| 1.6 V, 125 C (3) | 0 errors, 232 / -50 mV | (own) | 0 errors, 274 / 62 mV | 0 errors, 264 / 255 mV |
| 1.95 V, -40 C (3) | 0 errors, 232 / -50 mV | 0 errors, 222 / 137 mV | (own) | 0 errors, 264 / 255 mV |
| 1.95 V, 125 C (3) | 0 errors, 232 / -50 mV | 0 errors, 222 / 137 mV | 0 errors, 274 / 62 mV | (own) |

### fs

| calibrated at (code) | read at 1.6 V, -40 C | read at 1.6 V, 125 C | read at 1.95 V, -40 C | read at 1.95 V, 125 C |
|---|---|---|---|---|
| 1.6 V, -40 C (3) | (own) | 0 errors, 230 / -123 mV | 0 errors, 280 / -140 mV | 0 errors, 273 / -65 mV |
| 1.6 V, 125 C (4) | 0 errors, 236 / 118 mV | (own) | 0 errors, 280 / 228 mV | 0 errors, 274 / 430 mV |
| 1.95 V, -40 C (4) | 0 errors, 236 / 118 mV | 0 errors, 230 / 284 mV | (own) | 0 errors, 274 / 430 mV |
| 1.95 V, 125 C (4) | 0 errors, 236 / 118 mV | 0 errors, 230 / 284 mV | 0 errors, 280 / 228 mV | (own) |

## Result

All 60 cross reads were free of errors. The smallest read-1 margin was 217 mV and the smallest read-0 margin -140 mV.
