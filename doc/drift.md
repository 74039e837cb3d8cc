# Drift cross-check

Canter calibrates at every wake-up and then keeps its code for as long as it stays awake, while the supply and the temperature may move anywhere in 1.6 to 1.95 V and -40 to 125 C. For each process corner we take the code that the controller's rule picks at each of the four supply and temperature extremes and read the data column with it at the other three. Every one of those reads must be free of errors.

The runs use the column bench (benches/column.sp) with `sweep = 1`, which reads the replica and the data column at all eight codes in one run. The code calibrated at an extreme is the first code at which the replica reads rows 0 and 1, plus one, as in the controller. A read at another extreme with that code is the same transient as in the sweep there, because every code starts from its own operating point. The data column reads a 1 among rows holding 0 and a 0, and each margin is the smallest distance of RBL from VREF, on the right side, from SAE at half the supply until the latch has decided. In a read of 0 the RBL is still falling fast at SAE, helped by the latch's own kickback, so that margin is taken at SAE and can be negative in a read that is still correct. The errors decide the check.

## How it was run

`make drift` (scripts/drift.py) ran 20 of 20 sweeps (5 corners, 4 extremes each) with nominal devices, on the netlists that signoff/canter.toml selected at the time. The sweeps finished between 2026-12-25 20:46 and 21:22 UTC.

## Calibrated codes

The netlist column is a hash of the cells and subcircuits that each corner's sweeps simulated, so runs on different versions of the circuits can be told apart.

| corner | 1.6 V, -40 C | 1.6 V, 125 C | 1.95 V, -40 C | 1.95 V, 125 C | netlist |
|---|---|---|---|---|---|
| tt | 3 | 3 | 4 | 4 | 716e7564 |
| ss | 4 | 4 | 4 | 4 | 716e7564 |
| ff | 7 | 5 | 6 | 5 | 716e7564 |
| sf | 3 | 3 | 3 | 3 | 716e7564 |
| fs | 3 | 4 | 4 | 4 | 716e7564 |

## Cross-check

Each cell gives the errors of the two data reads and the read-1 and read-0 margins in mV, with the code calibrated at the row's extreme read at the column's extreme. Where a read fails, the codes short is how many more codes the data column needed there.

### tt

| calibrated at (code) | read at 1.6 V, -40 C | read at 1.6 V, 125 C | read at 1.95 V, -40 C | read at 1.95 V, 125 C |
|---|---|---|---|---|
| 1.6 V, -40 C (3) | (own) | 0 errors, 270 / 106 mV | 0 errors, 329 / 234 mV | 0 errors, 325 / 253 mV |
| 1.6 V, 125 C (3) | 0 errors, 274 / 86 mV | (own) | 0 errors, 329 / 234 mV | 0 errors, 325 / 253 mV |
| 1.95 V, -40 C (4) | 0 errors, 274 / 343 mV | 0 errors, 269 / 480 mV | (own) | 0 errors, 325 / 652 mV |
| 1.95 V, 125 C (4) | 0 errors, 274 / 343 mV | 0 errors, 269 / 480 mV | 0 errors, 329 / 572 mV | (own) |

### ss

| calibrated at (code) | read at 1.6 V, -40 C | read at 1.6 V, 125 C | read at 1.95 V, -40 C | read at 1.95 V, 125 C |
|---|---|---|---|---|
| 1.6 V, -40 C (4) | (own) | 0 errors, 271 / 348 mV | 0 errors, 331 / 419 mV | 0 errors, 327 / 539 mV |
| 1.6 V, 125 C (4) | 0 errors, 276 / 129 mV | (own) | 0 errors, 331 / 419 mV | 0 errors, 327 / 539 mV |
| 1.95 V, -40 C (4) | 0 errors, 276 / 129 mV | 0 errors, 271 / 348 mV | (own) | 0 errors, 327 / 539 mV |
| 1.95 V, 125 C (4) | 0 errors, 276 / 129 mV | 0 errors, 271 / 348 mV | 0 errors, 331 / 419 mV | (own) |

### ff

| calibrated at (code) | read at 1.6 V, -40 C | read at 1.6 V, 125 C | read at 1.95 V, -40 C | read at 1.95 V, 125 C |
|---|---|---|---|---|
| 1.6 V, -40 C (7) | (own) | 0 errors, 266 / 829 mV | 0 errors, 325 / 408 mV | 0 errors, 320 / 1091 mV |
| 1.6 V, 125 C (5) | 0 errors, 269 / -137 mV | (own) | 0 errors, 324 / 191 mV | 0 errors, 319 / 607 mV |
| 1.95 V, -40 C (6) | 0 errors, 270 / -2 mV | 0 errors, 266 / 637 mV | (own) | 0 errors, 319 / 813 mV |
| 1.95 V, 125 C (5) | 0 errors, 269 / -137 mV | 0 errors, 265 / 467 mV | 0 errors, 324 / 191 mV | (own) |

### sf

| calibrated at (code) | read at 1.6 V, -40 C | read at 1.6 V, 125 C | read at 1.95 V, -40 C | read at 1.95 V, 125 C |
|---|---|---|---|---|
| 1.6 V, -40 C (3) | (own) | 0 errors, 268 / 346 mV | 0 errors, 328 / 393 mV | 0 errors, 324 / 585 mV |
| 1.6 V, 125 C (3) | 0 errors, 273 / 231 mV | (own) | 0 errors, 328 / 393 mV | 0 errors, 324 / 585 mV |
| 1.95 V, -40 C (3) | 0 errors, 273 / 231 mV | 0 errors, 268 / 346 mV | (own) | 0 errors, 324 / 585 mV |
| 1.95 V, 125 C (3) | 0 errors, 273 / 231 mV | 0 errors, 268 / 346 mV | 0 errors, 328 / 393 mV | (own) |

### fs

| calibrated at (code) | read at 1.6 V, -40 C | read at 1.6 V, 125 C | read at 1.95 V, -40 C | read at 1.95 V, 125 C |
|---|---|---|---|---|
| 1.6 V, -40 C (3) | (own) | 0 errors, 271 / -49 mV | 0 errors, 329 / 11 mV | 0 errors, 326 / 97 mV |
| 1.6 V, 125 C (4) | 0 errors, 274 / 183 mV | (own) | 0 errors, 329 / 288 mV | 0 errors, 326 / 442 mV |
| 1.95 V, -40 C (4) | 0 errors, 274 / 183 mV | 0 errors, 270 / 289 mV | (own) | 0 errors, 326 / 442 mV |
| 1.95 V, 125 C (4) | 0 errors, 274 / 183 mV | 0 errors, 270 / 289 mV | 0 errors, 329 / 288 mV | (own) |

## Result

All 60 cross reads were free of errors. The smallest read-1 margin was 265 mV and the smallest read-0 margin -137 mV.
