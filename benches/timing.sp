Canter timing: access start, SAE of a first and a back-to-back read, runts, recovery lead, with the macro's clock tree and loads

vsup vdd 0 {vdd}

* clock, 50 MHz, first rise at 10 ns
vclk clksrc 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclk clksrc clk 50

* Cycles, from the edge at 10 ns: idle, read 0, read 15, write 5, idle, read 10, read 0, idle.
* Inputs for the next cycle change 0.5 ns after each edge, as the controller's do, so the
* access latches' hold is tested. AWAKE falls at 155 ns while WLEN_R is high.
vre re_src 0 pwl(0 0 10.5n 0 10.6n {vdd} 50.5n {vdd} 50.6n 0 90.5n 0 90.6n {vdd} 130.5n {vdd} 130.6n 0)
rre re_src re_in 1k
xbre re_in 0 0 vdd vdd re sky130_fd_sc_hd__buf_1
vwe we_src 0 pwl(0 0 50.5n 0 50.6n {vdd} 70.5n {vdd} 70.6n 0)
rwe we_src we_in 1k
xbwe we_in 0 0 vdd vdd we sky130_fd_sc_hd__buf_1
va0d a0d_src 0 pwl(0 0 30.5n 0 30.6n {vdd} 70.5n {vdd} 70.6n 0)
ra0d a0d_src a0d_in 1k
xba0d a0d_in 0 0 vdd vdd a0d sky130_fd_sc_hd__buf_1
va1d a1d_src 0 pwl(0 0 30.5n 0 30.6n {vdd} 50.5n {vdd} 50.6n 0 90.5n 0 90.6n {vdd} 110.5n {vdd} 110.6n 0)
ra1d a1d_src a1d_in 1k
xba1d a1d_in 0 0 vdd vdd a1d sky130_fd_sc_hd__buf_1
va2d a2d_src 0 pwl(0 0 30.5n 0 30.6n {vdd} 70.5n {vdd} 70.6n 0)
ra2d a2d_src a2d_in 1k
xba2d a2d_in 0 0 vdd vdd a2d sky130_fd_sc_hd__buf_1
va3d a3d_src 0 pwl(0 0 30.5n 0 30.6n {vdd} 50.5n {vdd} 50.6n 0 90.5n 0 90.6n {vdd} 110.5n {vdd} 110.6n 0)
ra3d a3d_src a3d_in 1k
xba3d a3d_in 0 0 vdd vdd a3d sky130_fd_sc_hd__buf_1
vawake aw_src 0 pwl(0 0 2n 0 2.1n {vdd} 155n {vdd} 155.1n 0)
raw aw_src aw 1k
xbaw aw 0 0 vdd vdd awake sky130_fd_sc_hd__buf_1

* the interface's clock tree: clkbuf_4 with 4 address flops, 16 data flops and 3 code latches
xclk clk 0 0 vdd vdd clk_int sky130_fd_sc_hd__clkbuf_4
xfa0 clk_int a0d 0 0 vdd vdd a0 sky130_fd_sc_hd__dfxtp_1
xfa1 clk_int a1d 0 0 vdd vdd a1 sky130_fd_sc_hd__dfxtp_1
xfa2 clk_int a2d 0 0 vdd vdd a2 sky130_fd_sc_hd__dfxtp_1
xfa3 clk_int a3d 0 0 vdd vdd a3 sky130_fd_sc_hd__dfxtp_1
xtie 0 0 vdd vdd hi lo sky130_fd_sc_hd__conb_1
xfd0 clk_int lo 0 0 vdd vdd di0 sky130_fd_sc_hd__dfxtp_1
xfd1 clk_int lo 0 0 vdd vdd di1 sky130_fd_sc_hd__dfxtp_1
xfd2 clk_int lo 0 0 vdd vdd di2 sky130_fd_sc_hd__dfxtp_1
xfd3 clk_int lo 0 0 vdd vdd di3 sky130_fd_sc_hd__dfxtp_1
xfd4 clk_int lo 0 0 vdd vdd di4 sky130_fd_sc_hd__dfxtp_1
xfd5 clk_int lo 0 0 vdd vdd di5 sky130_fd_sc_hd__dfxtp_1
xfd6 clk_int lo 0 0 vdd vdd di6 sky130_fd_sc_hd__dfxtp_1
xfd7 clk_int lo 0 0 vdd vdd di7 sky130_fd_sc_hd__dfxtp_1
xfd8 clk_int lo 0 0 vdd vdd di8 sky130_fd_sc_hd__dfxtp_1
xfd9 clk_int lo 0 0 vdd vdd di9 sky130_fd_sc_hd__dfxtp_1
xfd10 clk_int lo 0 0 vdd vdd di10 sky130_fd_sc_hd__dfxtp_1
xfd11 clk_int lo 0 0 vdd vdd di11 sky130_fd_sc_hd__dfxtp_1
xfd12 clk_int lo 0 0 vdd vdd di12 sky130_fd_sc_hd__dfxtp_1
xfd13 clk_int lo 0 0 vdd vdd di13 sky130_fd_sc_hd__dfxtp_1
xfd14 clk_int lo 0 0 vdd vdd di14 sky130_fd_sc_hd__dfxtp_1
xfd15 clk_int lo 0 0 vdd vdd di15 sky130_fd_sc_hd__dfxtp_1
xlc0 lo clk_int 0 0 vdd vdd code0 sky130_fd_sc_hd__dlxtn_1
xlc1 lo clk_int 0 0 vdd vdd code1 sky130_fd_sc_hd__dlxtn_1
xlc2 lo clk_int 0 0 vdd vdd code2 sky130_fd_sc_hd__dlxtn_1

xdut clk awake re we preb wlen_r wlen_w dly_in vdd 0 canter_timing

* decoder, delay line at code 0, reference
xdec a0 a1 a2 a3 wlen_r wlen_w rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 vdd 0 canter_row_decoder
xdel dly_in code0 code1 code2 sae vdd 0 canter_delay_line
xref awake vref vdd 0 canter_reference

* 17 columns' precharge, RBL and sense latch with its Q driver; SAE and PREB carry the drawn
* columns' wire (13.5 and 4.5 fF each, extracted) and the trees' 30 fF
xpre0 preb rbl0 vdd canter_precharge
crbl0 rbl0 0 20f
xsa0 sae rbl0 vref q0 vdd 0 canter_sense_latch
xbq0 q0 0 0 vdd vdd qo0 sky130_fd_sc_hd__buf_2
xpre1 preb rbl1 vdd canter_precharge
crbl1 rbl1 0 20f
xsa1 sae rbl1 vref q1 vdd 0 canter_sense_latch
xbq1 q1 0 0 vdd vdd qo1 sky130_fd_sc_hd__buf_2
xpre2 preb rbl2 vdd canter_precharge
crbl2 rbl2 0 20f
xsa2 sae rbl2 vref q2 vdd 0 canter_sense_latch
xbq2 q2 0 0 vdd vdd qo2 sky130_fd_sc_hd__buf_2
xpre3 preb rbl3 vdd canter_precharge
crbl3 rbl3 0 20f
xsa3 sae rbl3 vref q3 vdd 0 canter_sense_latch
xbq3 q3 0 0 vdd vdd qo3 sky130_fd_sc_hd__buf_2
xpre4 preb rbl4 vdd canter_precharge
crbl4 rbl4 0 20f
xsa4 sae rbl4 vref q4 vdd 0 canter_sense_latch
xbq4 q4 0 0 vdd vdd qo4 sky130_fd_sc_hd__buf_2
xpre5 preb rbl5 vdd canter_precharge
crbl5 rbl5 0 20f
xsa5 sae rbl5 vref q5 vdd 0 canter_sense_latch
xbq5 q5 0 0 vdd vdd qo5 sky130_fd_sc_hd__buf_2
xpre6 preb rbl6 vdd canter_precharge
crbl6 rbl6 0 20f
xsa6 sae rbl6 vref q6 vdd 0 canter_sense_latch
xbq6 q6 0 0 vdd vdd qo6 sky130_fd_sc_hd__buf_2
xpre7 preb rbl7 vdd canter_precharge
crbl7 rbl7 0 20f
xsa7 sae rbl7 vref q7 vdd 0 canter_sense_latch
xbq7 q7 0 0 vdd vdd qo7 sky130_fd_sc_hd__buf_2
xpre8 preb rbl8 vdd canter_precharge
crbl8 rbl8 0 20f
xsa8 sae rbl8 vref q8 vdd 0 canter_sense_latch
xbq8 q8 0 0 vdd vdd qo8 sky130_fd_sc_hd__buf_2
xpre9 preb rbl9 vdd canter_precharge
crbl9 rbl9 0 20f
xsa9 sae rbl9 vref q9 vdd 0 canter_sense_latch
xbq9 q9 0 0 vdd vdd qo9 sky130_fd_sc_hd__buf_2
xpre10 preb rbl10 vdd canter_precharge
crbl10 rbl10 0 20f
xsa10 sae rbl10 vref q10 vdd 0 canter_sense_latch
xbq10 q10 0 0 vdd vdd qo10 sky130_fd_sc_hd__buf_2
xpre11 preb rbl11 vdd canter_precharge
crbl11 rbl11 0 20f
xsa11 sae rbl11 vref q11 vdd 0 canter_sense_latch
xbq11 q11 0 0 vdd vdd qo11 sky130_fd_sc_hd__buf_2
xpre12 preb rbl12 vdd canter_precharge
crbl12 rbl12 0 20f
xsa12 sae rbl12 vref q12 vdd 0 canter_sense_latch
xbq12 q12 0 0 vdd vdd qo12 sky130_fd_sc_hd__buf_2
xpre13 preb rbl13 vdd canter_precharge
crbl13 rbl13 0 20f
xsa13 sae rbl13 vref q13 vdd 0 canter_sense_latch
xbq13 q13 0 0 vdd vdd qo13 sky130_fd_sc_hd__buf_2
xpre14 preb rbl14 vdd canter_precharge
crbl14 rbl14 0 20f
xsa14 sae rbl14 vref q14 vdd 0 canter_sense_latch
xbq14 q14 0 0 vdd vdd qo14 sky130_fd_sc_hd__buf_2
xpre15 preb rbl15 vdd canter_precharge
crbl15 rbl15 0 20f
xsa15 sae rbl15 vref q15 vdd 0 canter_sense_latch
xbq15 q15 0 0 vdd vdd qo15 sky130_fd_sc_hd__buf_2
xpre16 preb rbl16 vdd canter_precharge
crbl16 rbl16 0 20f
xsa16 sae rbl16 vref q16 vdd 0 canter_sense_latch
xbq16 q16 0 0 vdd vdd qo16 sky130_fd_sc_hd__buf_2
csae sae 0 246f
cpreb preb 0 102f

* estimated wire on the enables
cwlr wlen_r 0 20f
cwlw wlen_w 0 20f

* wordlines: 17 read-access gates or 32 write-access gates (0.75 fF each) and the drawn
* columns' wire (3.9 fF a column on RWL, 5.7 on WWL, extracted)
crwl0 rwl0 0 75f
cwwl0 wwl0 0 115f
crwl1 rwl1 0 75f
cwwl1 wwl1 0 115f
crwl2 rwl2 0 75f
cwwl2 wwl2 0 115f
crwl3 rwl3 0 75f
cwwl3 wwl3 0 115f
crwl4 rwl4 0 75f
cwwl4 wwl4 0 115f
crwl5 rwl5 0 75f
cwwl5 wwl5 0 115f
crwl6 rwl6 0 75f
cwwl6 wwl6 0 115f
crwl7 rwl7 0 75f
cwwl7 wwl7 0 115f
crwl8 rwl8 0 75f
cwwl8 wwl8 0 115f
crwl9 rwl9 0 75f
cwwl9 wwl9 0 115f
crwl10 rwl10 0 75f
cwwl10 wwl10 0 115f
crwl11 rwl11 0 75f
cwwl11 wwl11 0 115f
crwl12 rwl12 0 75f
cwwl12 wwl12 0 115f
crwl13 rwl13 0 75f
cwwl13 wwl13 0 115f
crwl14 rwl14 0 75f
cwwl14 wwl14 0 115f
crwl15 rwl15 0 75f
cwwl15 wwl15 0 115f

.ic v(q0)=0 v(q1)=0 v(q2)=0 v(q3)=0 v(q4)=0 v(q5)=0 v(q6)=0 v(q7)=0 v(q8)=0 v(q9)=0 v(q10)=0 v(q11)=0 v(q12)=0 v(q13)=0 v(q14)=0 v(q15)=0 v(q16)=0
.save v(clk) v(xdut.ck) v(xdut.ckd) v(xdut.path0) v(xdec.pa0) v(xdec.pb0) v(preb) v(wlen_r) v(wlen_w) v(dly_in) v(sae) v(rwl0) v(rwl5) v(rwl10) v(rwl15) v(wwl5) v(wwl15) v(awake)
* The row compares SAE times a few ps apart. At trtol=3 the steps on the 50 ps edges left up to
* 14 ps of difference between reads that a 5 ps step puts within 0.4 ps (ff, 1.6 V, -40 C), so
* this deck keeps the truncation error tighter at trtol=1, for about 1.5 times the CPU.
.options trtol=1
.tran 50p 175n

* recovery lead: RESET_B (CK) released ahead of the dummy flop's clock, second edge
.meas tran t_lead trig v(xdut.ck) val={vdd/2} td=25n rise=1 targ v(xdut.ckd) val={vdd/2} td=25n rise=1
.meas tran recovery_margin_ps param='t_lead*1e12'

* SAE of the first read after an idle or a write against a back-to-back read
.meas tran t_sae_first0 trig v(clk) val={vdd/2} td=29n rise=1 targ v(sae) val={vdd/2} td=29n rise=1
.meas tran t_sae_b2b15 trig v(clk) val={vdd/2} td=49n rise=1 targ v(sae) val={vdd/2} td=49n rise=1
.meas tran t_sae_first10 trig v(clk) val={vdd/2} td=109n rise=1 targ v(sae) val={vdd/2} td=109n rise=1
.meas tran t_sae_b2b0 trig v(clk) val={vdd/2} td=129n rise=1 targ v(sae) val={vdd/2} td=129n rise=1
.meas tran sae_first_b2b_ps param='1e12*max(abs(t_sae_first0-t_sae_b2b15),abs(t_sae_first10-t_sae_b2b0))'

* runts on DLY_IN and SAE in the write and idle cycles that follow a read
.meas tran runt_dly max v(dly_in) from=70n to=110n
.meas tran runt_sae max v(sae) from=70n to=110n
.meas tran runt_sae_mv param='1e3*runt_sae'
.meas tran runt_dly_mv param='1e3*runt_dly'

* read of row 15 at 50 ns
.meas tran t_clk_wlen_s trig v(clk) val={vdd/2} td=49n rise=1 targ v(wlen_r) val={vdd/2} td=49n rise=1
.meas tran t_clk_preb_s trig v(clk) val={vdd/2} td=49n rise=1 targ v(preb) val={vdd/2} td=49n rise=1
.meas tran t_rwl_preb_s trig v(rwl15) val={vdd/2} td=59n fall=1 targ v(preb) val={vdd/2} td=59n fall=1
.meas tran t_wlen_sae_s trig v(wlen_r) val={vdd/2} td=49n rise=1 targ v(sae) val={vdd/2} td=49n rise=1
.meas tran t_clk_wlen_ps param='t_clk_wlen_s*1e12'
.meas tran t_clk_preb_ps param='t_clk_preb_s*1e12'
.meas tran t_rwl_preb_ps param='t_rwl_preb_s*1e12'
.meas tran t_wlen_sae_ps param='t_wlen_sae_s*1e12'

* decode margin, last predecode line down to WLEN_R up (0 to 15)
.meas tran t_pa_s trig v(xdec.pa0) val={vdd/2} td=49n fall=1 targ v(wlen_r) val={vdd/2} td=49n rise=1
.meas tran t_pb_s trig v(xdec.pb0) val={vdd/2} td=49n fall=1 targ v(wlen_r) val={vdd/2} td=49n rise=1
.meas tran decode_margin_ps param='1e12*min(t_pa_s,t_pb_s)'

* old row while the new address settles (0 before 15, 15 before write 5, 5 and 10 around the idle, 10 before 0)
.meas tran g1 max v(rwl0) from=50n to=60n
.meas tran g2 max v(wwl15) from=70n to=80n
.meas tran g3 max v(rwl5) from=70n to=130n
.meas tran g4 max v(rwl15) from=70n to=80n
.meas tran g5 max v(rwl10) from=130n to=140n
.meas tran glitch_mv param='1e3*max(max(max(g1,g2),max(g3,g4)),g5)'

* write cycle keeps WLEN_R low
.meas tran wlen_r_write_mv_s max v(wlen_r) from=70n to=80n
.meas tran wlen_r_write_mv param='1e3*wlen_r_write_mv_s'

* standby from 155 ns with the clock still running
.meas tran preb_standby_v min v(preb) from=157n to=175n
.meas tran rwl_standby_s max v(rwl0) from=157n to=175n
.meas tran rwl_standby_mv param='rwl_standby_s*1e3'

.control
set num_threads=1
.endc
.end
