Canter sense latch offset: RBL ramps through VREF while SAE fires every 2 ns, the flip of Q gives the offset

vsup vdd 0 {vdd}
vref_src vref_s 0 {0.85*vdd}
rref vref_s vref 12k
cref vref 0 2p

* RBL from -150 to +150 mV about VREF in 600 ns, 1 mV a decision. A stiff 50 Ohm source keeps the
* kick off the input, so this is the latch's own offset; the kick on a floating RBL is the column bench's.
vrbl rbl_s 0 pwl(0 {0.85*vdd-0.15} 600n {0.85*vdd+0.15})
rrbl rbl_s rbl 50

vsae sae_s 0 pulse(0 {vdd} 1n 100p 100p 0.9n 2n)
rsae sae_s sae 200
xsa sae rbl vref q vdd 0 canter_sense_latch
xbq q 0 0 vdd vdd qo sky130_fd_sc_hd__buf_2
.ic v(q)=0

.tran 50p 600n
.meas tran t_flip when v(q)={vdd/2} rise=1
.meas tran offset_mv param='-150+300*t_flip/600e-9'

.control
set num_threads=1
.endc
.end
