# Column mismatch run

One data column and the replica column, both from their drawn layouts' extractions, with mismatch on every cell and latch of both, read as the macro reads them. Each sample runs the controller's trim search on its own replica (the shortest code that reads rows 0 and 1, plus one) and then reads a 1 among rows holding 0 and a 0 in the data column at that code. The other 15 columns are carried as loads, with the drawn column's extracted wire on SAE, PREB and the wordlines. The bench is benches/column.sp and the configuration mc/column_mc.toml; `make column-mc` runs it at tt, ss and fs with 30 fixed-seed samples each. The run below took about 490 minutes of summed run time, six samples at a time, so it stays out of CI.

## On the column at the cell's pitch

`signoff sim mc/column_mc.toml column_mc --corner fs -j 6 --out build/column_mc_fs` ran the 30 samples at fs on 2026-12-27 between 00:33 and 01:01 UTC, on the circuits of the clean-clone CI of d9da18e (the cell at its own 5.77 um pitch, the data RBL's 2.3 um MIM, the replica's 2.9 x 6.0 um MIM, the retuned delay line with its 13.44/6.72 driver). tt and ss have not been run on these circuits: the session's time ran out. Every sample ran to the end and none raised CAL_FAIL.

| corner | samples | errors | calibrated code | worst read-of-1 margin (mV) | worst read-of-0 margin at SAE (mV) | samples with the RBL of a read of 0 above VREF at SAE |
|---|---|---|---|---|---|---|
| fs | 30 | 0 | 3 (6 samples), 4 (24) | 156 | -196 | 6 |

The six samples whose read of 0 had its RBL above VREF at SAE are the six that calibrated to code 3, and each read right. The row column_mc_margin (161 mV, stretch) is missed in 22 of the 30, as before it gates nothing. Beside it, `make model-sweep` on the same circuits (doc/model_die.csv) calibrates to code 4 at fs and gives 0.50 ppm of dies with a bit that reads wrong (band 0.024 to 9.3 ppm), over the 0.25 ppm of row model_die_fail; thirty samples with no failure cannot confirm or refute a figure of that size.

The sections below were run on the column drawn at the latch row's 15.12 um pitch.

## What has run

`make column-mc JOBS=6` (`signoff sim mc/column_mc.toml column_mc -j 6`) ran the 30 samples at each of tt, ss and fs on 2026-12-26 between 16:20 and 17:44 UTC, on the tree committed as 13d54dd, whose circuits are those of the clean-clone CI of daafc67 (mirrored latch with the 4/0.15 input pair, drawn replica, 6.72/3.36 SAE driver). Every sample ran to the end and none raised CAL_FAIL.

| corner | samples | errors | calibrated code | worst read-of-1 margin (mV) | worst read-of-0 margin at SAE (mV) | samples with the RBL of a read of 0 above VREF at SAE |
|---|---|---|---|---|---|---|
| tt | 30 | 0 | 2 (4 samples), 3 (21), 4 (5) | 248 | -232 | 19 |
| ss | 30 | 0 | 3 (10), 4 (17), 5 (3) | 234 | -232 | 15 |
| fs | 30 | 0 | 3 (9), 4 (19), 5 (2) | 224 | -182 | 9 |

The margins are the distance of RBL from VREF, on the right side, from SAE at half the supply until the latch has decided, with both ends of that window interpolated (design review, DR38). Every read of 1 keeps at least 224 mV, against the 39 mV of the read1_margin row (4 sigma of the drawn latch's offset plus the neighbour droop). The read of 0 is still falling fast at SAE's midpoint, and in every sample that calibrated one code shorter than most at its corner (all 4 at code 2 at tt, all 10 at code 3 at ss, all 9 at code 3 at fs) its RBL was still above VREF there, by up to 232 mV. Those reads came out right because the latch's tail conducts before SAE's midpoint and its outputs split 0.3 to 0.6 ns after it, when the RBL is far below VREF, and because the replica, which carries the same drawn latch, calibrated on that same behaviour. The printed stretch row column_mc_margin (the smaller of the two margins, at least 161 mV) is therefore missed in 62 of the 90 samples; it gates nothing.

## Beside the model

The model bench (`make model-sweep` on commit 3b7f6dc, the same circuits, doc/model_die.csv) gives the share of dies with a bit that reads wrong at the code that the die calibrates to:

| corner | model's calibrated code | dies with a failing bit, model (ppm, 90 % band) | column_mc codes | column_mc errors | worst read-of-1 margin (mV) |
|---|---|---|---|---|---|
| tt | 3 | 1.4 x 10^-7 (7 x 10^-10 to 2 x 10^-5) | 2 to 4 | 0 of 60 reads | 248 |
| ss | 3 | 0.127 (0.006 to 2.4) | 3 to 5 | 0 of 60 reads | 234 |
| fs | 4 | 2.16 (0.16 to 25) | 3 to 5 | 0 of 60 reads | 224 |

The two agree in what they can both see: no sample failed, and the codes that the model picks sit inside the spread of column_mc's codes. Thirty samples with no failure bound the failing share only to 7.4 % of samples (90 % one-sided), so column_mc cannot confirm the model's ppm figures; it shows that the replica's own mismatch spreads the calibrated code over three codes at every corner, which the model's die figure takes in.
