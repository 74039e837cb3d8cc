* timing block with the decoder and delay line it drives

vsup vdd 0 {vdd}

* clock, 50 MHz, first rise at 10 ns
vclk clksrc 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclk clksrc clk 1k
xick clk 0 0 vdd vdd ck sky130_fd_sc_hd__clkbuf_2

* Cycles: read row 0 at 10 ns, read row 15 at 30 ns, write row 5 at 50 ns,
* read row 10 at 70 ns, read row 0 at 90 ns. AWAKE falls at 95 ns while
* WLEN_R is high.
va0d a0dsrc 0 pwl(0n 0 25n 0 25.1n {vdd} 65n {vdd} 65.1n 0)
ra0d a0dsrc a0d 1k
va1d a1dsrc 0 pwl(0n 0 25n 0 25.1n {vdd} 45n {vdd} 45.1n 0 65n 0 65.1n {vdd} 85n {vdd} 85.1n 0)
ra1d a1dsrc a1d 1k
va2d a2dsrc 0 pwl(0n 0 25n 0 25.1n {vdd} 65n {vdd} 65.1n 0)
ra2d a2dsrc a2d 1k
va3d a3dsrc 0 pwl(0n 0 25n 0 25.1n {vdd} 45n {vdd} 45.1n 0 65n 0 65.1n {vdd} 85n {vdd} 85.1n 0)
ra3d a3dsrc a3d 1k
vred redsrc 0 pwl(0n 0 5n 0 5.1n {vdd} 45n {vdd} 45.1n 0 65n 0 65.1n {vdd})
rred redsrc red 1k
vwed wedsrc 0 pwl(0n 0 45n 0 45.1n {vdd} 65n {vdd} 65.1n 0)
rwed wedsrc wed 1k
vawake awsrc 0 pwl(0 0 2n 0 2.1n {vdd} 95n {vdd} 95.1n 0)
rawake awsrc aw 1k
xiaw aw 0 0 vdd vdd awake sky130_fd_sc_hd__buf_2

* interface flops
xfa0 ck a0d 0 0 vdd vdd a0 sky130_fd_sc_hd__dfxtp_1
xfa1 ck a1d 0 0 vdd vdd a1 sky130_fd_sc_hd__dfxtp_1
xfa2 ck a2d 0 0 vdd vdd a2 sky130_fd_sc_hd__dfxtp_1
xfa3 ck a3d 0 0 vdd vdd a3 sky130_fd_sc_hd__dfxtp_1
xfre ck red vdd 0 0 vdd vdd re sky130_fd_sc_hd__dfrtp_1
xfwe ck wed vdd 0 0 vdd vdd we sky130_fd_sc_hd__dfrtp_1

xdut clk awake re we preb wlen_r wlen_w dly_in vdd 0 canter_timing

* loads: decoder, delay line at code 3, 17 precharge devices
xdec a0 a1 a2 a3 wlen_r wlen_w rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 vdd 0 canter_row_decoder
xtie 0 0 vdd vdd hi lo sky130_fd_sc_hd__conb_1
xdel dly_in hi hi lo sae vdd 0 canter_delay_line
csae sae 0 81f
xpre0 preb rbl0 vdd canter_precharge
crbl0 rbl0 0 20f
xpre1 preb rbl1 vdd canter_precharge
crbl1 rbl1 0 20f
xpre2 preb rbl2 vdd canter_precharge
crbl2 rbl2 0 20f
xpre3 preb rbl3 vdd canter_precharge
crbl3 rbl3 0 20f
xpre4 preb rbl4 vdd canter_precharge
crbl4 rbl4 0 20f
xpre5 preb rbl5 vdd canter_precharge
crbl5 rbl5 0 20f
xpre6 preb rbl6 vdd canter_precharge
crbl6 rbl6 0 20f
xpre7 preb rbl7 vdd canter_precharge
crbl7 rbl7 0 20f
xpre8 preb rbl8 vdd canter_precharge
crbl8 rbl8 0 20f
xpre9 preb rbl9 vdd canter_precharge
crbl9 rbl9 0 20f
xpre10 preb rbl10 vdd canter_precharge
crbl10 rbl10 0 20f
xpre11 preb rbl11 vdd canter_precharge
crbl11 rbl11 0 20f
xpre12 preb rbl12 vdd canter_precharge
crbl12 rbl12 0 20f
xpre13 preb rbl13 vdd canter_precharge
crbl13 rbl13 0 20f
xpre14 preb rbl14 vdd canter_precharge
crbl14 rbl14 0 20f
xpre15 preb rbl15 vdd canter_precharge
crbl15 rbl15 0 20f
xpre16 preb rbl16 vdd canter_precharge
crbl16 rbl16 0 20f

* estimated wire on the enables and PREB
cwlr wlen_r 0 20f
cwlw wlen_w 0 20f
cpreb preb 0 30f

* wordlines: 17 read-access gates or 32 write-access gates (0.75 fF each) and 20 fF of wire
crwl0 rwl0 0 33f
cwwl0 wwl0 0 44f
crwl1 rwl1 0 33f
cwwl1 wwl1 0 44f
crwl2 rwl2 0 33f
cwwl2 wwl2 0 44f
crwl3 rwl3 0 33f
cwwl3 wwl3 0 44f
crwl4 rwl4 0 33f
cwwl4 wwl4 0 44f
crwl5 rwl5 0 33f
cwwl5 wwl5 0 44f
crwl6 rwl6 0 33f
cwwl6 wwl6 0 44f
crwl7 rwl7 0 33f
cwwl7 wwl7 0 44f
crwl8 rwl8 0 33f
cwwl8 wwl8 0 44f
crwl9 rwl9 0 33f
cwwl9 wwl9 0 44f
crwl10 rwl10 0 33f
cwwl10 wwl10 0 44f
crwl11 rwl11 0 33f
cwwl11 wwl11 0 44f
crwl12 rwl12 0 33f
cwwl12 wwl12 0 44f
crwl13 rwl13 0 33f
cwwl13 wwl13 0 44f
crwl14 rwl14 0 33f
cwwl14 wwl14 0 44f
crwl15 rwl15 0 33f
cwwl15 wwl15 0 44f

.save v(xdec.pa0) v(xdec.pb0) v(clk) v(preb) v(wlen_r) v(wlen_w) v(dly_in) v(sae) v(rwl0) v(rwl5) v(rwl10) v(rwl15) v(wwl5) v(wwl15) v(awake)
.tran 10p 130n

* second cycle, read of row 15
.meas tran t_clk_wlen_ps_s trig v(clk) val={vdd/2} td=25n rise=1 targ v(wlen_r) val={vdd/2} td=25n rise=1
.meas tran t_clk_preb_ps_s trig v(clk) val={vdd/2} td=25n rise=1 targ v(preb) val={vdd/2} td=25n rise=1
.meas tran t_wlen_preb_ps_s trig v(wlen_r) val={vdd/2} td=35n fall=1 targ v(preb) val={vdd/2} td=35n fall=1
.meas tran t_rwl_preb_ps_s trig v(rwl15) val={vdd/2} td=35n fall=1 targ v(preb) val={vdd/2} td=35n fall=1
.meas tran t_wlen_rwl_ps_s trig v(wlen_r) val={vdd/2} td=25n rise=1 targ v(rwl15) val={vdd/2} td=25n rise=1
.meas tran t_wlen_sae_ps_s trig v(wlen_r) val={vdd/2} td=25n rise=1 targ v(sae) val={vdd/2} td=25n rise=1
.meas tran t_clk_wlen_ps param='t_clk_wlen_ps_s*1e12'
.meas tran t_clk_preb_ps param='t_clk_preb_ps_s*1e12'
.meas tran t_wlen_preb_ps param='t_wlen_preb_ps_s*1e12'
.meas tran t_rwl_preb_ps param='t_rwl_preb_ps_s*1e12'
.meas tran t_wlen_rwl_ps param='t_wlen_rwl_ps_s*1e12'
.meas tran t_wlen_sae_ps param='t_wlen_sae_ps_s*1e12'

* decode margin, last predecode line down to WLEN_R up (0 to 15)
.meas tran t_pa_s trig v(xdec.pa0) val={vdd/2} td=25n fall=1 targ v(wlen_r) val={vdd/2} td=25n rise=1
.meas tran t_pb_s trig v(xdec.pb0) val={vdd/2} td=25n fall=1 targ v(wlen_r) val={vdd/2} td=25n rise=1
.meas tran decode_margin_ps param='1e12*min(t_pa_s,t_pb_s)'

* old row while the new address settles (15 after 0, 15 before write 5, 5 before 10)
.meas tran g1 max v(rwl0) from=30n to=40n
.meas tran g2 max v(wwl15) from=50n to=60n
.meas tran g3 max v(wwl5) from=70n to=80n
.meas tran g4 max v(rwl15) from=50n to=60n
.meas tran glitch_mv param='1e3*max(max(g1,g2),max(g3,g4))'

* write cycle keeps WLEN_R low
.meas tran wlen_r_write_mv max v(wlen_r) from=50n to=60n

* standby from 95 ns with the clock still running
.meas tran preb_standby_v min v(preb) from=97n to=130n
.meas tran rwl_standby_mv_s max v(rwl0) from=97n to=130n
.meas tran rwl_standby_mv param='rwl_standby_mv_s*1e3'

.control
set num_threads=1
.endc
.end
