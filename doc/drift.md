# Drift cross-check

Canter calibrates at every wake-up and then keeps its code for as long as it stays awake, while the supply and the temperature may move anywhere in 1.6 to 1.95 V and -40 to 125 C. For each process corner we take the code that the controller's rule picks at each of the four supply and temperature extremes and read the data column with it at the other three. Every one of those reads must be free of errors.

The runs use the column bench (benches/column.sp) with `sweep = 1`, which reads the replica and the data column at all eight codes in one run. The code calibrated at an extreme is the first code at which the replica reads rows 0 and 1, plus one, as in the controller. A read at another extreme with that code is the same transient as in the sweep there, because every code starts from its own operating point. The data column reads a 1 among rows holding 0 and a 0, and each margin is the smallest distance of RBL from VREF, on the right side, from SAE at half the supply until the latch has decided. In a read of 0 the RBL is still falling fast at SAE, helped by the latch's own kickback, so that margin is taken at SAE and can be negative in a read that is still correct. The errors decide the check.

## How it was run

`make drift` (scripts/drift.py) ran 20 of 20 sweeps (5 corners, 4 extremes each) with nominal devices, on the netlists that signoff/canter.toml selected at the time. The sweeps finished between 2026-12-26 01:30 and 02:04 UTC.

## Calibrated codes

The netlist column is a hash of the cells and subcircuits that each corner's sweeps simulated, so runs on different versions of the circuits can be told apart.

| corner | 1.6 V, -40 C | 1.6 V, 125 C | 1.95 V, -40 C | 1.95 V, 125 C | netlist |
|---|---|---|---|---|---|
| tt | 3 | 3 | 4 | 4 | 378ad70a |
| ss | 4 | 4 | 4 | 4 | 378ad70a |
| ff | 3 | 3 | 4 | 4 | 378ad70a |
| sf | 3 | 3 | 3 | 3 | 378ad70a |
| fs | 3 | 4 | 4 | 4 | 378ad70a |

## Cross-check

Each cell gives the errors of the two data reads and the read-1 and read-0 margins in mV, with the code calibrated at the row's extreme read at the column's extreme. Where a read fails, the codes short is how many more codes the data column needed there.

### tt

| calibrated at (code) | read at 1.6 V, -40 C | read at 1.6 V, 125 C | read at 1.95 V, -40 C | read at 1.95 V, 125 C |
|---|---|---|---|---|
| 1.6 V, -40 C (3) | (own) | 0 errors, 270 / 105 mV | 0 errors, 329 / 156 mV | 0 errors, 325 / 251 mV |
| 1.6 V, 125 C (3) | 0 errors, 274 / 72 mV | (own) | 0 errors, 329 / 156 mV | 0 errors, 325 / 251 mV |
| 1.95 V, -40 C (4) | 0 errors, 273 / 334 mV | 0 errors, 269 / 481 mV | (own) | 0 errors, 325 / 686 mV |
| 1.95 V, 125 C (4) | 0 errors, 273 / 334 mV | 0 errors, 269 / 481 mV | 0 errors, 329 / 584 mV | (own) |

### ss

| calibrated at (code) | read at 1.6 V, -40 C | read at 1.6 V, 125 C | read at 1.95 V, -40 C | read at 1.95 V, 125 C |
|---|---|---|---|---|
| 1.6 V, -40 C (4) | (own) | 0 errors, 271 / 337 mV | 0 errors, 331 / 401 mV | 0 errors, 328 / 526 mV |
| 1.6 V, 125 C (4) | 0 errors, 276 / 126 mV | (own) | 0 errors, 331 / 401 mV | 0 errors, 328 / 526 mV |
| 1.95 V, -40 C (4) | 0 errors, 276 / 126 mV | 0 errors, 271 / 337 mV | (own) | 0 errors, 328 / 526 mV |
| 1.95 V, 125 C (4) | 0 errors, 276 / 126 mV | 0 errors, 271 / 337 mV | 0 errors, 331 / 401 mV | (own) |

### ff

| calibrated at (code) | read at 1.6 V, -40 C | read at 1.6 V, 125 C | read at 1.95 V, -40 C | read at 1.95 V, 125 C |
|---|---|---|---|---|
| 1.6 V, -40 C (3) | (own) | 0 errors, 266 / 182 mV | 0 errors, 325 / 198 mV | 0 errors, 320 / 361 mV |
| 1.6 V, 125 C (3) | 0 errors, 271 / 56 mV | (own) | 0 errors, 325 / 198 mV | 0 errors, 320 / 361 mV |
| 1.95 V, -40 C (4) | 0 errors, 271 / 376 mV | 0 errors, 266 / 572 mV | (own) | 0 errors, 320 / 769 mV |
| 1.95 V, 125 C (4) | 0 errors, 271 / 376 mV | 0 errors, 266 / 572 mV | 0 errors, 326 / 548 mV | (own) |

### sf

| calibrated at (code) | read at 1.6 V, -40 C | read at 1.6 V, 125 C | read at 1.95 V, -40 C | read at 1.95 V, 125 C |
|---|---|---|---|---|
| 1.6 V, -40 C (3) | (own) | 0 errors, 268 / 343 mV | 0 errors, 328 / 350 mV | 0 errors, 324 / 579 mV |
| 1.6 V, 125 C (3) | 0 errors, 273 / 211 mV | (own) | 0 errors, 328 / 350 mV | 0 errors, 324 / 579 mV |
| 1.95 V, -40 C (3) | 0 errors, 273 / 211 mV | 0 errors, 268 / 343 mV | (own) | 0 errors, 324 / 579 mV |
| 1.95 V, 125 C (3) | 0 errors, 273 / 211 mV | 0 errors, 268 / 343 mV | 0 errors, 328 / 350 mV | (own) |

### fs

| calibrated at (code) | read at 1.6 V, -40 C | read at 1.6 V, 125 C | read at 1.95 V, -40 C | read at 1.95 V, 125 C |
|---|---|---|---|---|
| 1.6 V, -40 C (3) | (own) | 0 errors, 270 / -54 mV | 0 errors, 330 / 142 mV | 0 errors, 327 / 133 mV |
| 1.6 V, 125 C (4) | 0 errors, 274 / 168 mV | (own) | 0 errors, 330 / 333 mV | 0 errors, 327 / 523 mV |
| 1.95 V, -40 C (4) | 0 errors, 274 / 168 mV | 0 errors, 270 / 290 mV | (own) | 0 errors, 327 / 523 mV |
| 1.95 V, 125 C (4) | 0 errors, 274 / 168 mV | 0 errors, 270 / 290 mV | 0 errors, 330 / 333 mV | (own) |

## Result

All 60 cross reads were free of errors. The smallest read-1 margin was 266 mV and the smallest read-0 margin -54 mV.
