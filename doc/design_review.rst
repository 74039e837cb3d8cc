Design review of the plan
=========================

The plan of Canter was reviewed before any circuit was drawn, by reading the specification, the plan and the locked limits against the kit's data. Each fault below was shown by a concrete failing case, fixed in the plan, and is guarded by the bench, row or run named in the last column. DR1 to DR10 come from the first review; DR11 to DR13 come from a second reading of the plan and are entered here as they held for it. DR14 to DR21 come from the review of the built macro, and DR22 onwards from the runs that closed it and from the crossings of the specification's ranges. DR35 to DR37 come from a review of the drawn column, which ran the latch cut from its extraction and read the template and the model, and DR38 to DR43 from the runs that followed it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - id
     - failing case
     - severity
     - fix, or why it waits
     - covered by
   * - DR1
     - The starving legs added current with a set bit, so code 0 was the longest delay. The search from code 0 upward passed at once, and the guard step shortened the delay below the tested one.
     - breaks calibration
     - Delay rises with CODE. Code 0 has every leg on and is the shortest, and the search starts there.
     - delay bench (eight delays, smallest and largest step); project row delay_step_min (every step positive)
   * - DR2
     - The RBL swing was budgeted 20 times too slow (2.7 uA instead of about 50 uA of read current), so a delay line sized to it would pass at code 0 everywhere and trim nothing.
     - breaks calibration
     - Access budget re-derived from kit currents. The delay line is sized so that codes 0 and 1 fail on the replica at tt.
     - code_sweep (one data column and the replica column read rows 0 and 1 at every code, printing the RBL swing at SAE) with project rows replica_first_pass (1 to 6 at every corner) and sweep_data_errors; checker prints the calibrated code, held by project row calibrated_code (2 to 4 at tt)
   * - DR3
     - Calibration reads one random replica cell through one random latch. A strong replica cell and an early replica latch against a weak data cell and a late data latch leave a 1.4 load ratio about 9 % short.
     - read margin under mismatch
     - Both replica terms are in the sense budget, and the replica RBL carries 1.8 times a data RBL's load (1.55 needed).
     - rbl_load prints the ratio (row rbl_ratio). column_mc (mismatch on every cell and latch of a data and the replica column, the controller's trim rule, 30 samples at tt, ss and fs) ran outside CI by `make column-mc`: 90 samples, no error, read-of-1 margin at least 265 mV (doc/column_mc.md). At about 225 CPU minutes it cannot run in CI (pending column_mc).
   * - DR4
     - Only the data column is drawn. An extracted data RBL 25 % above the estimate takes the load ratio from 1.4 to 1.12.
     - read margin on the extracted column
     - The replica's extra load is set from the extracted data RBL, and a bench prints the ratio on the extracted netlists.
     - The replica column is drawn too, and its MIM capacitor (3.67 um square) brings its extracted RBL to 1.8 times the extracted data RBL; row rbl_ratio (at least 1.55) on the two extractions, 1.69 at ff to 1.92 at ss
   * - DR5
     - With the clock stopped together with RST_N, a synchronised AWAKE stays high and the divider alone draws about 24 uA at ff, 1.95 V, 125 C.
     - breaks standby_leakage
     - RST_N low clears AWAKE, the state machine and (through AWAKE) the RE and WE latches asynchronously. AWAKE is gated with RST_N in a kit AND. Only the release is synchronised.
     - standby bench (woken, RST_N falls during calibration, clock stops, current taken after settling). The controller's own reset test is not built yet (pending).
   * - DR6
     - A flat cell subcircuit cannot be opened for a butterfly, and a retyped copy measures another circuit.
     - hold_margin cannot be measured
     - The bit cell is two canter_cell_half instances plus the read stack, and the hnm bench drives those very subcircuits open loop.
     - hnm bench (ss and ff, 1.6 V, 125 C, 30 samples); the margin script's tests include a symmetric ideal pair with a known margin
   * - DR7
     - About 4,000 devices per whole-macro run at about 16 minutes each put CI at 45 minutes or more.
     - CI time
     - A whole-macro run is budgeted at 9 minutes at its slowest corner and CI at 30 minutes. Planted faults aim at short benches.
     - CPU time of the checker and the wall time and summed CPU of CI, recorded in the README (14 to 18 minutes a checker after DR25, 186 and 201 minutes summed in two clean-clone CI runs of one commit, so the budget is met only narrowly and cpu_budget stays listed)
   * - DR8
     - The latch input devices kick 1.5 to 2.6 fC into a 20 fF data RBL, 75 to 130 mV, which takes most of a read of 1's margin at ff.
     - reads of 1 at ff
     - Kickback has its own budget of 60 mV at ff beside leakage droop (40 mV) and neighbour coupling (30 mV).
     - latch bench prints the kick on a 20 fF RBL; the column bench reads a 1 among rows holding 0 on the extracted column at the trim search's code and prints RBL above VREF until the latch decides, after kick and droop (rows read1_margin at ff, fs and ss, and column_errors)
   * - DR9
     - In a checkerboard every RBL reading 1 floats between two discharging RBLs. At minimum spacing the coupling costs 120 to 160 mV, and a one-column extraction drops it.
     - reads of 1 beside reads of 0
     - The layout template shields each RBL with supply lines inside the column pitch.
     - neighbour bench on the three-column extraction (canter_column.toml): coupling 0.04 % of the RBL and 0.6 to 0.75 mV of droop, rows rbl_neighbour_coupling and rbl_neighbour_droop
   * - DR10
     - Periphery leakage was budgeted at 2.5 uA, while the kit's cells and off PMOS scaled to 125 C give 3 to 7 uA, so the macro comes to 7 to 11 uA.
     - standby stretch
     - Estimate restated. The levers are hvt and longer channels in the periphery, or a header switch.
     - standby_periphery bench prints the periphery's share at ff, 1.95 V, 125 C
   * - DR11
     - User logic on the same clock drives a write at edge n and RST_N low after edge n+1. RST_N clears the WE flop about 0.5 ns after the edge that sampled the write, before WLEN_W is due, so the word keeps its old data or is partly written. No bench reads data written before a sleep.
     - data loss at sleep
     - RST_N must stay high for one full cycle after the edge that samples the last write (stated in the README's port table).
     - retention bench (two words written, RST_N falling 0.5 ns after the edge one cycle after the last write, woken, recalibrated, read without rewriting); project row sleep_retention at tt, the other corners by `make retention-corners` outside CI
   * - DR12
     - If every code fails (a broken replica, a replica too slow for code 7), the controller sets CODE 7, CAL_FAIL and READY, data still reads correctly with the longest delay, and every row passes.
     - a failed calibration looks healthy
     - The checker prints cal_cycles only where READY rose with CAL_FAIL low, so a failed calibration leaves the figure missing and the run fails.
     - checker and checker_inv (measure t_good on READY minus CAL_FAIL)
   * - DR13
     - A chip calibrated hot at 1.95 V that drifts to cold at 1.6 V while awake can need several codes more than its guard, so stored zeros read as ones. Every bench calibrates and reads at one supply and temperature.
     - read errors after drift
     - For each process corner, the code calibrated at each supply and temperature extreme must read without error at the others, and the delay line's tracking or the guard must be sized to meet it.
     - `make drift` outside CI, recorded in doc/drift.md (60 cross reads, all without error; after the wordline drivers' change of DR30 the codes at ff are 3 to 4, where they were 5 to 7)
   * - DR14
     - The sense latch was a double-tail latch where the specification names a StrongARM, chosen after reads of 1 flipped under the trapezoidal rule.
     - the specification's block is not built
     - An NMOS-input StrongARM with all four inner nodes reset and a NAND SR latch, run under Gear.
     - latch bench at the five corners (reads of 1 and of 0), code_sweep and the checker; latch_offset with 30 samples (row latch_offset_sigma, 40 mV against the 12 mV budget, pending)
   * - DR15
     - The dummy flop ran on CK and the RE flop on the heavier clk_int, so the first read after a non-read, which is calibration's only read at code 0, fired SAE 75 to 154 ps late and passed falsely.
     - breaks calibration
     - RE and WE are taken by latches that open once CLK and PATH are both low and close at CK rise, so they are settled before the dummy flop fires.
     - timing bench with the interface's clock tree and the macro's loads, row sae_first_read (first against back-to-back SAE within 12 ps)
   * - DR16
     - After a read, RE fell only after PATH0 rose, so a write or idle cycle could put a runt on DLY_IN and fire SAE on precharged bitlines, flipping Q.
     - wrong read data in normal use
     - The same access latches: RE_L never moves while PATH0 or PATH is high.
     - timing bench row sae_runt (SAE in the write and idle cycles after a read); checker reads, idles, writes and reads again, row q_held
   * - DR17
     - A StrongARM's outputs reset high, so the NOR SR latch of the double-tail latch would force Q to 0 in every low phase.
     - breaks every read of 1
     - A NAND SR latch, with the devices that the StrongARM drives at the foot of each stack (at the top they gave 25 mV of hysteresis).
     - latch bench, code_sweep, checker
   * - DR18
     - The dummy flop's reset was released on the clock edge that it samples.
     - timing start can fail under mismatch
     - The flop is clocked one kit buffer after CK, while its RESET_B is CK.
     - recovery bench, rows recovery_margin (five corners) and recovery_margin_mismatch (30 samples at tt and ss)
   * - DR19
     - The design benches carried lighter loads than the macro (81 against about 139 fF on SAE, two columns on each RWL, a lightly loaded clock), so they judged a faster circuit.
     - design benches misjudge the macro
     - code_sweep, column, timing and delay carry 17 latches and the drawn columns' extracted wire on SAE, PREB and the wordlines, and the interface's clock tree.
     - code_sweep's first pass plus one against the checker's CODE at each corner (README)
   * - DR20
     - At fs, 1.6 V and 125 C a read of 1 keeps about 40 mV after the kick, droop, coupling and offset budgets.
     - reads of 1 at fs
     - The read-of-1 margin is a row at ff, fs and ss.
     - column bench, row read1_margin
   * - DR21
     - Whole-macro runs took 26 to 32 minutes of CPU and the patterns lived in generated PWL.
     - CI time, test inputs
     - KLU, patterns as vector files in tests/cases replayed by a driver from READY on, short hand-written decks with measures in .control loops.
     - CPU times in the README; see DR25 for the trtol that XSPICE decks really ran at
   * - DR22
     - With the default trtol, one Gear step covered the StrongARM's whole integration and settled on the wrong state (a read of 1 with RBL 244 mV above VREF read 0).
     - wrong decisions in simulation
     - trtol=3 in the configuration's options.
     - code_sweep at five corners passes monotonically in the code
   * - DR23
     - The drawn column carries 13.1 fF of SAE wire, so the macro's SAE load is about 330 fF and code 0 passed on the replica at tt, while a code_sweep without that wire failed codes 0 to 2.
     - breaks calibration
     - code_sweep and column carry the extracted wire of the other 15 columns; the SAE driver is 5.04/2.52.
     - code_sweep and the checker's calibrated code (row calibrated_code)
   * - DR24
     - The kit's mismatch gives the 1.0/0.15 input pair about 59 mV of offset sigma; a pair wide enough for 12 mV kicks a floating RBL by 190 mV.
     - read margin under mismatch
     - Longer latch devices (40 mV); kick cancellation by SAE-driven channels was tried and lifted the RBL ahead of the decision, flipping reads of 0.
     - latch_offset (row latch_offset_sigma, pending); read1_margin uses the measured sigma
   * - DR25
     - ngspice lowers trtol to 1 in any deck with an XSPICE device, so every whole-macro deck ran at trtol=1 while the configuration said 3: 3.9 Newton iterations a time point, a quarter of the points rejected, 22 minutes of CPU a checker at tt.
     - CI time
     - `set xtrtol=3` in the configuration's init gives those decks the block benches' trtol; the inverse run leaves the held-Q cycles to the checker run, and the checker decks allow 2 ns steps in quiet phases.
     - CPU times and CI's summed CPU in the README (pending cpu_budget until that figure is within 200 minutes)
   * - DR26
     - bypass=1 saved 19 % of a checker run, but the rbl_load bench discharges each RBL by about 0.5 mV a step, under bypass's tolerance, and rbl_ratio at ff fell from 1.68 to 1.56.
     - wrong figures in simulation
     - bypass stays off in the configuration; the checker decks set it themselves (DR31).
     - row rbl_ratio (1.68 at ff without bypass)
   * - DR27
     - The drawn column's wire on SAE, PREB, RWL and RBL was typed into scripts/netlist.py, and the column bench typed out the other columns' loads by hand, so a layout change would not reach the decks.
     - stale loads
     - One generator writes the other columns' loads (benches/other_columns.sp) for code_sweep and column; `make check-wire` extracts the column and fails when scripts/netlist.py's figures differ from it by more than 0.05 fF.
     - make test (check-wire), unit tests of scripts/wire_loads.py
   * - DR28
     - At ff, 1.6 V and -40 C the replica first passes at code 7 in code_sweep (code 6 in the column bench), so calibration keeps code 7 with no guard and raises CAL_FAIL. The RWL rises in 351 ps there, the slowest of all corners and crossings.
     - breaks calibration at a crossing
     - Mended by DR30: the cause was the kit's ff model of a 4 to 5 um hvt pfet in the wordline drivers.
     - `make crossings` (doc/crossings.md)
   * - DR29
     - At ff, 1.6 V and -40 C the first read after an idle cycle fires SAE 13.9 ps after a back-to-back read, over the 12 ps of row sae_first_read, though under a quarter of the 76 ps step there.
     - calibration read differs from user reads
     - Not mended yet.
     - `make crossings` (doc/crossings.md), pending crossing_ff_cold_sae_first
   * - DR30
     - The kit's ff models give an hvt pfet of 4 to 5 um less than half the current per um of its other widths (38 against 90 uA/um at 5 um, -40 C, 1.6 V). The read and write wordline drivers' pull-ups were 5 and 4 um, so at ff, 1.6 V and -40 C the RWL rose in 351 ps and calibration ran out of codes (DR28).
     - breaks calibration at a crossing
     - Each driver's pull-up is two equal devices in the healthy width bin (2.5 and 2.0 um). The RWL rise there is 160 ps and code_sweep's first pass 2.
     - decoder and code_sweep at the crossings (doc/crossings.md); doc/failures.md
   * - DR31
     - CI's summed CPU stood at 186 to 201 minutes against 200 before the model and the controller's flow were added, and the ten checkerboard and inverse runs took 152 of them.
     - CI time
     - The two checker decks set bypass=1 themselves. In signoff sim runs of the checker with and without it (tt and ff on this tree, ss against the last CI), errors, code and calibration cycles were equal, access within 0.2 % and read current within 0.5 %, and each run took 20 % less CPU (849 against 1,058 s at tt, 723 against 901 s at ff). The configuration keeps bypass off for every other bench, since it froze device charge on the rbl_load bench's slow ramps (DR26).
     - CI's summed CPU in the README; rows checkerboard, read_access, read_current
   * - DR32
     - A testbench that holds RST_N low by an initialiser gives the controller's asynchronous clears (negedge rst_n) no event, so the RTL's outputs stay unknown until a clock edge, while the routed netlist's kit flops clear on the level. A reset test written that way would fail on the RTL for a reason that silicon does not have, or pass on a bench that never exercised the clear.
     - false result in simulation
     - ctrl_bench and ctrl_reset drive RST_N from unknown to low, as a pin does at power-up, and then count unknown outputs with no clock edge. The RTL is unchanged.
     - ctrl_reset (row controller_reset) on the RTL and the routed netlist
   * - DR33
     - In the first run of the stock flow, a removal (hold) check of RST_N against the clock made the flow pad the reset tree with about 3 ns of hold buffers, although only the release of RST_N is synchronised. Until AWAKE rises, every flop but the synchroniser's first stage and the REP_Q sample loads its reset value, and the REP_Q sample is judged only during the search, many cycles later.
     - area and a slower reset tree
     - The SDC drops the hold check from RST_N and keeps its recovery check with the budget of an ordinary input.
     - ctrl_flow (rows controller_routed, controller_slack_slow, controller_slack_fast)
   * - DR34
     - The model bench measures the drawn latch's decision threshold about 107 mV under VREF with the macro's 470 ps SAE edge, and a read-current sigma of 9.5 % at tt (about 13 % at ss and fs) against the 2.5 % of the sense budget. The model then gives a data bit 10^-8.85 of error probability at tt at the calibrated code and about 10^-5.9 at ss and fs.
     - read errors under mismatch
     - Not mended yet. A wider read stack or a faster SAE edge at the latch are the levers; one code more of guard gives 10^-12.1 at tt. With the drawn replica's extraction the model bench gives 10^-9.53 at tt (row met), while the last model sweep, on the schematic replica, gave about 10^-5.9 at ss and fs.
     - model bench (rows model_code and model_error_rate), `make model-sweep` (doc/model_sweep.csv)
   * - DR35
     - The drawn latch's metal 2 lanes ran WBL, SAE, dia, dib, outa, outb, so SAE coupled 1.63 fF to outb and 0.19 fF to outa, and the drawn latch flipped at RBL = VREF - 105 mV under the macro's SAE edge and VREF - 165 mV under a 100 ps edge, where the schematic latch flips at VREF - 5 mV. The replica column held the schematic latch, so calibration tuned on a latch about 100 mV more ready to read a 0 than any data latch. latch_offset and the read-of-1 row's 4 sigma came from the schematic latch under a 100 ps edge.
     - read margin of every data column
     - The latch rows are mirrored about SAE (lanes outa, dia, SAE, dib, outb, each pair's tracks stacked the same way between VSS shields), which gives 0.96 and 0.99 fF from SAE to outa and outb. The replica column is drawn from the same template, so its latch is the data latch. The latch benches run on the drawn column's latch with the delay line's SAE edge into the macro's load. There the 1.0/0.15 input pair gave 33 mV of offset sigma, and a 4/0.15 pair gives 9.5 mV. Its larger kick on the floating RBL (184 mV at tt) helps every read of 0, so the SAE driver went from 5.04/2.52 to 6.72/3.36 to keep codes 0 and 1 failing at tt.
     - latch_threshold (project rows latch_threshold_macro and latch_threshold_fast, within 20 mV of VREF at tt, ss and ff: 1.2 to 3.5 mV), latch_offset (row latch_offset_sigma, 12 mV), signoff/canter_replica_column.toml (DRC, LVS, extraction and the replica's own reads), rbl_ratio on both extracted RBLs, code_sweep and column on the drawn replica
   * - DR36
     - The model gave the replica the drawn data latch's threshold (-107 mV at tt), while the macro's replica latch is schematic and flips at about -1 mV, so the model's calibration was not the macro's. Its 10^-8.85 a bit at tt was a 5.9-sigma tail of sigmas from 30 samples, whose 90 % band (0.83 to 1.28 times) moves it from 10^-12.5 to 10^-5.8. A mismatch error is fixed on a die, so a bit's probability does not say how many macros carry a bit that always reads wrong.
     - the model's error figure decides nothing
     - The replica's threshold and aperture come from the replica column's own latch (the netlist's replica column if it holds one, else the schematic), the read-current sigma from 400 stacks and each latch's offset sigma from 60 samples. The model spreads the calibrated code by the replica's own cell and latch mismatch, and gives the share of dies with a bit that reads wrong, with the band of the sample counts: 0.031 ppm at tt (0.0004 to 2.8), 6.7 ppm at ss (0.36 to 133) and 2,130 ppm at fs (270 to 13,800), against 0.25 ppm. With the drawn replica and the mirrored latch (DR35) the model bench gives 1.4 x 10^-7 ppm at tt and 0.13 ppm at ss (signoff sim on 89a41b9).
     - model bench (project row model_die_fail at tt and ss), `make model-sweep` (doc/model_die.csv)
   * - DR37
     - The latch row is 15.12 um wide and sets the pitch of every row, so each 8T cell takes 76 um2 (15.12 x 5.05 um), the column about 111 um2 a bit with its periphery, and the data RBL carries 31 fF of wire against the 12 fF planned.
     - area, RBL load, read speed and read current
     - The cell is a hand-drawn leaf at its own 5.77 um pitch (5.77 x 1.47 um, 8.48 um2), and the periphery is folded into ten rows at that pitch, so the column is 5.77 x 75.18 um, 27.1 um2 a bit. The data RBL carries 14.1 fF of wire and, with its MIM (DR40), 33.1 fF in all; the replica's MIM (2.9 x 6.0 um) puts its RBL at 1.78 times that at tt and 1.73 at ff (rbl_load). Every row of the three configurations runs on this extraction.
     - bench area (project rows cell_area, 15 um2, and column_area_per_bit, 30 um2), `make check-wire`, rbl_ratio; the clean-clone CI (README)
   * - DR38
     - The column bench took the read-of-0 margin as a min over the window from SAE to the decision, which starts at the first time point inside it, up to 50 ps after SAE while the RBL falls about 2.5 mV a ps. The margin printed up to about 120 mV high (99 mV at tt), and a run with other time steps gave 19 mV for the same read.
     - a margin figure that depends on the time step
     - The bench also takes VREF - RBL at SAE by interpolation. At SAE's midpoint a read of 0 at the trim code still has its RBL above VREF at tt and sf (-26 and -50 mV in the clean-clone CI), and the latch reads it right because its tail conducts before SAE's midpoint and its outputs split 0.3 to 0.6 ns later (column_mc).
     - column bench (read0_margin_mv, printed), `make column-mc` (doc/column_mc.md)
   * - DR39
     - CI's summed CPU is 310 to 321 minutes against 200 (clean-clone runs of daafc67 and 5ae5cbf), and a checker run takes 16 to 23 minutes. Each kit transistor carries its own copy of the kit's binned model cards (about 0.7 MB a device), a device's load costs more the more devices a deck holds (2.9 us at 500, 5.8 us at 2,000), and a checker time point takes 4.4 Newton iterations at 17 ms each for 4,222 devices. Nine in ten points fall within 2.5 ns of a clock edge.
     - CI time on a two-core machine
     - Not met. The tolerances that would cut it (chgtol, trtol) loosen the truncation error that the StrongARM's decision needs; the retention deck now steps up to 2 ns with bypass, as the checker decks do.
     - pending cpu_budget
   * - DR40
     - On the cell at its own pitch (DR37) the data RBL falls from 37.5 to 19.9 fF, so the 4/0.15 input pair's kick on the floating RBL grows from about 180 to 342 mV at tt and a read of 1 sinks under VREF before the latch decides: read1_margin -28.7 to 18.0 mV against 39 at the five corners. The lighter RBL also lets the replica pass at code 0 at tt.
     - read of 1 on the dense column
     - A 2.3 um MIM on the data RBL, over the write driver's rows and centred on the SAE lane so that the twin lanes D and db lie under it alike, brings the RBL to 33.1 fF, and column_alone's read-of-1 margin to 80 to 109 mV at the five corners. Dummy input devices driven from SAE through a res_high_po cancel the kick too (a study in doc/failures.md) but add about 280 fF to SAE and a device pair and resistor to every latch; cross-coupled neutralisation capacitors made it worse. More load on the replica did not move code 0, because SAE at code 0 came 35 ps after the replica's wordline and the latch reads a 0 whose RBL has barely begun to fall: the delay line's stage nfets (2.52 um), legs (5.04 um) and SAE driver (13.44/6.72) fire code 0 about 140 ps earlier, and stage 3's starved device (1.2 lstep) keeps the steps at 83 to 105 ps. code_sweep's first pass is 2 at tt, ss and ff and 3 at fs (signoff sim). The read-of-1 rows now hold 48 mV, 4 sigma of the 11.7 mV offset that latch_offset gives on this column's latch.
     - signoff/canter_column.toml (row column_read1_margin), column bench (row read1_margin), code_sweep (rows replica_first_pass, sweep_data_errors), delay bench (row delay_step_min)
   * - DR41
     - On the column at the cell's pitch the planted fault that draws the replica's read stack twice as wide moves the model's calibrated code at tt only from 3 to 2, inside row model_code's 2 to 4, so the fault check fails (clean-clone CI of 5e10821). The latch reads a 0 whose RBL has barely begun to fall, so where SAE comes against the replica's wordline sets the first passing code more than the replica's read current does. The data still read right at code 2: the model gives 1.8 x 10^-9 ppm of dies with a bit that reads wrong under the fault.
     - a fault that calibration should show but that model_code no longer catches
     - Not mended. The fault stays as it is and is listed as a miss. A latch that decides sooner after SAE, or a replica read whose first passing code follows its current, would make the code track the replica again; neither has been tried.
     - pending canter:faults:replica_stack_wide
   * - DR42
     - With the MIMs on the RBLs the three-column extraction gives 0.97 % of RBL to neighbour-RBL coupling and up to 8.8 mV of droop (ff) on a floating RBL beside two that discharge, against under 1 mV before; the read-of-1 rows had counted 0.75 mV.
     - read-of-1 margin
     - The read-of-1 rows hold 56 mV, 4 sigma of the 11.7 mV offset and the 8.8 mV droop, rounded up; the clean-clone CI of d9da18e ran with 48 mV, and its smallest figure is 83 mV. The shapes that carry the coupling have not been traced.
     - neighbour bench (project rows rbl_neighbour_coupling and rbl_neighbour_droop), column_alone (row column_read1_margin), column bench (row read1_margin)
   * - DR43
     - Whole-macro runs with the kit cells' extracted layouts calibrate higher and read later than with the kit's netlists, which lack junction areas.
     - documented code and access
     - The documents say their figures hold for those netlists.
     - README, datasheet
