* row decoder, read pulse on row 5 with the address settled

vsup vdd 0 {vdd}

* address 5 from kit buffers, WLEN_W held low
xtie 0 0 vdd vdd hi lo sky130_fd_sc_hd__conb_1
xba0 hi 0 0 vdd vdd a0 sky130_fd_sc_hd__buf_2
xba1 lo 0 0 vdd vdd a1 sky130_fd_sc_hd__buf_2
xba2 hi 0 0 vdd vdd a2 sky130_fd_sc_hd__buf_2
xba3 lo 0 0 vdd vdd a3 sky130_fd_sc_hd__buf_2
xbw hi 0 0 vdd vdd wlen_w sky130_fd_sc_hd__inv_4

* WLEN_R pulse, 100 ps source through 1 kOhm into the same driver as in the timing block
vwl src 0 pulse({vdd} 0 2n 100p 100p 5n 20n)
rwl src wlrn 1k
xbr wlrn 0 0 vdd vdd wlen_r sky130_fd_sc_hd__inv_4
cwlr wlen_r 0 20f
cwlw wlen_w 0 20f

xdut a0 a1 a2 a3 wlen_r wlen_w rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 vdd 0 canter_row_decoder

* wordlines: 17 read-access gates or 32 write-access gates (0.75 fF each) and 20 fF of wire
crwl0 rwl0 0 33f
cwwl0 wwl0 0 44f
crwl1 rwl1 0 33f
cwwl1 wwl1 0 44f
crwl2 rwl2 0 33f
cwwl2 wwl2 0 44f
crwl3 rwl3 0 33f
cwwl3 wwl3 0 44f
crwl4 rwl4 0 33f
cwwl4 wwl4 0 44f
crwl5 rwl5 0 33f
cwwl5 wwl5 0 44f
crwl6 rwl6 0 33f
cwwl6 wwl6 0 44f
crwl7 rwl7 0 33f
cwwl7 wwl7 0 44f
crwl8 rwl8 0 33f
cwwl8 wwl8 0 44f
crwl9 rwl9 0 33f
cwwl9 wwl9 0 44f
crwl10 rwl10 0 33f
cwwl10 wwl10 0 44f
crwl11 rwl11 0 33f
cwwl11 wwl11 0 44f
crwl12 rwl12 0 33f
cwwl12 wwl12 0 44f
crwl13 rwl13 0 33f
cwwl13 wwl13 0 44f
crwl14 rwl14 0 33f
cwwl14 wwl14 0 44f
crwl15 rwl15 0 33f
cwwl15 wwl15 0 44f

.save v(wlen_r) v(rwl5) v(rwl4) v(rwl7) v(rwl13) v(wwl5)
.tran 5p 10n

.meas tran t_rise_s trig v(wlen_r) val={vdd/2} rise=1 targ v(rwl5) val={vdd/2} rise=1
.meas tran t_fall_s trig v(wlen_r) val={vdd/2} fall=1 targ v(rwl5) val={vdd/2} fall=1
.meas tran t_edge_s trig v(rwl5) val={0.1*vdd} rise=1 targ v(rwl5) val={0.9*vdd} rise=1
.meas tran wlen_rwl_ps param='t_rise_s*1e12'
.meas tran wlen_rwl_fall_ps param='t_fall_s*1e12'
.meas tran rwl_rise_10_90_ps param='t_edge_s*1e12'

* unselected rows next to row 5 in each predecode group, and its write line
.meas tran p4 max v(rwl4) from=1n to=10n
.meas tran p7 max v(rwl7) from=1n to=10n
.meas tran p13 max v(rwl13) from=1n to=10n
.meas tran pw5 max v(wwl5) from=1n to=10n
.meas tran unselected_peak_mv param='1e3*max(max(p4,p7),max(p13,pw5))'

.control
set num_threads=1
.endc
.end
