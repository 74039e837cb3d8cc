* ctrl_cosim: calibration controller co-simulated through the interface

* the supply node must not be called vdd: on an X line of 100 nodes or more ngspice reads
* a node that shares its name with a parameter as that parameter, and the cells float
vsup supply 0 {vdd}

* clock and reset
* Two pulse trains in series, so the clock can stop low while the macro sleeps and start again.
vclk clk_first 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n 20)
vclk_again clk_src clk_first pulse(0 {vdd} 525n 100p 100p 9.9n 20n 40)
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 30n 0 30.1n {vdd} 450n {vdd} 450.1n 0 530n 0 530.1n {vdd})
rrst rst_src rst_n 1k

* static user pins and array outputs
vuser user_src 0 0
ruser user_src user_low 1k

* replica stand-in
* REP_Q follows the launched row address, so row 0 reads 0, row 1 reads 1 and code 0 passes.
* On the second wake, force high makes row 0 read 1, so every code fails.
vforce force_src 0 pwl(0 0 500n 0 500.1n {vdd})
rforce force_src force 1k
xstandin ai0 force 0 0 supply supply c_rep_q sky130_fd_sc_hd__or2_1

xdut clk rst_n user_low user_low user_low user_low user_low user_low
+ user_low user_low user_low user_low user_low user_low user_low user_low
+ user_low user_low user_low user_low user_low user_low user_low user_low
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ ready cal_fail code0 code1 code2
+ c_clk c_rst_n c_awake c_ready c_cal_fail c_code0 c_code1 c_code2 c_cal_re c_cal_row
+ user_low user_low user_low user_low user_low user_low user_low user_low
+ user_low user_low user_low user_low user_low user_low user_low user_low
+ ai0 ai1 ai2 ai3 re_i we_i
+ di0 di1 di2 di3 di4 di5 di6 di7 di8 di9 di10 di11 di12 di13 di14 di15
+ code_i0 code_i1 code_i2 awake supply 0 canter_interface

* controller
* clock and reset cross at one threshold. With a band, a timestep inside it gives 0, x, 1, and
* Icarus takes both steps as rising edges, so the controller would count some clock edges twice.
.model canter_adc_edge adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model canter_adc adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=1p fall_delay=1p)
.model canter_ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/canter_ctrl.vvp"]
.model canter_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
actrl_edge [c_clk c_rst_n] [d_clk d_rst_n] canter_adc_edge
actrl_in [c_rep_q] [d_rep_q] canter_adc
actrl [d_clk d_rst_n d_rep_q] [d_awake d_ready d_cal_fail d_code2 d_code1 d_code0 d_cal_re d_cal_row] canter_ctrl_model
actrl_out [d_awake d_ready d_cal_fail d_code2 d_code1 d_code0 d_cal_re d_cal_row] [c_awake c_ready c_cal_fail c_code2 c_code1 c_code0 c_cal_re c_cal_row] canter_dac

* loads
* pins see 20 fF outside, the periphery inputs a few kit gates each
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
cready ready 0 20f
ccalfail cal_fail 0 20f
ccode0 code0 0 20f
ccode1 code1 0 20f
ccode2 code2 0 20f
cai1 ai1 0 5f
cai2 ai2 0 5f
cai3 ai3 0 5f
cre re_i 0 5f
cwe we_i 0 5f
cdi0 di0 0 5f
cdi1 di1 0 5f
cdi2 di2 0 5f
cdi3 di3 0 5f
cdi4 di4 0 5f
cdi5 di5 0 5f
cdi6 di6 0 5f
cdi7 di7 0 5f
cdi8 di8 0 5f
cdi9 di9 0 5f
cdi10 di10 0 5f
cdi11 di11 0 5f
cdi12 di12 0 5f
cdi13 di13 0 5f
cdi14 di14 0 5f
cdi15 di15 0 5f
ccodei0 code_i0 0 10f
ccodei1 code_i1 0 10f
ccodei2 code_i2 0 10f
cawake awake 0 10f

.tran 0.1n 1200n

* calibration
.meas tran t_clk1 when v(clk)={vdd/2} rise=1
.meas tran t_clk2 when v(clk)={vdd/2} rise=2
.meas tran t_wake when v(rst_n)={vdd/2} rise=1
.meas tran t_ready when v(ready)={vdd/2} rise=1
.meas tran cal_cycles param='floor((t_ready - t_clk1) / (t_clk2 - t_clk1)) - ceil((t_wake - t_clk1) / (t_clk2 - t_clk1)) + 1'

* code and flag with the clock stopped low, so the code latches are open
.meas tran code0_v find v(code0) at=430n
.meas tran code1_v find v(code1) at=430n
.meas tran code2_v find v(code2) at=430n
.meas tran cal_fail_v find v(cal_fail) at=430n
.meas tran code param='(code0_v > vdd/2 ? 1 : 0) + (code1_v > vdd/2 ? 2 : 0) + (code2_v > vdd/2 ? 4 : 0)'
.meas tran cal_fail param='cal_fail_v > vdd/2 ? 1 : 0'

* sleep with the clock stopped
.meas tran t_sleep when v(rst_n)={vdd/2} fall=1
.meas tran t_awake_fall when v(awake)={vdd/2} fall=1
.meas tran awake_fall_ns param='(t_awake_fall - t_sleep) * 1e9'
.meas tran awake_after_sleep_v find v(awake) at=500n

* second wake with a replica that never reads correctly
.meas tran t_again when v(clk)={vdd/2} rise=21
.meas tran t_wake_again when v(rst_n)={vdd/2} rise=2
.meas tran t_ready_again when v(ready)={vdd/2} rise=2
.meas tran fail_cal_cycles param='floor((t_ready_again - t_again) / (t_clk2 - t_clk1)) - ceil((t_wake_again - t_again) / (t_clk2 - t_clk1)) + 1'
.meas tran fail_code0_v find v(code0) at=1190n
.meas tran fail_code1_v find v(code1) at=1190n
.meas tran fail_code2_v find v(code2) at=1190n
.meas tran fail_cal_fail_v find v(cal_fail) at=1190n
.meas tran fail_code param='(fail_code0_v > vdd/2 ? 1 : 0) + (fail_code1_v > vdd/2 ? 2 : 0) + (fail_code2_v > vdd/2 ? 4 : 0)'
.meas tran fail_cal_fail param='fail_cal_fail_v > vdd/2 ? 1 : 0'

.save v(clk) v(rst_n) v(ready) v(cal_fail) v(code0) v(code1) v(code2) v(awake) v(c_rep_q)

.control
set num_threads=1
.endc

.end
