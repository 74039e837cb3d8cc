# Column mismatch run

One data column (the drawn column's extraction) and the replica column (schematic), with mismatch on every cell and latch of both, read as the macro reads them. Each sample runs the controller's trim search on the replica (the shortest code that reads rows 0 and 1, plus one) and then reads a 1 among rows holding 0 and a 0 in the data column at that code. The other 15 columns are carried as loads, with the drawn column's extracted wire on SAE, PREB and the wordlines. The bench is benches/column.sp and the configuration mc/column_mc.toml; `make column-mc` runs it at tt, ss and fs with 30 fixed-seed samples each. At about 2.5 minutes of CPU a sample the whole run is about 225 CPU minutes, so it stays out of CI.

## What has run

`signoff sim mc/column_mc.toml column_mc --corner tt -j 4` ran the 30 samples at tt on 2026-12-25 (16:00 to 16:20 UTC), on the tree of the commit that adds this file. ss and fs have not been run yet.

| corner | samples | errors | calibrated code | worst read-of-1 margin (mV) | worst read-of-0 margin (mV) |
|---|---|---|---|---|---|
| tt | 30 | 0 | 3 (19 samples), 4 (11) | 298 | 101 |

The margins are the smallest distance of RBL from VREF, on the right side, from SAE at half the supply until the latch has decided. The worst of the two over the 30 samples is 101 mV, under the 161 mV (4 times the latch's 40 mV offset sigma) that the read-of-1 row asks for, which is why the printed row column_mc_margin is missed at tt. With an offset sigma of 40 mV, 101 mV is 2.5 sigma of one latch, so reads of 0 at the weakest samples rest on the replica tracking the data column more than on margin.
