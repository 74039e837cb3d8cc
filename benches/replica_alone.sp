Canter drawn replica alone: reads of row 0 and row 1 at the calibrated code's timing, from bench drivers

vsup vdd 0 {vdd}

* Bench drivers with the macro's edges. The corner's parameters give the column bench's figures at
* the code that its trim search picks there, in ns: the delay from RWL to SAE at half supply
* (sae_delay) and the 20 to 80 % rises of SAE (sae_rise) and RWL (rwl_rise). The ramps are linear,
* so a full ramp takes a rise over 0.6. PREB goes through 200 Ohm, the other rows are held low.
.param wl0 = 4.5e-9
.param wl1 = 14.5e-9
.param rwl_ramp = {rwl_rise*1e-9/0.6}
.param sae_ramp = {sae_rise*1e-9/0.6}
.param sae0 = {wl0 + sae_delay*1e-9}
.param sae1 = {wl1 + sae_delay*1e-9}
vpreb preb_s 0 pwl(0 0 4n 0 4.1n {vdd} 9.2n {vdd} 9.3n 0 14n 0 14.1n {vdd} 19.2n {vdd} 19.3n 0)
rpreb preb_s preb 200
vrwl0 rwl0 0 pwl(0 0 {wl0-rwl_ramp/2} 0 {wl0+rwl_ramp/2} {vdd} 9n {vdd} 9.1n 0)
vrwl1 rwl1 0 pwl(0 0 {wl1-rwl_ramp/2} 0 {wl1+rwl_ramp/2} {vdd} 19n {vdd} 19.1n 0)
vsae sae 0 pwl(0 0 {sae0-sae_ramp/2} 0 {sae0+sae_ramp/2} {vdd} 9n {vdd} 9.1n 0
+ {sae1-sae_ramp/2} 0 {sae1+sae_ramp/2} {vdd} 19n {vdd} 19.1n 0)
vlow low_s 0 0
rlow low_s low 1k

* the reference's Thevenin resistance and decoupling
vref_s vref_src 0 {0.85*vdd}
rref vref_src vref 12k
cref vref 0 2p

xrep rwl0 rwl1 low low low low low low low low low low low low low low
+ preb sae vref rep_q vdd 0 canter_replica_column
* the REP_Q buffer one level up
xbuf rep_q 0 0 vdd vdd rep_out sky130_fd_sc_hd__buf_1

* REP_Q holds 1 from an earlier read, so the read of 0 must clear it
.ic v(rep_q)=1.5

.tran 20p 20n
.csparam vdd_level = {vdd}

.control
set num_threads=1
run
let half = vdd_level/2
let t_rwl0 = -1
let t_sae0 = -1
let t_sae1 = -1
let t_fall = -1
let t_rise = -1
meas tran t_rwl0 when v(rwl0)=$&half rise=1
meas tran t_sae0 when v(sae)=$&half rise=1
meas tran t_sae1 when v(sae)=$&half rise=2
meas tran t_fall when v(rep_q)=$&half fall=1
meas tran t_rise when v(rep_q)=$&half rise=1
if (t_rwl0 lt 0) or (t_sae0 lt 0) or (t_sae1 lt 0)
  echo "replica_alone: a wordline or SAE gave no edge"
  quit 1
end
meas tran q0 find v(rep_q) at=8.8n
meas tran q1 find v(rep_q) at=18.8n

* RBL against VREF at SAE: the read of 0's swing and the read of 1's margin after leakage
let below = v(vref) - v(xrep.rbl)
let above = v(xrep.rbl) - v(vref)
meas tran swing0 find below at=$&t_sae0
meas tran margin1 find above at=$&t_sae1
let read0_swing_mv = swing0*1e3
let read1_margin_mv = margin1*1e3
let sae_after_rwl_ns = (t_sae0 - t_rwl0)*1e9
let errors = (q0 gt half) + (q1 lt half) + (t_fall lt 0) + (t_rise lt 0)
print errors read0_swing_mv read1_margin_mv sae_after_rwl_ns
.endc
.end
