* checker body shared by checker.sp and checker_inv.sp, which set the driver's case and inverse

.include benches/macro_bench.sp

* Every cell starts with the opposite of what is written, so every first write flips it. The
* generated sources push 1 mA into the cells that start at 1 and out of those at 0 until 0.2 ns.
* They name the drawn column's flat storage nodes (xcellN_q), so a --schematic run of this deck
* does not set the cells.
.param force_even={1m*(1-2*inverse)} force_odd={-force_even}
.include benches/checker_cells.sp

* The run stops once the driver is done. The end time only bounds a macro that never calibrates:
* 40 cycles of calibration, the 38 accesses and some margin. Steps up to 2 ns in quiet phases.
* bypass skips a device's evaluation while its terminals move less than the tolerances. Side by side
* with and without it, the checker's errors, code and calibration cycles were equal at tt, ss and
* ff, access and read current within 0.5 %, for 20 % less CPU. Slow ramps, where it freezes device
* charge (rbl_load), are judged in benches that run without it.
.options bypass=1
.tran 0.5n 1800n 0 2n
.csparam vdd_level = {vdd}

.control
set num_threads=1
let half = vdd_level/2
stop when v(done) > $&half
run
let period = 20e-9
let first_edge = 5e-9

* calibration: cycles from the release of RST_N to READY with CAL_FAIL low
let t_release = -1
let t_good = -1
let t_en = -1
let t_done = -1
meas tran t_release when v(rst_n)=$&half rise=1
let ready_clean = v(ready) - v(cal_fail)
meas tran t_good when ready_clean=$&half rise=1
meas tran t_en when v(en)=$&half rise=1
meas tran t_done when v(done)=$&half rise=1
if (t_release lt 0) or (t_good lt 0) or (t_en lt 0) or (t_done lt 0)
  echo "checker: no calibration, no user access or no end of the vectors"
  quit 1
end
let cal_cycles = ceil((t_good - t_release)/period)

* user cycles, from the first edge after READY
let t_first = first_edge + period*ceil((t_en - first_edge)/period)
let cycles = floor((t_done - t_first)/period + 0.5)
let t_code = t_first - period/2
meas tran code0_v find v(code0) at=$&t_code
meas tran code1_v find v(code1) at=$&t_code
meas tran code2_v find v(code2) at=$&t_code
let code = (code0_v gt half) + 2*(code1_v gt half) + 4*(code2_v gt half)

* Reads: Q against the expected word before the next edge, and the time from the edge to Q at 50 %
* for every bit that toggles. Other cycles: any Q crossing 50 % is a bit that did not hold.
let errors = 0
let q_hold_errors = 0
let worst = 0
let run_state = 0
let run_start = 0
let run_reads = 0
let cycle = 0
repeat $&cycles
  let t_edge = t_first + cycle*period
  let t_mid = t_edge + period/2
  let t_end = t_edge + period - 0.5e-9
  meas tran is_read find v(read) at=$&t_mid
  if is_read gt half
    if run_state eq 0
      let run_state = 1
      let run_start = t_edge
    end
    if run_state eq 1
      let run_reads = run_reads + 1
    end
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
        if t_q lt 0
          let wrong = 1
        else
          let delay = t_q - t_edge
          let worst = (delay gt worst)*delay + (delay le worst)*worst
        end
      end
      let errors = errors + wrong
      let bit = bit + 1
    end
  else
    if run_state eq 1
      let run_state = 2
    end
    let bit = 0
    repeat 16
      meas tran q_low min v(q$&bit) from=$&t_edge to=$&t_end
      meas tran q_high max v(q$&bit) from=$&t_edge to=$&t_end
      let q_hold_errors = q_hold_errors + (q_low lt half)*(q_high gt half)
      let bit = bit + 1
    end
  end
  let cycle = cycle + 1
end

* supply current over the first run of back-to-back reads
let run_end = run_start + run_reads*period
meas tran idd_avg avg i(vsup) from=$&run_start to=$&run_end
let idd_read_ma = -idd_avg*1e3
let t_access_ns = worst*1e9
let span_ns = t_done*1e9
let time_points = length(time)
print errors cal_cycles code idd_read_ma q_hold_errors run_reads span_ns time_points
* a wrong or silent read leaves no access time to judge
if errors eq 0
  print t_access_ns
end
.endc
