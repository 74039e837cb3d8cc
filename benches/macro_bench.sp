* whole-macro testbench: the macro, its pin loads and the vector driver; the deck sets the driver's case

.include spice/canter_cell8t.sp
.include spice/canter_column.sp
.include spice/canter_replica_column.sp
.include spice/canter.sp

* supply and clock
vsup vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 5n 0.1n 0.1n 9.9n 20n)
rclk clk_src clk 50

* bench driver
* Icarus holds one simulation a process and the controller has it, so the driver is a Verilator
* model. d_cosim instances need distinct irreversible values, else ngspice crashes.
.model bench_low d_pulldown
.model bench_high d_pullup
.model bench_sense adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model bench_driver d_cosim simulation="$ROOT/build/rtl/canter_driver.so" delay=10p irreversible=2
.model bench_pins dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
asense [clk ready] [d_clk d_ready] bench_sense
adriver [d_clk d_ready d_case1 d_case0]
+ [d_rst_n d_en d_we d_a3 d_a2 d_a1 d_a0 d_d15 d_d14 d_d13 d_d12 d_d11 d_d10 d_d9 d_d8 d_d7 d_d6 d_d5 d_d4 d_d3 d_d2 d_d1 d_d0
+  d_read d_done d_e15 d_e14 d_e13 d_e12 d_e11 d_e10 d_e9 d_e8 d_e7 d_e6 d_e5 d_e4 d_e3 d_e2 d_e1 d_e0] bench_driver
apins [d_rst_n d_en d_we d_a3 d_a2 d_a1 d_a0 d_d15 d_d14 d_d13 d_d12 d_d11 d_d10 d_d9 d_d8 d_d7 d_d6 d_d5 d_d4 d_d3 d_d2 d_d1 d_d0]
+ [rst_src en_src we_src a3_src a2_src a1_src a0_src d15_src d14_src d13_src d12_src d11_src d10_src d9_src d8_src
+  d7_src d6_src d5_src d4_src d3_src d2_src d1_src d0_src] bench_pins
achecks [d_read d_done d_e15 d_e14 d_e13 d_e12 d_e11 d_e10 d_e9 d_e8 d_e7 d_e6 d_e5 d_e4 d_e3 d_e2 d_e1 d_e0]
+ [read done exp15 exp14 exp13 exp12 exp11 exp10 exp9 exp8 exp7 exp6 exp5 exp4 exp3 exp2 exp1 exp0] bench_pins

* source resistors into the pins
rrst rst_src rst_n 1k
ren en_src en 1k
rwe we_src we 1k
ra0 a0_src a0 1k
ra1 a1_src a1 1k
ra2 a2_src a2 1k
ra3 a3_src a3 1k
rd0 d0_src d0 1k
rd1 d1_src d1 1k
rd2 d2_src d2 1k
rd3 d3_src d3 1k
rd4 d4_src d4 1k
rd5 d5_src d5 1k
rd6 d6_src d6 1k
rd7 d7_src d7 1k
rd8 d8_src d8 1k
rd9 d9_src d9 1k
rd10 d10_src d10 1k
rd11 d11_src d11 1k
rd12 d12_src d12 1k
rd13 d13_src d13 1k
rd14 d14_src d14 1k
rd15 d15_src d15 1k

xdut clk rst_n en we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 ready cal_fail code0 code1 code2 vdd 0 canter

* pin loads
cq0 q0 0 20f
cq1 q1 0 20f
cq2 q2 0 20f
cq3 q3 0 20f
cq4 q4 0 20f
cq5 q5 0 20f
cq6 q6 0 20f
cq7 q7 0 20f
cq8 q8 0 20f
cq9 q9 0 20f
cq10 q10 0 20f
cq11 q11 0 20f
cq12 q12 0 20f
cq13 q13 0 20f
cq14 q14 0 20f
cq15 q15 0 20f
cready ready 0 5f
ccal_fail cal_fail 0 5f
ccode0 code0 0 5f
ccode1 code1 0 5f
ccode2 code2 0 5f

.save v(clk) v(rst_n) v(en) v(ready) v(cal_fail) v(code0) v(code1) v(code2) v(read) v(done) i(vsup)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(exp0) v(exp1) v(exp2) v(exp3) v(exp4) v(exp5) v(exp6) v(exp7) v(exp8) v(exp9) v(exp10) v(exp11) v(exp12) v(exp13) v(exp14) v(exp15)
