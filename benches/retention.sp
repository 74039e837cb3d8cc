Canter retention: two words written, sleep one cycle after the last write, wake, recalibrate, read without rewriting

acase1 d_case1 bench_high
acase0 d_case0 bench_low
.include benches/macro_bench.sp

* Words 5 and 10 start with the opposite of what is written. Row 1 is what the second calibration
* leaves on Q, the opposite of word 10, so the first read toggles every bit.
* The drawn column names the storage node xcellN_q (the schematic xcellN.q), and signoff voids a
* run that sets a node that does not exist, so a --schematic run of this deck fails.
.ic v(xdut.xcol0.xcell1_q)=0 v(xdut.xcol0.xcell5_q)=1.5 v(xdut.xcol0.xcell10_q)=0
.ic v(xdut.xcol1.xcell1_q)=1.5 v(xdut.xcol1.xcell5_q)=0 v(xdut.xcol1.xcell10_q)=1.5
.ic v(xdut.xcol2.xcell1_q)=0 v(xdut.xcol2.xcell5_q)=1.5 v(xdut.xcol2.xcell10_q)=0
.ic v(xdut.xcol3.xcell1_q)=1.5 v(xdut.xcol3.xcell5_q)=0 v(xdut.xcol3.xcell10_q)=1.5
.ic v(xdut.xcol4.xcell1_q)=0 v(xdut.xcol4.xcell5_q)=1.5 v(xdut.xcol4.xcell10_q)=0
.ic v(xdut.xcol5.xcell1_q)=1.5 v(xdut.xcol5.xcell5_q)=0 v(xdut.xcol5.xcell10_q)=1.5
.ic v(xdut.xcol6.xcell1_q)=0 v(xdut.xcol6.xcell5_q)=1.5 v(xdut.xcol6.xcell10_q)=0
.ic v(xdut.xcol7.xcell1_q)=1.5 v(xdut.xcol7.xcell5_q)=0 v(xdut.xcol7.xcell10_q)=1.5
.ic v(xdut.xcol8.xcell1_q)=0 v(xdut.xcol8.xcell5_q)=1.5 v(xdut.xcol8.xcell10_q)=0
.ic v(xdut.xcol9.xcell1_q)=1.5 v(xdut.xcol9.xcell5_q)=0 v(xdut.xcol9.xcell10_q)=1.5
.ic v(xdut.xcol10.xcell1_q)=0 v(xdut.xcol10.xcell5_q)=1.5 v(xdut.xcol10.xcell10_q)=0
.ic v(xdut.xcol11.xcell1_q)=1.5 v(xdut.xcol11.xcell5_q)=0 v(xdut.xcol11.xcell10_q)=1.5
.ic v(xdut.xcol12.xcell1_q)=0 v(xdut.xcol12.xcell5_q)=1.5 v(xdut.xcol12.xcell10_q)=0
.ic v(xdut.xcol13.xcell1_q)=1.5 v(xdut.xcol13.xcell5_q)=0 v(xdut.xcol13.xcell10_q)=1.5
.ic v(xdut.xcol14.xcell1_q)=0 v(xdut.xcol14.xcell5_q)=1.5 v(xdut.xcol14.xcell10_q)=0
.ic v(xdut.xcol15.xcell1_q)=1.5 v(xdut.xcol15.xcell5_q)=0 v(xdut.xcol15.xcell10_q)=1.5

* stopped once the driver is done; the end time covers two calibrations of 40 cycles
* Steps up to 2 ns in quiet phases, and bypass as in the checker decks, whose errors and
* calibration cycles it leaves unchanged.
.options bypass=1
.tran 0.5n 2200n 0 2n
.csparam vdd_level = {vdd}

.control
set num_threads=1
let half = vdd_level/2
stop when v(done) > $&half
run
let period = 20e-9
let first_edge = 5e-9

* the second calibration must finish with CAL_FAIL low before the reads
let t_wake = -1
let t_ready_again = -1
let t_done = -1
meas tran t_wake when v(rst_n)=$&half rise=2
let ready_clean = v(ready) - v(cal_fail)
meas tran t_ready_again when ready_clean=$&half rise=2
meas tran t_done when v(done)=$&half rise=1
if (t_wake lt 0) or (t_ready_again lt 0) or (t_done lt 0)
  echo "retention: no wake, no second calibration or no end of the vectors"
  quit 1
end
let recal_cycles = ceil((t_ready_again - t_wake)/period)

* every read after the wake: Q against the expected word, and an edge on every bit that toggles
let t_first = first_edge + period*ceil((t_ready_again - first_edge)/period)
let cycles = floor((t_done - t_first)/period + 0.5)
let errors = 0
let reads = 0
let cycle = 0
repeat $&cycles
  let t_edge = t_first + cycle*period
  let t_mid = t_edge + period/2
  let t_end = t_edge + period - 0.5e-9
  meas tran is_read find v(read) at=$&t_mid
  if is_read gt half
    let reads = reads + 1
    let bit = 0
    repeat 16
      meas tran expected find v(exp$&bit) at=$&t_mid
      meas tran q_before find v(q$&bit) at=$&t_edge
      meas tran q_after find v(q$&bit) at=$&t_end
      let want = expected gt half
      let wrong = abs((q_after gt half) - want)
      if (wrong eq 0) and ((q_before gt half) ne want)
        let t_q = -1
        if want
          meas tran t_q when v(q$&bit)=$&half rise=1 from=$&t_edge to=$&t_end
        else
          meas tran t_q when v(q$&bit)=$&half fall=1 from=$&t_edge to=$&t_end
        end
        let wrong = t_q lt 0
      end
      let errors = errors + wrong
      let bit = bit + 1
    end
  end
  let cycle = cycle + 1
end
if reads ne 2
  echo "retention: $&reads reads after the wake, 2 expected"
  quit 1
end
print errors recal_cycles
.endc
.end
