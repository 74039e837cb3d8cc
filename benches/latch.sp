Canter sense latch: the drawn column's latch under the macro's SAE edge, a read of 1 on its floating precharged RBL and a read of 0 at VREF - 60 mV, decision times and the kick
.include spice/canter_cell8t.sp
.include spice/canter_column.sp

vsup vdd 0 {vdd}
vlow low 0 0

* SAE fires at about 2 ns and 22 ns
vin in_src 0 pwl(0 0 1n 0 1.1n {vdd} 10n {vdd} 10.1n 0 21n 0 21.1n {vdd} 30n {vdd} 30.1n 0)
.include benches/macro_sae.sp

* SAE load beside the drawn column's own: 16 latch clocks of 3.3 fF (15 data columns and the
* replica), their drawn SAE wire and the tree (benches/other_columns.sp), about 285 fF
csae sae 0 285f

* The column precharges its own RBL until 0.5 ns, then leaves it floating for the read of 1.
* For the read of 0 a switch holds the RBL 60 mV under VREF and opens 0.5 ns before DLY_IN rises.
vpreb preb 0 pwl(0 0 0.5n 0 0.6n {vdd})
xcol low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low
+ low low preb sae vref q vdd 0 canter_column
xbq q 0 0 vdd vdd q_out sky130_fd_sc_hd__buf_2
cq q_out 0 20f
blo rbl_lo 0 v=v(vref)-0.06
vhold hold 0 pwl(0 0 12n 0 12.1n {vdd} 20.4n {vdd} 20.5n 0)
shold rbl_lo xcol.rbl hold 0 hold_switch
.model hold_switch sw vt={vdd/2} vh=0.1 ron=100 roff=1e12

* every cell holds 1, so no read stack leaks into the RBL
.ic v(q)=0
.ic v(xcol.xcell0.q)=1.5 v(xcol.xcell1.q)=1.5 v(xcol.xcell2.q)=1.5 v(xcol.xcell3.q)=1.5 v(xcol.xcell4.q)=1.5 v(xcol.xcell5.q)=1.5 v(xcol.xcell6.q)=1.5 v(xcol.xcell7.q)=1.5
.ic v(xcol.xcell8.q)=1.5 v(xcol.xcell9.q)=1.5 v(xcol.xcell10.q)=1.5 v(xcol.xcell11.q)=1.5 v(xcol.xcell12.q)=1.5 v(xcol.xcell13.q)=1.5 v(xcol.xcell14.q)=1.5 v(xcol.xcell15.q)=1.5

.save v(sae) v(q) v(vref) v(xcol.rbl)
.tran 10p 32n
.csparam vdd_level = {vdd}

.control
set num_threads=1
run
let half = vdd_level/2
let early = 0.1*vdd_level
let t_sae1 = -1
let t_sae2 = -1
let t_start1 = -1
let t_start2 = -1
let t_q1 = -1
let t_q0 = -1
meas tran t_sae1 when v(sae)=$&half rise=1
meas tran t_sae2 when v(sae)=$&half rise=2
meas tran t_start1 when v(sae)=$&early rise=1
meas tran t_start2 when v(sae)=$&early rise=2
meas tran t_q1 when v(q)=$&half rise=1
meas tran t_q0 when v(q)=$&half fall=1
if (t_sae1 lt 0) or (t_sae2 lt 0) or (t_start1 lt 0) or (t_start2 lt 0)
  echo "latch: SAE gave no edge"
  quit 1
end
if (t_q1 lt t_sae1) or (t_q1 gt 10n) or (t_q0 lt t_sae2) or (t_q0 gt 30n)
  echo "latch: Q did not follow a read in its own cycle"
  quit 1
end
meas tran q_hi_v find v(q) at=9.5n
meas tran q_lo_v find v(q) at=29.5n
let t_decide_ps = (t_q1 - t_sae1)*1e12
let t_decide0_ps = (t_q0 - t_sae2)*1e12

* the kick: how far the floating RBL and VREF fall from the start of SAE's rise
meas tran rbl_before find v(xcol.rbl) at=$&t_start1
let window = t_sae1 + 1n
meas tran rbl_min min v(xcol.rbl) from=$&t_start1 to=$&window
meas tran vref_before find v(vref) at=$&t_start1
meas tran vref_min min v(vref) from=$&t_start1 to=$&window
let kick_mv = (rbl_before - rbl_min)*1e3
let kick_ref_mv = (vref_before - vref_min)*1e3
meas tran rbl0_before find v(xcol.rbl) at=$&t_start2
let window = t_sae2 + 1n
meas tran rbl0_min min v(xcol.rbl) from=$&t_start2 to=$&window
let kick0_mv = (rbl0_before - rbl0_min)*1e3
meas tran vref0_before find v(vref) at=$&t_start2
let margin0_mv = (rbl0_before - vref0_before)*1e3
print q_hi_v q_lo_v t_decide_ps t_decide0_ps kick_mv kick_ref_mv kick0_mv margin0_mv
.endc
.end
