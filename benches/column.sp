Canter column: trim search by the controller's rule, then a read of 1 among rows holding 0 and a read of 0

.include spice/canter_cell8t.sp
.include spice/canter_column.sp
.include spice/canter_replica_column.sp

* sweep = 1 reads at every code instead of stopping at the trim (make drift)
.param sweep=0

* supply, clock and bench inputs
vsup vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 5n 0.1n 0.1n 9.9n 20n)
rclk clk_src clk 50
vawake awake_src 0 {vdd}
rawake awake_src awake_in 1000
vre re_src 0 {vdd}
rre re_src re_in 1000
* rows 1, 0 and 1 at the edges of 5, 25 and 45 ns
va0 a0_src 0 pwl(0 {vdd} 15n {vdd} 15.1n 0 35n 0 35.1n {vdd})
ra0 a0_src a0_d 1000
* code bits, set by alter in the control block
vc0 c0_src 0 0
rc0 c0_src code_d0 1000
vc1 c1_src 0 0
rc1 c1_src code_d1 1000
vc2 c2_src 0 0
rc2 c2_src code_d2 1000
vlow low 0 0

* the interface: AWAKE gate, RE from its mux, and 23 clock pins on the clkbuf_4
xawake awake_in vdd 0 0 vdd vdd awake sky130_fd_sc_hd__and2_1
xbuf_re re_in 0 0 vdd vdd re sky130_fd_sc_hd__buf_1
xclk clk 0 0 vdd vdd clk_int sky130_fd_sc_hd__clkbuf_4
xcclk clk_int 0 0 vdd vdd c_clk sky130_fd_sc_hd__buf_1
xffa0 clk_int a0_d 0 0 vdd vdd a0 sky130_fd_sc_hd__dfxtp_1
xffa1 clk_int low 0 0 vdd vdd a1 sky130_fd_sc_hd__dfxtp_1
xffa2 clk_int low 0 0 vdd vdd a2 sky130_fd_sc_hd__dfxtp_1
xffa3 clk_int low 0 0 vdd vdd a3 sky130_fd_sc_hd__dfxtp_1
xffd0 clk_int low 0 0 vdd vdd d0 sky130_fd_sc_hd__dfxtp_1
xffd1 clk_int low 0 0 vdd vdd d1 sky130_fd_sc_hd__dfxtp_1
xffd2 clk_int low 0 0 vdd vdd d2 sky130_fd_sc_hd__dfxtp_1
xffd3 clk_int low 0 0 vdd vdd d3 sky130_fd_sc_hd__dfxtp_1
xffd4 clk_int low 0 0 vdd vdd d4 sky130_fd_sc_hd__dfxtp_1
xffd5 clk_int low 0 0 vdd vdd d5 sky130_fd_sc_hd__dfxtp_1
xffd6 clk_int low 0 0 vdd vdd d6 sky130_fd_sc_hd__dfxtp_1
xffd7 clk_int low 0 0 vdd vdd d7 sky130_fd_sc_hd__dfxtp_1
xffd8 clk_int low 0 0 vdd vdd d8 sky130_fd_sc_hd__dfxtp_1
xffd9 clk_int low 0 0 vdd vdd d9 sky130_fd_sc_hd__dfxtp_1
xffd10 clk_int low 0 0 vdd vdd d10 sky130_fd_sc_hd__dfxtp_1
xffd11 clk_int low 0 0 vdd vdd d11 sky130_fd_sc_hd__dfxtp_1
xffd12 clk_int low 0 0 vdd vdd d12 sky130_fd_sc_hd__dfxtp_1
xffd13 clk_int low 0 0 vdd vdd d13 sky130_fd_sc_hd__dfxtp_1
xffd14 clk_int low 0 0 vdd vdd d14 sky130_fd_sc_hd__dfxtp_1
xffd15 clk_int low 0 0 vdd vdd d15 sky130_fd_sc_hd__dfxtp_1
xlatch0 code_d0 clk_int 0 0 vdd vdd code0 sky130_fd_sc_hd__dlxtn_1
xlatch1 code_d1 clk_int 0 0 vdd vdd code1 sky130_fd_sc_hd__dlxtn_1
xlatch2 code_d2 clk_int 0 0 vdd vdd code2 sky130_fd_sc_hd__dlxtn_1

* timing, delay line, reference and decoder as in the macro
xtim clk awake re low preb wlen_r wlen_w dly_in vdd 0 canter_timing
xdl dly_in code0 code1 code2 sae vdd 0 canter_delay_line
xref awake vref vdd 0 canter_reference
xdec a0 a1 a2 a3 wlen_r wlen_w rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 vdd 0 canter_row_decoder

* data column and replica column
xcol wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 d0 wlen_w preb sae vref q vdd 0 canter_column
xrep rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 preb sae vref rep_q vdd 0 canter_replica_column
xbq q 0 0 vdd vdd q_out sky130_fd_sc_hd__buf_2
cq q_out 0 20f

* The other 15 columns as in code_sweep: precharge, latch and Q driver on SAE, PREB and VREF,
* read stacks holding 1 on the two wordlines that rise, and the drawn column's wire on SAE,
* PREB and RWL (13.1, 4.5 and 3.9 fF each, extracted). The trees' wire is 30 fF each.
csae sae 0 226.5f
cpreb preb 0 97.5f
xpre_x0 preb rbl_x0 vdd canter_precharge
crbl_x0 rbl_x0 0 12f
xsa_x0 sae rbl_x0 vref q_x0 vdd 0 canter_sense_latch
xbq_x0 q_x0 0 0 vdd vdd q_out_x0 sky130_fd_sc_hd__buf_2
xrwl_x0_0 rwl0 rbl_x0 0 vdd 0 canter_cell_replica
xrwl_x0_1 rwl1 rbl_x0 0 vdd 0 canter_cell_replica
xpre_x1 preb rbl_x1 vdd canter_precharge
crbl_x1 rbl_x1 0 12f
xsa_x1 sae rbl_x1 vref q_x1 vdd 0 canter_sense_latch
xbq_x1 q_x1 0 0 vdd vdd q_out_x1 sky130_fd_sc_hd__buf_2
xrwl_x1_0 rwl0 rbl_x1 0 vdd 0 canter_cell_replica
xrwl_x1_1 rwl1 rbl_x1 0 vdd 0 canter_cell_replica
xpre_x2 preb rbl_x2 vdd canter_precharge
crbl_x2 rbl_x2 0 12f
xsa_x2 sae rbl_x2 vref q_x2 vdd 0 canter_sense_latch
xbq_x2 q_x2 0 0 vdd vdd q_out_x2 sky130_fd_sc_hd__buf_2
xrwl_x2_0 rwl0 rbl_x2 0 vdd 0 canter_cell_replica
xrwl_x2_1 rwl1 rbl_x2 0 vdd 0 canter_cell_replica
xpre_x3 preb rbl_x3 vdd canter_precharge
crbl_x3 rbl_x3 0 12f
xsa_x3 sae rbl_x3 vref q_x3 vdd 0 canter_sense_latch
xbq_x3 q_x3 0 0 vdd vdd q_out_x3 sky130_fd_sc_hd__buf_2
xrwl_x3_0 rwl0 rbl_x3 0 vdd 0 canter_cell_replica
xrwl_x3_1 rwl1 rbl_x3 0 vdd 0 canter_cell_replica
xpre_x4 preb rbl_x4 vdd canter_precharge
crbl_x4 rbl_x4 0 12f
xsa_x4 sae rbl_x4 vref q_x4 vdd 0 canter_sense_latch
xbq_x4 q_x4 0 0 vdd vdd q_out_x4 sky130_fd_sc_hd__buf_2
xrwl_x4_0 rwl0 rbl_x4 0 vdd 0 canter_cell_replica
xrwl_x4_1 rwl1 rbl_x4 0 vdd 0 canter_cell_replica
xpre_x5 preb rbl_x5 vdd canter_precharge
crbl_x5 rbl_x5 0 12f
xsa_x5 sae rbl_x5 vref q_x5 vdd 0 canter_sense_latch
xbq_x5 q_x5 0 0 vdd vdd q_out_x5 sky130_fd_sc_hd__buf_2
xrwl_x5_0 rwl0 rbl_x5 0 vdd 0 canter_cell_replica
xrwl_x5_1 rwl1 rbl_x5 0 vdd 0 canter_cell_replica
xpre_x6 preb rbl_x6 vdd canter_precharge
crbl_x6 rbl_x6 0 12f
xsa_x6 sae rbl_x6 vref q_x6 vdd 0 canter_sense_latch
xbq_x6 q_x6 0 0 vdd vdd q_out_x6 sky130_fd_sc_hd__buf_2
xrwl_x6_0 rwl0 rbl_x6 0 vdd 0 canter_cell_replica
xrwl_x6_1 rwl1 rbl_x6 0 vdd 0 canter_cell_replica
xpre_x7 preb rbl_x7 vdd canter_precharge
crbl_x7 rbl_x7 0 12f
xsa_x7 sae rbl_x7 vref q_x7 vdd 0 canter_sense_latch
xbq_x7 q_x7 0 0 vdd vdd q_out_x7 sky130_fd_sc_hd__buf_2
xrwl_x7_0 rwl0 rbl_x7 0 vdd 0 canter_cell_replica
xrwl_x7_1 rwl1 rbl_x7 0 vdd 0 canter_cell_replica
xpre_x8 preb rbl_x8 vdd canter_precharge
crbl_x8 rbl_x8 0 12f
xsa_x8 sae rbl_x8 vref q_x8 vdd 0 canter_sense_latch
xbq_x8 q_x8 0 0 vdd vdd q_out_x8 sky130_fd_sc_hd__buf_2
xrwl_x8_0 rwl0 rbl_x8 0 vdd 0 canter_cell_replica
xrwl_x8_1 rwl1 rbl_x8 0 vdd 0 canter_cell_replica
xpre_x9 preb rbl_x9 vdd canter_precharge
crbl_x9 rbl_x9 0 12f
xsa_x9 sae rbl_x9 vref q_x9 vdd 0 canter_sense_latch
xbq_x9 q_x9 0 0 vdd vdd q_out_x9 sky130_fd_sc_hd__buf_2
xrwl_x9_0 rwl0 rbl_x9 0 vdd 0 canter_cell_replica
xrwl_x9_1 rwl1 rbl_x9 0 vdd 0 canter_cell_replica
xpre_x10 preb rbl_x10 vdd canter_precharge
crbl_x10 rbl_x10 0 12f
xsa_x10 sae rbl_x10 vref q_x10 vdd 0 canter_sense_latch
xbq_x10 q_x10 0 0 vdd vdd q_out_x10 sky130_fd_sc_hd__buf_2
xrwl_x10_0 rwl0 rbl_x10 0 vdd 0 canter_cell_replica
xrwl_x10_1 rwl1 rbl_x10 0 vdd 0 canter_cell_replica
xpre_x11 preb rbl_x11 vdd canter_precharge
crbl_x11 rbl_x11 0 12f
xsa_x11 sae rbl_x11 vref q_x11 vdd 0 canter_sense_latch
xbq_x11 q_x11 0 0 vdd vdd q_out_x11 sky130_fd_sc_hd__buf_2
xrwl_x11_0 rwl0 rbl_x11 0 vdd 0 canter_cell_replica
xrwl_x11_1 rwl1 rbl_x11 0 vdd 0 canter_cell_replica
xpre_x12 preb rbl_x12 vdd canter_precharge
crbl_x12 rbl_x12 0 12f
xsa_x12 sae rbl_x12 vref q_x12 vdd 0 canter_sense_latch
xbq_x12 q_x12 0 0 vdd vdd q_out_x12 sky130_fd_sc_hd__buf_2
xrwl_x12_0 rwl0 rbl_x12 0 vdd 0 canter_cell_replica
xrwl_x12_1 rwl1 rbl_x12 0 vdd 0 canter_cell_replica
xpre_x13 preb rbl_x13 vdd canter_precharge
crbl_x13 rbl_x13 0 12f
xsa_x13 sae rbl_x13 vref q_x13 vdd 0 canter_sense_latch
xbq_x13 q_x13 0 0 vdd vdd q_out_x13 sky130_fd_sc_hd__buf_2
xrwl_x13_0 rwl0 rbl_x13 0 vdd 0 canter_cell_replica
xrwl_x13_1 rwl1 rbl_x13 0 vdd 0 canter_cell_replica
xpre_x14 preb rbl_x14 vdd canter_precharge
crbl_x14 rbl_x14 0 12f
xsa_x14 sae rbl_x14 vref q_x14 vdd 0 canter_sense_latch
xbq_x14 q_x14 0 0 vdd vdd q_out_x14 sky130_fd_sc_hd__buf_2
xrwl_x14_0 rwl0 rbl_x14 0 vdd 0 canter_cell_replica
xrwl_x14_1 rwl1 rbl_x14 0 vdd 0 canter_cell_replica
crwl_x0 rwl0 0 58.5f
crwl_x1 rwl1 0 58.5f

* row 1 holds 1 and the other 15 rows hold 0, so they all leak onto the RBL in a read of 1
.ic v(xcol.xcell0.q)=0 v(xcol.xcell1.q)=1.5 v(xcol.xcell2.q)=0 v(xcol.xcell3.q)=0 v(xcol.xcell4.q)=0 v(xcol.xcell5.q)=0 v(xcol.xcell6.q)=0 v(xcol.xcell7.q)=0 v(xcol.xcell8.q)=0 v(xcol.xcell9.q)=0 v(xcol.xcell10.q)=0 v(xcol.xcell11.q)=0 v(xcol.xcell12.q)=0 v(xcol.xcell13.q)=0 v(xcol.xcell14.q)=0 v(xcol.xcell15.q)=0
.ic v(q)=1.5 v(xrep.rep_latch)=1.5

.save v(sae) v(q) v(rep_q) v(vref) v(xcol.rbl) v(xrep.rbl) v(xcol.xsa.outa) v(xcol.xsa.outb)
.csparam vdd_level = {vdd}
.csparam sweep_mode = {sweep}

.control
set num_threads=1
set try = 0
set first_pass = 8
set final = 0
while 1

  * Code under test onto the code latches' sources. alter needs no reset, which would
  * reload the kit's models (about 12 s) at every code.
  let bit2 = $try ge 4
  let bit1 = ($try - 4*bit2) ge 2
  let bit0 = $try - 4*bit2 - 2*bit1
  let level0 = bit0*vdd_level
  let level1 = bit1*vdd_level
  let level2 = bit2*vdd_level
  alter vc0 dc = $&level0
  alter vc1 dc = $&level1
  alter vc2 dc = $&level2
  tran 50p 65n

  * edges at 25 ns (row 0, a read of 0) and 45 ns (row 1, a read of 1)
  let half = vdd_level/2
  meas tran t_sae_0 when v(sae)=$&half rise=1 from=25n to=44.5n
  meas tran t_sae_1 when v(sae)=$&half rise=1 from=45n to=64.5n
  meas tran rep_0 find v(rep_q) at=44.5n
  meas tran rep_1 find v(rep_q) at=64.5n
  meas tran data_0 find v(q) at=44.5n
  meas tran data_1 find v(q) at=64.5n
  let replica_swing = v(vref) - v(xrep.rbl)
  meas tran rep_swing find replica_swing at=t_sae_0

  * The data latch has decided once its outputs are half a supply apart. One that never
  * gets there keeps the sentinel, counts as an error and is judged to the end of its cycle.
  let split = abs(v(xcol.xsa.outa) - v(xcol.xsa.outb))
  let t_dec_0 = 0
  let t_dec_1 = 0
  meas tran t_dec_0 when split=$&half rise=1 from=$&t_sae_0 to=44.5n
  meas tran t_dec_1 when split=$&half rise=1 from=$&t_sae_1 to=64.5n
  let undecided = (t_dec_0 eq 0) + (t_dec_1 eq 0)
  let t_end_0 = t_dec_0 + (t_dec_0 eq 0)*44.5e-9
  let t_end_1 = t_dec_1 + (t_dec_1 eq 0)*64.5e-9

  * Margins from SAE to the decision, after kickback and leakage droop. min takes only time
  * points inside the window, so the end of the window is interpolated and taken as well.
  let low_side = v(vref) - v(xcol.rbl)
  let high_side = v(xcol.rbl) - v(vref)
  meas tran low_min min low_side from=$&t_sae_0 to=$&t_end_0
  meas tran high_min min high_side from=$&t_sae_1 to=$&t_end_1
  meas tran low_end find low_side at=$&t_end_0
  meas tran high_end find high_side at=$&t_end_1
  let read0_mv = 1e3*((low_min lt low_end)*low_min + (low_min ge low_end)*low_end)
  let read1_mv = 1e3*((high_min lt high_end)*high_min + (high_min ge high_end)*high_end)
  let data_errors = (data_0 gt half) + (data_1 lt half) + undecided
  let passed = (rep_0 lt half) * (rep_1 gt half)

  * the figures of the code that the controller's rule picks, kept across the loop
  let picked = $first_pass + 1
  if picked gt 7
    let picked = 7
  end
  if picked eq $try
    let rep_swing_mv = rep_swing*1e3
    let t_sae_ns = (t_sae_1 - 45e-9)*1e9
    set picked_errors = $&data_errors
    set picked_read1 = $&read1_mv
    set picked_read0 = $&read0_mv
    set picked_rep_swing = $&rep_swing_mv
    set picked_t_sae = $&t_sae_ns
  end

  if sweep_mode gt 0
    * every code, for the drift cross-check
    let pass_mark = passed
    echo "pass_$try = $&pass_mark"
    echo "errors_$try = $&data_errors"
    echo "read1_mv_$try = $&read1_mv"
    echo "read0_mv_$try = $&read0_mv"
    if passed gt 0
      if $first_pass gt $try
        set first_pass = $try
      end
    end
    if $try ge 7
      break
    end
    let next = $try + 1
    set try = $&next
    continue
  end

  if $final gt 0
    break
  end

  * the controller's rule: the first passing code plus one, or 7 with CAL_FAIL
  if passed gt 0
    set first_pass = $try
    let next = $try + 1
    if next gt 7
      let next = 7
    end
    set try = $&next
    set final = 1
    continue
  end
  if $try ge 7
    set final = 1
    continue
  end
  let next = $try + 1
  set try = $&next
end

let first_pass = $first_pass
let code = first_pass + 1
if code gt 7
  let code = 7
end
let cal_fail = first_pass ge 7
let errors = $picked_errors
let read1_margin_mv = $picked_read1
let read0_margin_mv = $picked_read0
let margin_mv = read0_margin_mv
if read1_margin_mv lt margin_mv
  let margin_mv = read1_margin_mv
end
let rep_swing_mv = $picked_rep_swing
let t_sae_ns = $picked_t_sae
print first_pass code cal_fail errors read1_margin_mv read0_margin_mv margin_mv rep_swing_mv t_sae_ns
.endc
.end
