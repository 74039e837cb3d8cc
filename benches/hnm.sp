canter cell hold noise margin butterfly
vsup vdd 0 {vdd}

* write port idle, WWL low and both bitlines high
vwwl wwl_src 0 0
rwwl wwl_src wwl 1k

* both halves driven open loop from one sweep
vsweep sweep 0 0
rtrue sweep in_true 1k
rcomp sweep in_comp 1k
xtrue wwl vdd in_true out_true vdd 0 canter_cell_half
xcomp wwl vdd in_comp out_comp vdd 0 canter_cell_half

* gate loads as in the cell, the opposite inverter on q and qb, plus the read driver on qb
xload_true wwl vdd out_true load_true vdd 0 canter_cell_half
xload_comp wwl vdd out_comp load_comp vdd 0 canter_cell_half
xload_read 0 vdd out_comp vdd 0 canter_cell_replica

.dc vsweep 0 {vdd} 1m
.save v(in_true) v(out_true) v(in_comp) v(out_comp)

* trip points show mismatch on each half
.meas dc trip_true_v find v(in_true) when v(out_true)=v(in_true)
.meas dc trip_comp_v find v(in_comp) when v(out_comp)=v(in_comp)

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata hnm_curves.txt v(in_true) v(out_true) v(in_comp) v(out_comp)
.endc
.end
