Canter recovery lead: the dummy flop's reset released ahead of its clock, with the timing block's own clock cells and loads

vsup vdd 0 {vdd}
vclk clksrc 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
rclk clksrc clk 50

* the timing block's clock front end and the loads on CK, CKD and PATH0
xckbuf clk 0 0 vdd vdd ck sky130_fd_sc_hd__clkbuf_2
xckd ck 0 0 vdd vdd ckd sky130_fd_sc_hd__clkbuf_1
xdummy ckd vdd ck 0 0 vdd vdd path0 sky130_fd_sc_hd__dfrtp_1
xlgate ck lo 0 0 vdd vdd gate_n sky130_fd_sc_hd__or2_1
xpg ck lo lo 0 0 vdd vdd pre sky130_fd_sc_hd__nor3_1
xtie 0 0 vdd vdd hi lo sky130_fd_sc_hd__conb_1
xcp1 path0 0 0 vdd vdd path1 sky130_fd_sc_hd__inv_1
xgd path0 hi hi 0 0 vdd vdd dlyn sky130_fd_sc_hd__nand3_1

.tran 20p 45n

* second rising edge
.meas tran t_lead trig v(ck) val={vdd/2} td=20n rise=1 targ v(ckd) val={vdd/2} td=20n rise=1
.meas tran recovery_margin_ps param='t_lead*1e12'
.meas tran t_fire trig v(ckd) val={vdd/2} td=20n rise=1 targ v(path0) val={vdd/2} td=20n rise=1
.meas tran clk_to_path0_ps param='t_fire*1e12'

.control
set num_threads=1
.endc
.end
