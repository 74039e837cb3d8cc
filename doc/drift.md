# Drift cross-check

Canter calibrates at every wake-up and then keeps its code for as long as it stays awake, while the supply and the temperature may move anywhere in 1.6 to 1.95 V and -40 to 125 C. For each process corner we take the code that the controller's rule picks at each of the four supply and temperature extremes and read the data column with it at the other three. Every one of those reads must be free of errors.

The runs use the column bench (benches/column.sp) with `sweep = 1`, which reads the replica and the data column at all eight codes in one run. The code calibrated at an extreme is the first code at which the replica reads rows 0 and 1, plus one, as in the controller. A read at another extreme with that code is the same transient as in the sweep there, because every code starts from its own operating point. The data column reads a 1 among rows holding 0 and a 0, and each margin is the smallest distance of RBL from VREF, on the right side, from SAE at half the supply until the latch has decided. In a read of 0 the RBL is still falling fast at SAE, helped by the latch's own kickback, so that margin is taken at SAE and can be negative in a read that is still correct. The errors decide the check.

## How it was run

`make drift` (scripts/drift.py) ran 20 of 20 sweeps (5 corners, 4 extremes each) with nominal devices, on the netlists that signoff/canter.toml selected at the time. The sweeps finished between 2026-12-25 15:00 and 15:50 UTC.

## Calibrated codes

The netlist column is a hash of the cells and subcircuits that each corner's sweeps simulated, so runs on different versions of the circuits can be told apart.

| corner | 1.6 V, -40 C | 1.6 V, 125 C | 1.95 V, -40 C | 1.95 V, 125 C | netlist |
|---|---|---|---|---|---|
| tt | 3 | 3 | 3 | 3 | 0e2ffb2c |
| ss | 3 | 3 | 3 | 4 | 0e2ffb2c |
| ff | 4 | 4 | 4 | 3 | 0e2ffb2c |
| sf | 2 | 3 | 3 | 3 | 0e2ffb2c |
| fs | 3 | 4 | 3 | 3 | 0e2ffb2c |

## Cross-check

Each cell gives the errors of the two data reads and the read-1 and read-0 margins in mV, with the code calibrated at the row's extreme read at the column's extreme. Where a read fails, the codes short is how many more codes the data column needed there.

### tt

| calibrated at (code) | read at 1.6 V, -40 C | read at 1.6 V, 125 C | read at 1.95 V, -40 C | read at 1.95 V, 125 C |
|---|---|---|---|---|
| 1.6 V, -40 C (3) | (own) | 0 errors, 274 / 305 mV | 0 errors, 333 / 415 mV | 0 errors, 332 / 363 mV |
| 1.6 V, 125 C (3) | 0 errors, 276 / 312 mV | (own) | 0 errors, 333 / 415 mV | 0 errors, 332 / 363 mV |
| 1.95 V, -40 C (3) | 0 errors, 276 / 312 mV | 0 errors, 274 / 305 mV | (own) | 0 errors, 332 / 363 mV |
| 1.95 V, 125 C (3) | 0 errors, 276 / 312 mV | 0 errors, 274 / 305 mV | 0 errors, 333 / 415 mV | (own) |

### ss

| calibrated at (code) | read at 1.6 V, -40 C | read at 1.6 V, 125 C | read at 1.95 V, -40 C | read at 1.95 V, 125 C |
|---|---|---|---|---|
| 1.6 V, -40 C (3) | (own) | 0 errors, 276 / 150 mV | 0 errors, 335 / 286 mV | 0 errors, 334 / 276 mV |
| 1.6 V, 125 C (3) | 0 errors, 278 / 203 mV | (own) | 0 errors, 335 / 286 mV | 0 errors, 334 / 276 mV |
| 1.95 V, -40 C (3) | 0 errors, 278 / 203 mV | 0 errors, 276 / 150 mV | (own) | 0 errors, 334 / 276 mV |
| 1.95 V, 125 C (4) | 0 errors, 277 / 294 mV | 0 errors, 275 / 391 mV | 0 errors, 335 / 524 mV | (own) |

### ff

| calibrated at (code) | read at 1.6 V, -40 C | read at 1.6 V, 125 C | read at 1.95 V, -40 C | read at 1.95 V, 125 C |
|---|---|---|---|---|
| 1.6 V, -40 C (4) | (own) | 0 errors, 272 / 483 mV | 0 errors, 331 / 372 mV | 0 errors, 329 / 544 mV |
| 1.6 V, 125 C (4) | 0 errors, 274 / 130 mV | (own) | 0 errors, 331 / 372 mV | 0 errors, 329 / 544 mV |
| 1.95 V, -40 C (4) | 0 errors, 274 / 130 mV | 0 errors, 272 / 483 mV | (own) | 0 errors, 329 / 544 mV |
| 1.95 V, 125 C (3) | 0 errors, 274 / -113 mV | 0 errors, 272 / 123 mV | 0 errors, 331 / 72 mV | (own) |

### sf

| calibrated at (code) | read at 1.6 V, -40 C | read at 1.6 V, 125 C | read at 1.95 V, -40 C | read at 1.95 V, 125 C |
|---|---|---|---|---|
| 1.6 V, -40 C (2) | (own) | 0 errors, 273 / 274 mV | 0 errors, 332 / 397 mV | 0 errors, 330 / 413 mV |
| 1.6 V, 125 C (3) | 0 errors, 274 / 488 mV | (own) | 0 errors, 332 / 624 mV | 0 errors, 331 / 622 mV |
| 1.95 V, -40 C (3) | 0 errors, 274 / 488 mV | 0 errors, 273 / 501 mV | (own) | 0 errors, 331 / 622 mV |
| 1.95 V, 125 C (3) | 0 errors, 274 / 488 mV | 0 errors, 273 / 501 mV | 0 errors, 332 / 624 mV | (own) |

### fs

| calibrated at (code) | read at 1.6 V, -40 C | read at 1.6 V, 125 C | read at 1.95 V, -40 C | read at 1.95 V, 125 C |
|---|---|---|---|---|
| 1.6 V, -40 C (3) | (own) | 0 errors, 276 / 101 mV | 0 errors, 335 / 224 mV | 0 errors, 334 / 236 mV |
| 1.6 V, 125 C (4) | 0 errors, 277 / 196 mV | (own) | 0 errors, 334 / 309 mV | 0 errors, 334 / 488 mV |
| 1.95 V, -40 C (3) | 0 errors, 278 / 66 mV | 0 errors, 276 / 101 mV | (own) | 0 errors, 334 / 236 mV |
| 1.95 V, 125 C (3) | 0 errors, 278 / 66 mV | 0 errors, 276 / 101 mV | 0 errors, 335 / 224 mV | (own) |

## Result

All 60 cross reads were free of errors. The smallest read-1 margin was 272 mV and the smallest read-0 margin -113 mV.
