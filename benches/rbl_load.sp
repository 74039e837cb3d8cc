Canter RBL load: data and replica RBL capacitance near VDD, and their ratio
.include spice/canter_cell8t.sp
.include spice/canter_column.sp
.include spice/canter_replica_column.sp
vsup vdd 0 {vdd}
vpreb preb 0 {vdd}
vref_src vref 0 {0.85*vdd}
* idle column: wordlines, SAE, write enable and data low
vlow low 0 0
xcol low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low preb low vref q vdd 0 canter_column
xrep low low low low low low low low low low low low low low low low preb low vref rep_q vdd 0 canter_replica_column
xbq q 0 0 vdd vdd q_out sky130_fd_sc_hd__buf_2
xbr rep_q 0 0 vdd vdd rep_out sky130_fd_sc_hd__buf_1
* a small constant current discharges each floating RBL; C = I dt / dV
idata xcol.rbl 0 2u
irep xrep.rbl 0 2u
.ic v(xcol.rbl)=1.6 v(xrep.rbl)=1.6
.ic v(xcol.xcell0.q)=0 v(xcol.xcell1.q)=1.5 v(xcol.xcell2.q)=0 v(xcol.xcell3.q)=1.5 v(xcol.xcell4.q)=0 v(xcol.xcell5.q)=1.5 v(xcol.xcell6.q)=0 v(xcol.xcell7.q)=1.5 v(xcol.xcell8.q)=0 v(xcol.xcell9.q)=1.5 v(xcol.xcell10.q)=0 v(xcol.xcell11.q)=1.5 v(xcol.xcell12.q)=0 v(xcol.xcell13.q)=1.5 v(xcol.xcell14.q)=0 v(xcol.xcell15.q)=1.5
.tran 10p 3n
.meas tran vd1 find v(xcol.rbl) at=0.5n
.meas tran vd2 find v(xcol.rbl) at=2.5n
.meas tran vr1 find v(xrep.rbl) at=0.5n
.meas tran vr2 find v(xrep.rbl) at=2.5n
.meas tran c_data_ff param='2u*2n/(vd1-vd2)*1e15'
.meas tran c_replica_ff param='2u*2n/(vr1-vr2)*1e15'
.meas tran rbl_ratio param='c_replica_ff/c_data_ff'
.end
