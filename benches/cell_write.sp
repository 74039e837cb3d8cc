canter cell write and read check
.include spice/canter_cell8t.sp
vsup vdd 0 {vdd}

* cell under test, starts holding 1
xcell wwl rwl wbl wblb rbl vdd 0 canter_cell8t
.ic v(xcell.q)={vdd} v(xcell.qb)=0 v(wbl)={vdd} v(rbl)={vdd}

* write driver stand-in pulls WBL low, WBLB stays high
vdrive drive_src 0 pulse(0 {vdd} 1n 100p 100p 10n 100n)
rdrive drive_src drive 1k
xdrive wbl drive 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vwblb wblb_src 0 {vdd}
rwblb wblb_src wblb 1k
* estimated bitline load of the other 15 cells and wire
cwbl wbl 0 15f
cwblb wblb 0 15f

* 9 ns write pulse, row load estimated as 15 more cells of access gates
vwwl wwl_src 0 pulse(0 {vdd} 1n 100p 100p 8.9n 100n)
rwwl wwl_src wwl 1k
cwwl wwl 0 20f

* read after the write, RBL precharged onto 20 fF
vpreb preb_src 0 pulse(0 {vdd} 13n 100p 100p 100n 200n)
rpreb preb_src preb 1k
xpre preb rbl vdd canter_precharge
crbl rbl 0 20f
vrwl rwl_src 0 pulse(0 {vdd} 14n 100p 100p 4.9n 100n)
rrwl rwl_src rwl 1k
* estimated row load of 15 more read access gates
crwl rwl 0 10f

* static read current of the same stack with RWL = RBL = VDD
vread vdd read_bl 0
xstack vdd read_bl vdd vdd 0 canter_cell_replica

.tran 5p 20n
.save v(wwl) v(rwl) v(rbl) v(wbl) v(xcell.q) v(xcell.qb) i(vread)

.csparam supply = {vdd}

.control
set num_threads=1
run
let half = supply / 2

* write
meas tran t_write trig v(wwl) val=$&half rise=1 targ v(xcell.q) val=$&half fall=1
meas tran q_end find v(xcell.q) at=12.5n
meas tran qb_end find v(xcell.qb) at=12.5n
let t_write_ns = t_write * 1e9

* read
meas tran i_read find i(vread) at=12.5n
meas tran t_read_start when v(rwl)=$&half rise=1
let t_sample = t_read_start + 300e-12
meas tran rbl_sample find v(rbl) at=$&t_sample
let i_read_ua = i_read * 1e6
let rbl_drop_mv = (supply - rbl_sample) * 1000
print t_write_ns q_end qb_end i_read_ua rbl_drop_mv
.endc
.end
