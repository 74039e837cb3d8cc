* delay line: SAE delay of all eight codes

vsup vdd 0 {vdd}

* input edge, 100 ps source through 1 kOhm into one kit buffer per line
vin src 0 pulse(0 {vdd} 1n 100p 100p 6n 20n)
rin src inr 1k
xbuf0 inr 0 0 vdd vdd in0 sky130_fd_sc_hd__buf_2
xbuf1 inr 0 0 vdd vdd in1 sky130_fd_sc_hd__buf_2
xbuf2 inr 0 0 vdd vdd in2 sky130_fd_sc_hd__buf_2
xbuf3 inr 0 0 vdd vdd in3 sky130_fd_sc_hd__buf_2
xbuf4 inr 0 0 vdd vdd in4 sky130_fd_sc_hd__buf_2
xbuf5 inr 0 0 vdd vdd in5 sky130_fd_sc_hd__buf_2
xbuf6 inr 0 0 vdd vdd in6 sky130_fd_sc_hd__buf_2
xbuf7 inr 0 0 vdd vdd in7 sky130_fd_sc_hd__buf_2

* code ties and lines
xtie0 0 0 vdd vdd hi0 lo0 sky130_fd_sc_hd__conb_1
xdly0 in0 lo0 lo0 lo0 sae0 vdd 0 canter_delay_line
xtie1 0 0 vdd vdd hi1 lo1 sky130_fd_sc_hd__conb_1
xdly1 in1 hi1 lo1 lo1 sae1 vdd 0 canter_delay_line
xtie2 0 0 vdd vdd hi2 lo2 sky130_fd_sc_hd__conb_1
xdly2 in2 lo2 hi2 lo2 sae2 vdd 0 canter_delay_line
xtie3 0 0 vdd vdd hi3 lo3 sky130_fd_sc_hd__conb_1
xdly3 in3 hi3 hi3 lo3 sae3 vdd 0 canter_delay_line
xtie4 0 0 vdd vdd hi4 lo4 sky130_fd_sc_hd__conb_1
xdly4 in4 lo4 lo4 hi4 sae4 vdd 0 canter_delay_line
xtie5 0 0 vdd vdd hi5 lo5 sky130_fd_sc_hd__conb_1
xdly5 in5 hi5 lo5 hi5 sae5 vdd 0 canter_delay_line
xtie6 0 0 vdd vdd hi6 lo6 sky130_fd_sc_hd__conb_1
xdly6 in6 lo6 hi6 hi6 sae6 vdd 0 canter_delay_line
xtie7 0 0 vdd vdd hi7 lo7 sky130_fd_sc_hd__conb_1
xdly7 in7 hi7 hi7 hi7 sae7 vdd 0 canter_delay_line

* SAE load of the macro: 17 latch clocks (about 4 fF each), the drawn columns' SAE wire (13.5 fF
* each, extracted) and the tree's wire (30 fF), about 315 fF
csae0 sae0 0 315f
csae1 sae1 0 315f
csae2 sae2 0 315f
csae3 sae3 0 315f
csae4 sae4 0 315f
csae5 sae5 0 315f
csae6 sae6 0 315f
csae7 sae7 0 315f

.save v(in0) v(sae0) v(in1) v(sae1) v(in2) v(sae2) v(in3) v(sae3) v(in4) v(sae4) v(in5) v(sae5) v(in6) v(sae6) v(in7) v(sae7)
.tran 5p 12n

* delays, each target searched only after its own input edge
.meas tran tr0 trig v(in0) val={vdd/2} rise=1 targ v(sae0) val={vdd/2} td=1n rise=1
.meas tran tf0 trig v(in0) val={vdd/2} fall=1 targ v(sae0) val={vdd/2} td=6n fall=1
.meas tran tr1 trig v(in1) val={vdd/2} rise=1 targ v(sae1) val={vdd/2} td=1n rise=1
.meas tran tf1 trig v(in1) val={vdd/2} fall=1 targ v(sae1) val={vdd/2} td=6n fall=1
.meas tran tr2 trig v(in2) val={vdd/2} rise=1 targ v(sae2) val={vdd/2} td=1n rise=1
.meas tran tf2 trig v(in2) val={vdd/2} fall=1 targ v(sae2) val={vdd/2} td=6n fall=1
.meas tran tr3 trig v(in3) val={vdd/2} rise=1 targ v(sae3) val={vdd/2} td=1n rise=1
.meas tran tf3 trig v(in3) val={vdd/2} fall=1 targ v(sae3) val={vdd/2} td=6n fall=1
.meas tran tr4 trig v(in4) val={vdd/2} rise=1 targ v(sae4) val={vdd/2} td=1n rise=1
.meas tran tf4 trig v(in4) val={vdd/2} fall=1 targ v(sae4) val={vdd/2} td=6n fall=1
.meas tran tr5 trig v(in5) val={vdd/2} rise=1 targ v(sae5) val={vdd/2} td=1n rise=1
.meas tran tf5 trig v(in5) val={vdd/2} fall=1 targ v(sae5) val={vdd/2} td=6n fall=1
.meas tran tr6 trig v(in6) val={vdd/2} rise=1 targ v(sae6) val={vdd/2} td=1n rise=1
.meas tran tf6 trig v(in6) val={vdd/2} fall=1 targ v(sae6) val={vdd/2} td=6n fall=1
.meas tran tr7 trig v(in7) val={vdd/2} rise=1 targ v(sae7) val={vdd/2} td=1n rise=1
.meas tran tf7 trig v(in7) val={vdd/2} fall=1 targ v(sae7) val={vdd/2} td=6n fall=1
.meas tran d0_ps param='tr0*1e12'
.meas tran d1_ps param='tr1*1e12'
.meas tran d2_ps param='tr2*1e12'
.meas tran d3_ps param='tr3*1e12'
.meas tran d4_ps param='tr4*1e12'
.meas tran d5_ps param='tr5*1e12'
.meas tran d6_ps param='tr6*1e12'
.meas tran d7_ps param='tr7*1e12'
.meas tran s0 param='tr1-tr0'
.meas tran s1 param='tr2-tr1'
.meas tran s2 param='tr3-tr2'
.meas tran s3 param='tr4-tr3'
.meas tran s4 param='tr5-tr4'
.meas tran s5 param='tr6-tr5'
.meas tran s6 param='tr7-tr6'
.meas tran step_min_ps param='1e12*min(min(min(s0,s1),min(s2,s3)),min(min(s4,s5),s6))'
.meas tran step_max_ps param='1e12*max(max(max(s0,s1),max(s2,s3)),max(max(s4,s5),s6))'
.meas tran fall_max_ps param='1e12*max(max(max(tf0,tf1),max(tf2,tf3)),max(max(tf4,tf5),max(tf6,tf7)))'

.control
set num_threads=1
.endc
.end
