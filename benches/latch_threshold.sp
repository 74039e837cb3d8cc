Canter drawn latch threshold: RBL level at which Q flips, against VREF, under the macro's SAE edge and a 100 ps edge
.include spice/canter_cell8t.sp
.include spice/canter_column.sp
.include spice/canter_replica_column.sp

vsup vdd 0 {vdd}
vlow low 0 0

vin in_src 0 pwl(0 0 1n 0 1.1n {vdd})
.include benches/macro_sae.sp

* The column under test on the macro's SAE, beside the replica and the other 15 columns (their
* latches and wire). Its twin on sae_fast sees a 100 ps edge from an ideal source. Both compare
* against a stiff VREF, so the flip point is the latch's own: the other 16 latches' kick on the
* reference's 12 kOhm and 2 pF shows as vref_sag_mv, and the read benches carry it.
vref_stiff vref_test 0 {0.85*vdd}
xcol low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low
+ low low vdd sae vref_test q vdd 0 canter_column
xrep low low low low low low low low low low low low low low low low vdd sae vref rep_q vdd 0 canter_replica_column
vpreb preb 0 {vdd}
vrwl0 rwl0 0 0
vrwl1 rwl1 0 0
.include benches/other_columns.sp
xbq q 0 0 vdd vdd q_out sky130_fd_sc_hd__buf_2
cq q_out 0 20f

vfast sae_fast 0 pwl(0 0 2n 0 2.1n {vdd})
xfast low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low
+ low low vdd sae_fast vref_test q_fast vdd 0 canter_column
xbf q_fast 0 0 vdd vdd qf_out sky130_fd_sc_hd__buf_2
cqf qf_out 0 20f

* stiff RBL levels, set by the search
vrbl xcol.rbl 0 {0.85*vdd}
vrbl_fast xfast.rbl 0 {0.85*vdd}

* every cell holds 1, so no read stack leaks into the RBL
.ic v(q)=0 v(q_fast)=0
.ic v(xcol.xcell0.q)=1.5 v(xcol.xcell1.q)=1.5 v(xcol.xcell2.q)=1.5 v(xcol.xcell3.q)=1.5 v(xcol.xcell4.q)=1.5 v(xcol.xcell5.q)=1.5 v(xcol.xcell6.q)=1.5 v(xcol.xcell7.q)=1.5
.ic v(xcol.xcell8.q)=1.5 v(xcol.xcell9.q)=1.5 v(xcol.xcell10.q)=1.5 v(xcol.xcell11.q)=1.5 v(xcol.xcell12.q)=1.5 v(xcol.xcell13.q)=1.5 v(xcol.xcell14.q)=1.5 v(xcol.xcell15.q)=1.5
.ic v(xfast.xcell0.q)=1.5 v(xfast.xcell1.q)=1.5 v(xfast.xcell2.q)=1.5 v(xfast.xcell3.q)=1.5 v(xfast.xcell4.q)=1.5 v(xfast.xcell5.q)=1.5 v(xfast.xcell6.q)=1.5 v(xfast.xcell7.q)=1.5
.ic v(xfast.xcell8.q)=1.5 v(xfast.xcell9.q)=1.5 v(xfast.xcell10.q)=1.5 v(xfast.xcell11.q)=1.5 v(xfast.xcell12.q)=1.5 v(xfast.xcell13.q)=1.5 v(xfast.xcell14.q)=1.5 v(xfast.xcell15.q)=1.5

.save v(sae) v(sae_fast) v(q) v(q_fast) v(vref) v(vref_test) v(dly_in)
.csparam vdd_level = {vdd}

.control
set num_threads=1

* The search's vectors are made in the constants plot first, which every transient's plot sees;
* a vector first made after a transient would stay in that transient's plot.
setplot const
let half = vdd_level/2
let level = 0
let span = 0.2
let vref_now = 0
let sae_rise_ps = 0
let vref_sag_mv = 0
let stop = 0
let decide = 0
let low = vector(2)*0 - span
let high = vector(2)*0 + span
let up = vector(2)*0
let middle = low
let ends_low = 0
let ends_high = 0
let step = 0
let q_level = 0.1*vdd_level

* the macro's edge and the reference's sag under the other latches' kick
tran 10p 6n
let t_sae = -1
let t_sae20 = -1
let t_sae80 = -1
meas tran t_sae when v(sae)=$&half rise=1
let level = 0.2*vdd_level
meas tran t_sae20 when v(sae)=$&level rise=1
let level = 0.8*vdd_level
meas tran t_sae80 when v(sae)=$&level rise=1
if (t_sae lt 0) or (t_sae20 lt 0) or (t_sae80 lt 0)
  echo "latch_threshold: SAE gave no edge"
  quit 1
end
meas tran m_vref find v(vref_test) at=0.9n
let vref_now = m_vref
meas tran m_before find v(vref) at=0.9n
let window = t_sae + 1n
meas tran m_sag min v(vref) from=0.9n to=$&window
let vref_sag_mv = (m_before - m_sag)*1e3
let sae_rise_ps = (t_sae80 - t_sae20)*1e12
* decide well after the slower of the two edges has regenerated
let stop = t_sae + 3n
if stop lt 5.1n
  let stop = 5.1n
end
* Q is read just inside the run's end, since a measure at the last point falls outside it
let decide = stop - 20p
setplot const

* Bisection on both latches at once. Up is Q above a tenth of the supply, so a latch left part way
* counts as a 1 at every step alike. Steps 0 and 1 try the ends of the span, 9 more halve it to 0.8 mV.
dowhile step lt 11
  let level = vref_now + middle[0]
  alter vrbl dc = $&level
  let level = vref_now + middle[1]
  alter vrbl_fast dc = $&level
  tran 10p $&stop
  meas tran m_q find v(q) at=$&decide
  meas tran m_qf find v(q_fast) at=$&decide
  let up[0] = m_q gt q_level
  let up[1] = m_qf gt q_level
  setplot const
  if step eq 0
    let ends_low = up[0] + up[1]
    let middle = high
  else
    if step eq 1
      let ends_high = up[0] + up[1]
    else
      let high = up*middle + (1 - up)*high
      let low = up*low + (1 - up)*middle
    end
    let middle = (low + high)/2
  end
  let step = step + 1
end

if (ends_low ne 0) or (ends_high ne 2)
  echo "latch_threshold: a latch does not flip within the searched span"
  print ends_low ends_high
  quit 1
end
let flip_macro_mv = 1e3*(low[0] + high[0])/2
let flip_fast_mv = 1e3*(low[1] + high[1])/2
print flip_macro_mv flip_fast_mv sae_rise_ps vref_sag_mv
.endc
.end
