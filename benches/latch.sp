Canter sense latch: a read of 1 (RBL at VDD) and of 0 (RBL 60 mV under VREF), decision time and kickback on a 20 fF RBL
vsup vdd 0 {vdd}
vref_src vref_s 0 {0.85*vdd}
rref vref_s vref 12k
cref vref 0 2p
* RBL held by a weak source through 100 kOhm, as a floating bitline is
vhi rbl_hi_s 0 {vdd}
rhi rbl_hi_s rbl_hi 100k
chi rbl_hi 0 20f
vlo rbl_lo_s 0 {0.85*vdd-0.06}
rlo rbl_lo_s rbl_lo 100k
clo rbl_lo 0 20f
vsae sae_s 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rsae sae_s sae 200
xhi sae rbl_hi vref q_hi vdd 0 canter_sense_latch
xlo sae rbl_lo vref q_lo vdd 0 canter_sense_latch
xbhi q_hi 0 0 vdd vdd qo_hi sky130_fd_sc_hd__buf_2
xblo q_lo 0 0 vdd vdd qo_lo sky130_fd_sc_hd__buf_2
.ic v(q_hi)=0 v(q_lo)=1.5
.tran 10p 40n
.meas tran q_hi_v find v(q_hi) at=14n
.meas tran q_lo_v find v(q_lo) at=14n
.meas tran t_hi trig v(sae) val='vdd/2' rise=1 targ v(q_hi) val='vdd/2' rise=1
.meas tran t_decide_ps param='t_hi*1e12'
.meas tran rbl_before find v(rbl_hi) at=4.9n
.meas tran rbl_min min v(rbl_hi) from=5n to=5.5n
.meas tran kick_mv param='(rbl_before-rbl_min)*1e3'
.meas tran vref_before find v(vref) at=4.9n
.meas tran vref_min min v(vref) from=5n to=5.5n
.meas tran kick_ref_mv param='(vref_before-vref_min)*1e3'
.end
