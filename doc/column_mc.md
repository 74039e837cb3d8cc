# Column mismatch run

One data column (the drawn column's extraction) and the replica column (schematic), with mismatch on every cell and latch of both, read as the macro reads them. Each sample runs the controller's trim search on the replica (the shortest code that reads rows 0 and 1, plus one) and then reads a 1 among rows holding 0 and a 0 in the data column at that code. The other 15 columns are carried as loads, with the drawn column's extracted wire on SAE, PREB and the wordlines. The bench is benches/column.sp and the configuration mc/column_mc.toml; `make column-mc` runs it at tt, ss and fs with 30 fixed-seed samples each. At about 2.5 minutes of CPU a sample the whole run is about 225 CPU minutes, so it stays out of CI.

## What has run

`make column-mc` (`signoff sim mc/column_mc.toml column_mc -j 3`) ran the 30 samples at each of tt, ss and fs on 2026-12-25 between 20:42 and 22:00 UTC, on the tree of commit 0b2f41d (the other 15 columns' loads from benches/other_columns.sp, trtol=3). Every sample ran to the end and none raised CAL_FAIL. These runs came before the wordline drivers' pull-ups were split in two (design review, DR30), which changes the kit's bin of those devices and mends a weak ff model; they have not been run again since.

| corner | samples | errors | calibrated code | worst read-of-1 margin (mV) | worst read-of-0 margin (mV) |
|---|---|---|---|---|---|
| tt | 30 | 0 | 3 (18 samples), 4 (12) | 297 | 86 |
| ss | 30 | 0 | 3 (11), 4 (17), 5 (2) | 270 | -98 |
| fs | 30 | 0 | 3 (2), 4 (21), 5 (7) | 265 | -49 |

The margins are the smallest distance of RBL from VREF, on the right side, from SAE at half the supply until the latch has decided. Every read of 1 keeps at least 265 mV, above the 161 mV (4 times the latch's 40 mV offset sigma) that the read-of-1 rows ask for. A read of 0 is still falling fast at SAE, and the latch's own kickback pulls its RBL further down, so the read-of-0 margin is taken at SAE and is negative in reads that still decide correctly (ss sample 1 at code 3, -98 mV). The printed row column_mc_margin (the smaller of the two, at least 161 mV) is therefore missed in 28 of the 90 samples, at all three corners; it is a stretch row and gates nothing. The samples whose read-of-0 margin is negative are those that calibrated to code 3, one code shorter than most, so at the weakest samples the read of 0 rests on the replica tracking the data column more than on margin at SAE.

At about 2.5 minutes of CPU a sample under load the whole run is about 225 CPU minutes, so it stays a make target outside CI.
