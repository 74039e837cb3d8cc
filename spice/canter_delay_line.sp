* SAE delay line, 3-bit code, delay rises with CODE
.subckt canter_delay_line IN CODE0 CODE1 CODE2 SAE VDD VSS

* Retune here. lstep sets the step (longer is a larger step) and wleg trims
* the code-0 delay (narrower legs are slower). The ratios of l1 and l2 give
* stage weights of 1, 2 and 4 steps; stage 3 drives the output driver, so its
* ratio is lower than 4 (with the 13.44/6.72 driver 2.6 gave a step of 390 ps
* from code 3 to 4 and 1.2 gives 94 ps, the others 83 to 105 ps; delay bench, tt).
.param lstep=0.35 wleg=5.04
.param l0={lstep} l1={2.3*lstep} l2={1.2*lstep}

* One starved stage per CODE bit, each followed by a plain inverter, so the
* bits add their steps independently. The long device is gated by the stage
* input rather than tied on. Tied on, its channel charge sits on the foot node
* and is dumped into the output at each edge, which swallowed most of the step.

* code inverses, a cleared bit turns its leg on
xci0p CODE0B CODE0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xci0n CODE0B CODE0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xci1p CODE1B CODE1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xci1n CODE1B CODE1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xci2p CODE2B CODE2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xci2n CODE2B CODE2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* stage 1, CODE0
xs1p S1 IN VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xs1n S1 IN F1 VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xs1l F1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l={l0} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1g F1 CODE0B VSS VSS sky130_fd_pr__nfet_01v8 w={wleg} l=0.15 ad={wleg*0.29} as={wleg*0.29} pd={2*(wleg+0.29)} ps={2*(wleg+0.29)}
xr1p R1 S1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xr1n R1 S1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* stage 2, CODE1
xs2p S2 R1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xs2n S2 R1 F2 VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xs2l F2 R1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l={l1} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2g F2 CODE1B VSS VSS sky130_fd_pr__nfet_01v8 w={wleg} l=0.15 ad={wleg*0.29} as={wleg*0.29} pd={2*(wleg+0.29)} ps={2*(wleg+0.29)}
xr2p R2 S2 VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xr2n R2 S2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* stage 3, CODE2
xs3p S3 R2 VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xs3n S3 R2 F3 VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xs3l F3 R2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l={l2} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3g F3 CODE2B VSS VSS sky130_fd_pr__nfet_01v8 w={wleg} l=0.15 ad={wleg*0.29} as={wleg*0.29} pd={2*(wleg+0.29)} ps={2*(wleg+0.29)}

* SAE driver, 17 latch clocks, the drawn columns' SAE wire (13.8 fF each) and the tree, about
* 340 fF. A later SAE lets the replica pass at a lower code: the input pairs' kick helps every
* read of 0, and the latch still reads a 0 when SAE comes some tens of ps after the replica's
* wordline. On the column at the cell's pitch the wordline is shorter and comes earlier, so with
* 6.72/3.36, 1.26 um stage nfets and 2.52 um legs code 0 passed at tt (code_sweep); 13.44/6.72
* with 2.52 um stage nfets and 5.04 um legs fires code 0 about 140 ps earlier and puts the first
* pass at 2 again (10.08/5.04 at 1). The line keeps standard-Vt pfets because they drive its
* rising edges; the three that are off in standby leak, and with the 13.44 um driver the
* macro's standby at ff, 1.95 V, 125 C rose from 2.33 to 3.48 uA (clean-clone CI of d9da18e).
xd2p SAE S3 VDD VDD sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 ad=3.898 as=3.898 pd=27.46 ps=27.46
xd2n SAE S3 VSS VSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
.ends canter_delay_line
