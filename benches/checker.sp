Canter checker: calibration, checkerboard written to 16 words and read back
.param inverse=0
acase1 d_case1 bench_low
acase0 d_case0 bench_low
.include benches/checker_common.sp
.end
