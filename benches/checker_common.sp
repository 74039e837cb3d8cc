* checker body shared by checker.sp and checker_inv.sp, which set the driver's case and inverse

.include benches/macro_bench.sp

* Every cell starts with the opposite of what is written, so every first write flips it. The drawn
* column names the storage node xcellN_q (the schematic xcellN.q), and signoff voids a run that
* sets a node that does not exist, so a --schematic run of this deck fails.
.param even={1.5*(1-inverse)} odd={1.5*inverse}
.ic v(xdut.xcol0.xcell0_q)={even} v(xdut.xcol0.xcell1_q)={odd} v(xdut.xcol0.xcell2_q)={even} v(xdut.xcol0.xcell3_q)={odd} v(xdut.xcol0.xcell4_q)={even} v(xdut.xcol0.xcell5_q)={odd} v(xdut.xcol0.xcell6_q)={even} v(xdut.xcol0.xcell7_q)={odd} v(xdut.xcol0.xcell8_q)={even} v(xdut.xcol0.xcell9_q)={odd} v(xdut.xcol0.xcell10_q)={even} v(xdut.xcol0.xcell11_q)={odd} v(xdut.xcol0.xcell12_q)={even} v(xdut.xcol0.xcell13_q)={odd} v(xdut.xcol0.xcell14_q)={even} v(xdut.xcol0.xcell15_q)={odd}
.ic v(xdut.xcol1.xcell0_q)={odd} v(xdut.xcol1.xcell1_q)={even} v(xdut.xcol1.xcell2_q)={odd} v(xdut.xcol1.xcell3_q)={even} v(xdut.xcol1.xcell4_q)={odd} v(xdut.xcol1.xcell5_q)={even} v(xdut.xcol1.xcell6_q)={odd} v(xdut.xcol1.xcell7_q)={even} v(xdut.xcol1.xcell8_q)={odd} v(xdut.xcol1.xcell9_q)={even} v(xdut.xcol1.xcell10_q)={odd} v(xdut.xcol1.xcell11_q)={even} v(xdut.xcol1.xcell12_q)={odd} v(xdut.xcol1.xcell13_q)={even} v(xdut.xcol1.xcell14_q)={odd} v(xdut.xcol1.xcell15_q)={even}
.ic v(xdut.xcol2.xcell0_q)={even} v(xdut.xcol2.xcell1_q)={odd} v(xdut.xcol2.xcell2_q)={even} v(xdut.xcol2.xcell3_q)={odd} v(xdut.xcol2.xcell4_q)={even} v(xdut.xcol2.xcell5_q)={odd} v(xdut.xcol2.xcell6_q)={even} v(xdut.xcol2.xcell7_q)={odd} v(xdut.xcol2.xcell8_q)={even} v(xdut.xcol2.xcell9_q)={odd} v(xdut.xcol2.xcell10_q)={even} v(xdut.xcol2.xcell11_q)={odd} v(xdut.xcol2.xcell12_q)={even} v(xdut.xcol2.xcell13_q)={odd} v(xdut.xcol2.xcell14_q)={even} v(xdut.xcol2.xcell15_q)={odd}
.ic v(xdut.xcol3.xcell0_q)={odd} v(xdut.xcol3.xcell1_q)={even} v(xdut.xcol3.xcell2_q)={odd} v(xdut.xcol3.xcell3_q)={even} v(xdut.xcol3.xcell4_q)={odd} v(xdut.xcol3.xcell5_q)={even} v(xdut.xcol3.xcell6_q)={odd} v(xdut.xcol3.xcell7_q)={even} v(xdut.xcol3.xcell8_q)={odd} v(xdut.xcol3.xcell9_q)={even} v(xdut.xcol3.xcell10_q)={odd} v(xdut.xcol3.xcell11_q)={even} v(xdut.xcol3.xcell12_q)={odd} v(xdut.xcol3.xcell13_q)={even} v(xdut.xcol3.xcell14_q)={odd} v(xdut.xcol3.xcell15_q)={even}
.ic v(xdut.xcol4.xcell0_q)={even} v(xdut.xcol4.xcell1_q)={odd} v(xdut.xcol4.xcell2_q)={even} v(xdut.xcol4.xcell3_q)={odd} v(xdut.xcol4.xcell4_q)={even} v(xdut.xcol4.xcell5_q)={odd} v(xdut.xcol4.xcell6_q)={even} v(xdut.xcol4.xcell7_q)={odd} v(xdut.xcol4.xcell8_q)={even} v(xdut.xcol4.xcell9_q)={odd} v(xdut.xcol4.xcell10_q)={even} v(xdut.xcol4.xcell11_q)={odd} v(xdut.xcol4.xcell12_q)={even} v(xdut.xcol4.xcell13_q)={odd} v(xdut.xcol4.xcell14_q)={even} v(xdut.xcol4.xcell15_q)={odd}
.ic v(xdut.xcol5.xcell0_q)={odd} v(xdut.xcol5.xcell1_q)={even} v(xdut.xcol5.xcell2_q)={odd} v(xdut.xcol5.xcell3_q)={even} v(xdut.xcol5.xcell4_q)={odd} v(xdut.xcol5.xcell5_q)={even} v(xdut.xcol5.xcell6_q)={odd} v(xdut.xcol5.xcell7_q)={even} v(xdut.xcol5.xcell8_q)={odd} v(xdut.xcol5.xcell9_q)={even} v(xdut.xcol5.xcell10_q)={odd} v(xdut.xcol5.xcell11_q)={even} v(xdut.xcol5.xcell12_q)={odd} v(xdut.xcol5.xcell13_q)={even} v(xdut.xcol5.xcell14_q)={odd} v(xdut.xcol5.xcell15_q)={even}
.ic v(xdut.xcol6.xcell0_q)={even} v(xdut.xcol6.xcell1_q)={odd} v(xdut.xcol6.xcell2_q)={even} v(xdut.xcol6.xcell3_q)={odd} v(xdut.xcol6.xcell4_q)={even} v(xdut.xcol6.xcell5_q)={odd} v(xdut.xcol6.xcell6_q)={even} v(xdut.xcol6.xcell7_q)={odd} v(xdut.xcol6.xcell8_q)={even} v(xdut.xcol6.xcell9_q)={odd} v(xdut.xcol6.xcell10_q)={even} v(xdut.xcol6.xcell11_q)={odd} v(xdut.xcol6.xcell12_q)={even} v(xdut.xcol6.xcell13_q)={odd} v(xdut.xcol6.xcell14_q)={even} v(xdut.xcol6.xcell15_q)={odd}
.ic v(xdut.xcol7.xcell0_q)={odd} v(xdut.xcol7.xcell1_q)={even} v(xdut.xcol7.xcell2_q)={odd} v(xdut.xcol7.xcell3_q)={even} v(xdut.xcol7.xcell4_q)={odd} v(xdut.xcol7.xcell5_q)={even} v(xdut.xcol7.xcell6_q)={odd} v(xdut.xcol7.xcell7_q)={even} v(xdut.xcol7.xcell8_q)={odd} v(xdut.xcol7.xcell9_q)={even} v(xdut.xcol7.xcell10_q)={odd} v(xdut.xcol7.xcell11_q)={even} v(xdut.xcol7.xcell12_q)={odd} v(xdut.xcol7.xcell13_q)={even} v(xdut.xcol7.xcell14_q)={odd} v(xdut.xcol7.xcell15_q)={even}
.ic v(xdut.xcol8.xcell0_q)={even} v(xdut.xcol8.xcell1_q)={odd} v(xdut.xcol8.xcell2_q)={even} v(xdut.xcol8.xcell3_q)={odd} v(xdut.xcol8.xcell4_q)={even} v(xdut.xcol8.xcell5_q)={odd} v(xdut.xcol8.xcell6_q)={even} v(xdut.xcol8.xcell7_q)={odd} v(xdut.xcol8.xcell8_q)={even} v(xdut.xcol8.xcell9_q)={odd} v(xdut.xcol8.xcell10_q)={even} v(xdut.xcol8.xcell11_q)={odd} v(xdut.xcol8.xcell12_q)={even} v(xdut.xcol8.xcell13_q)={odd} v(xdut.xcol8.xcell14_q)={even} v(xdut.xcol8.xcell15_q)={odd}
.ic v(xdut.xcol9.xcell0_q)={odd} v(xdut.xcol9.xcell1_q)={even} v(xdut.xcol9.xcell2_q)={odd} v(xdut.xcol9.xcell3_q)={even} v(xdut.xcol9.xcell4_q)={odd} v(xdut.xcol9.xcell5_q)={even} v(xdut.xcol9.xcell6_q)={odd} v(xdut.xcol9.xcell7_q)={even} v(xdut.xcol9.xcell8_q)={odd} v(xdut.xcol9.xcell9_q)={even} v(xdut.xcol9.xcell10_q)={odd} v(xdut.xcol9.xcell11_q)={even} v(xdut.xcol9.xcell12_q)={odd} v(xdut.xcol9.xcell13_q)={even} v(xdut.xcol9.xcell14_q)={odd} v(xdut.xcol9.xcell15_q)={even}
.ic v(xdut.xcol10.xcell0_q)={even} v(xdut.xcol10.xcell1_q)={odd} v(xdut.xcol10.xcell2_q)={even} v(xdut.xcol10.xcell3_q)={odd} v(xdut.xcol10.xcell4_q)={even} v(xdut.xcol10.xcell5_q)={odd} v(xdut.xcol10.xcell6_q)={even} v(xdut.xcol10.xcell7_q)={odd} v(xdut.xcol10.xcell8_q)={even} v(xdut.xcol10.xcell9_q)={odd} v(xdut.xcol10.xcell10_q)={even} v(xdut.xcol10.xcell11_q)={odd} v(xdut.xcol10.xcell12_q)={even} v(xdut.xcol10.xcell13_q)={odd} v(xdut.xcol10.xcell14_q)={even} v(xdut.xcol10.xcell15_q)={odd}
.ic v(xdut.xcol11.xcell0_q)={odd} v(xdut.xcol11.xcell1_q)={even} v(xdut.xcol11.xcell2_q)={odd} v(xdut.xcol11.xcell3_q)={even} v(xdut.xcol11.xcell4_q)={odd} v(xdut.xcol11.xcell5_q)={even} v(xdut.xcol11.xcell6_q)={odd} v(xdut.xcol11.xcell7_q)={even} v(xdut.xcol11.xcell8_q)={odd} v(xdut.xcol11.xcell9_q)={even} v(xdut.xcol11.xcell10_q)={odd} v(xdut.xcol11.xcell11_q)={even} v(xdut.xcol11.xcell12_q)={odd} v(xdut.xcol11.xcell13_q)={even} v(xdut.xcol11.xcell14_q)={odd} v(xdut.xcol11.xcell15_q)={even}
.ic v(xdut.xcol12.xcell0_q)={even} v(xdut.xcol12.xcell1_q)={odd} v(xdut.xcol12.xcell2_q)={even} v(xdut.xcol12.xcell3_q)={odd} v(xdut.xcol12.xcell4_q)={even} v(xdut.xcol12.xcell5_q)={odd} v(xdut.xcol12.xcell6_q)={even} v(xdut.xcol12.xcell7_q)={odd} v(xdut.xcol12.xcell8_q)={even} v(xdut.xcol12.xcell9_q)={odd} v(xdut.xcol12.xcell10_q)={even} v(xdut.xcol12.xcell11_q)={odd} v(xdut.xcol12.xcell12_q)={even} v(xdut.xcol12.xcell13_q)={odd} v(xdut.xcol12.xcell14_q)={even} v(xdut.xcol12.xcell15_q)={odd}
.ic v(xdut.xcol13.xcell0_q)={odd} v(xdut.xcol13.xcell1_q)={even} v(xdut.xcol13.xcell2_q)={odd} v(xdut.xcol13.xcell3_q)={even} v(xdut.xcol13.xcell4_q)={odd} v(xdut.xcol13.xcell5_q)={even} v(xdut.xcol13.xcell6_q)={odd} v(xdut.xcol13.xcell7_q)={even} v(xdut.xcol13.xcell8_q)={odd} v(xdut.xcol13.xcell9_q)={even} v(xdut.xcol13.xcell10_q)={odd} v(xdut.xcol13.xcell11_q)={even} v(xdut.xcol13.xcell12_q)={odd} v(xdut.xcol13.xcell13_q)={even} v(xdut.xcol13.xcell14_q)={odd} v(xdut.xcol13.xcell15_q)={even}
.ic v(xdut.xcol14.xcell0_q)={even} v(xdut.xcol14.xcell1_q)={odd} v(xdut.xcol14.xcell2_q)={even} v(xdut.xcol14.xcell3_q)={odd} v(xdut.xcol14.xcell4_q)={even} v(xdut.xcol14.xcell5_q)={odd} v(xdut.xcol14.xcell6_q)={even} v(xdut.xcol14.xcell7_q)={odd} v(xdut.xcol14.xcell8_q)={even} v(xdut.xcol14.xcell9_q)={odd} v(xdut.xcol14.xcell10_q)={even} v(xdut.xcol14.xcell11_q)={odd} v(xdut.xcol14.xcell12_q)={even} v(xdut.xcol14.xcell13_q)={odd} v(xdut.xcol14.xcell14_q)={even} v(xdut.xcol14.xcell15_q)={odd}
.ic v(xdut.xcol15.xcell0_q)={odd} v(xdut.xcol15.xcell1_q)={even} v(xdut.xcol15.xcell2_q)={odd} v(xdut.xcol15.xcell3_q)={even} v(xdut.xcol15.xcell4_q)={odd} v(xdut.xcol15.xcell5_q)={even} v(xdut.xcol15.xcell6_q)={odd} v(xdut.xcol15.xcell7_q)={even} v(xdut.xcol15.xcell8_q)={odd} v(xdut.xcol15.xcell9_q)={even} v(xdut.xcol15.xcell10_q)={odd} v(xdut.xcol15.xcell11_q)={even} v(xdut.xcol15.xcell12_q)={odd} v(xdut.xcol15.xcell13_q)={even} v(xdut.xcol15.xcell14_q)={odd} v(xdut.xcol15.xcell15_q)={even}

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
