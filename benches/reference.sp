Canter reference: VREF ratio, settling after wake and divider current
vsup vdd 0 {vdd}
vawake awake_src 0 pwl(0 0 20n 0 20.1n {vdd})
rawake awake_src awake 1k
xdut awake vref vdd 0 canter_reference

.tran 0.1n 220n
.meas tran vref_v find v(vref) at=215n
.meas tran ratio param='vref_v/vdd'
.meas tran vref_off find v(vref) at=19n
.meas tran idiv avg i(vsup) from=200n to=215n
.meas tran idiv_ua param='-idiv*1e6'
.meas tran vref_wait find v(vref) at=180.1n
.meas tran settle_mv param='(vref_wait-vref_v)*1e3'
.end
