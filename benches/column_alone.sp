Canter drawn column alone: a read of 1 among rows holding 0, then a read of 0, from bench drivers

vsup vdd 0 {vdd}

* Bench drivers with the macro's edges: wordlines and SAE through 100 Ohm (inv_4 class drivers),
* PREB through 200 Ohm, the rest held through 1 kOhm. SAE follows RWL by 1 ns, longer than any
* calibrated code in the macro, so the unselected rows leak for longer than they do there.
vpreb preb_s 0 pwl(0 0 4n 0 4.1n {vdd} 9.2n {vdd} 9.3n 0 14n 0 14.1n {vdd} 19.2n {vdd} 19.3n 0)
rpreb preb_s preb 200
vrwl1 rwl1_s 0 pwl(0 0 4.2n 0 4.3n {vdd} 9n {vdd} 9.1n 0)
rrwl1 rwl1_s rwl1 100
vrwl0 rwl0_s 0 pwl(0 0 14.2n 0 14.3n {vdd} 19n {vdd} 19.1n 0)
rrwl0 rwl0_s rwl0 100
vsae sae_s 0 pwl(0 0 5.2n 0 5.3n {vdd} 9n {vdd} 9.1n 0 15.2n 0 15.3n {vdd} 19n {vdd} 19.1n 0)
rsae sae_s sae 100
vlow low_s 0 0
rlow low_s low 1k

* the reference's Thevenin resistance and decoupling
vref_s vref_src 0 {0.85*vdd}
rref vref_src vref 12k
cref vref 0 2p

xcol low low low low low low low low low low low low low low low low
+ rwl0 rwl1 low low low low low low low low low low low low low low
+ low low preb sae vref q vdd 0 canter_column
* the interface's Q buffer input
cq q 0 3f

* row 1 holds 1, every other row 0
.ic v(q)=0 v(xcol.xcell0.q)=0 v(xcol.xcell1.q)=1.5 v(xcol.xcell2.q)=0 v(xcol.xcell3.q)=0 v(xcol.xcell4.q)=0 v(xcol.xcell5.q)=0 v(xcol.xcell6.q)=0 v(xcol.xcell7.q)=0
.ic v(xcol.xcell8.q)=0 v(xcol.xcell9.q)=0 v(xcol.xcell10.q)=0 v(xcol.xcell11.q)=0 v(xcol.xcell12.q)=0 v(xcol.xcell13.q)=0 v(xcol.xcell14.q)=0 v(xcol.xcell15.q)=0

.tran 20p 20n
.csparam vdd_level = {vdd}

.control
set num_threads=1
run
let half = vdd_level/2
let t_sae1 = -1
let t_q1 = -1
meas tran t_sae1 when v(sae)=$&half rise=1
meas tran t_q1 when v(q)=$&half rise=1
meas tran q1 find v(q) at=8.8n
meas tran q0 find v(q) at=18.8n
if (t_sae1 lt 0) or (t_q1 lt 0)
  echo "column_alone: SAE or the read of 1 gave no edge"
  quit 1
end
let margin = v(xcol.rbl) - v(vref)
meas tran m1 min margin from=$&t_sae1 to=$&t_q1
let read1_margin_mv = m1*1e3
let errors = (q1 lt half) + (q0 gt half)
print errors read1_margin_mv
.endc
.end
