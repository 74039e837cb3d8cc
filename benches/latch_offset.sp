Canter sense latch offset: the drawn column's latch under the macro's SAE edge, RBL level at which Q flips, found by bisection
.include spice/canter_cell8t.sp
.include spice/canter_column.sp

vsup vdd 0 {vdd}
vlow low 0 0

vin in_src 0 pwl(0 0 1n 0 1.1n {vdd})
.include benches/macro_sae.sp

* SAE load beside the drawn column's own: 16 latch clocks of 3.3 fF (15 data columns and the
* replica), their drawn SAE wire and the tree (benches/other_columns.sp), about 285 fF
csae sae 0 285f

xcol low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low
+ low low vdd sae vref q vdd 0 canter_column
xbq q 0 0 vdd vdd q_out sky130_fd_sc_hd__buf_2
cq q_out 0 20f

* A stiff RBL keeps the kick off the input, so this is the latch's own offset; the kick on the
* column's floating RBL is the latch bench's.
vrbl xcol.rbl 0 {0.85*vdd}

* every cell holds 1, so no read stack leaks into the RBL
.ic v(q)=0
.ic v(xcol.xcell0.q)=1.5 v(xcol.xcell1.q)=1.5 v(xcol.xcell2.q)=1.5 v(xcol.xcell3.q)=1.5 v(xcol.xcell4.q)=1.5 v(xcol.xcell5.q)=1.5 v(xcol.xcell6.q)=1.5 v(xcol.xcell7.q)=1.5
.ic v(xcol.xcell8.q)=1.5 v(xcol.xcell9.q)=1.5 v(xcol.xcell10.q)=1.5 v(xcol.xcell11.q)=1.5 v(xcol.xcell12.q)=1.5 v(xcol.xcell13.q)=1.5 v(xcol.xcell14.q)=1.5 v(xcol.xcell15.q)=1.5

.save v(sae) v(q) v(vref)
.csparam vdd_level = {vdd}

.control
set num_threads=1

* The search's vectors are made in the constants plot first, which every transient's plot sees;
* a vector first made after a transient would stay in that transient's plot.
setplot const
let half = vdd_level/2
let q_level = 0.1*vdd_level
let span = 0.2
let low = -span
let high = span
let middle = low
let vref_now = 0
let stop = 0
let decide = 0
let up = 0
let ends_low = 0
let ends_high = 0
let step = 0

* SAE and VREF just before it
tran 10p 6n
let t_sae = -1
meas tran t_sae when v(sae)=$&half rise=1
if t_sae lt 0
  echo "latch_offset: SAE gave no edge"
  quit 1
end
meas tran m_vref find v(vref) at=0.9n
let vref_now = m_vref
let stop = t_sae + 2n
* Q is read just inside the run's end, since a measure at the last point falls outside it
let decide = stop - 20p
setplot const

* Up is Q above a tenth of the supply, so a latch left part way counts as a 1 at every step alike.
* Steps 0 and 1 try the ends of the span, 9 more halve it to 0.8 mV.
dowhile step lt 11
  let level = vref_now + middle
  alter vrbl dc = $&level
  tran 10p $&stop
  meas tran m_q find v(q) at=$&decide
  let up = m_q gt q_level
  setplot const
  if step eq 0
    let ends_low = up
    let middle = high
  else
    if step eq 1
      let ends_high = up
    else
      if up
        let high = middle
      else
        let low = middle
      end
    end
    let middle = (low + high)/2
  end
  let step = step + 1
end

if (ends_low ne 0) or (ends_high ne 1)
  echo "latch_offset: the latch does not flip within the searched span"
  print ends_low ends_high
  quit 1
end
let offset_mv = 1e3*middle
print offset_mv
.endc
.end
