Design review of the plan
=========================

The plan of Canter was reviewed before any circuit was drawn, by reading the specification, the plan and the locked limits against the kit's data. Each fault below was shown by a concrete failing case, fixed in the plan, and is guarded by the bench, row or run named in the last column. DR1 to DR10 come from the first review; DR11 to DR13 come from a second reading of the plan and are entered here as they held for it.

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
     - rbl_load prints the ratio. column_mc (mismatch on data and replica cells and latches at tt, ss, fs) is not built yet (pending).
   * - DR4
     - Only the data column is drawn. An extracted data RBL 25 % above the estimate takes the load ratio from 1.4 to 1.12.
     - read margin on the extracted column
     - The replica's extra load is set from the extracted data RBL, and a bench prints the ratio on the extracted netlists.
     - not yet covered: the drawn column does not exist yet (pending)
   * - DR5
     - With the clock stopped together with RST_N, a synchronised AWAKE stays high and the divider alone draws about 24 uA at ff, 1.95 V, 125 C.
     - breaks standby_leakage
     - RST_N low clears AWAKE, the state machine and the RE and WE flops asynchronously. AWAKE is gated with RST_N in a kit AND. Only the release is synchronised.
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
     - CPU time of the checker at tt and ss and the wall time of CI, recorded in the README (26 and 29 minutes, so the budget is still missed and listed)
   * - DR8
     - The latch input devices kick 1.5 to 2.6 fC into a 20 fF data RBL, 75 to 130 mV, which takes most of a read of 1's margin at ff.
     - reads of 1 at ff
     - Kickback has its own budget of 60 mV at ff beside leakage droop (40 mV) and neighbour coupling (30 mV).
     - latch bench prints the kick on a 20 fF RBL (83 mV at ff, over the 60 mV budget, so still open). The column bench that reads a 1 among rows holding 0 at ff and ss is not built yet (pending).
   * - DR9
     - In a checkerboard every RBL reading 1 floats between two discharging RBLs. At minimum spacing the coupling costs 120 to 160 mV, and a one-column extraction drops it.
     - reads of 1 beside reads of 0
     - The layout template shields each RBL with supply lines inside the column pitch.
     - not yet covered: needs the drawn column and a three-column extraction (pending)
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
     - not yet covered (pending)
