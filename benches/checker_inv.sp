Canter checker_inv: calibration, inverse checkerboard written to 16 words and read back
.param inverse=1
acase1 d_case1 bench_low
acase0 d_case0 bench_high
.include benches/checker_common.sp
.end
