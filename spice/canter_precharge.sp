* read bitline precharge
.subckt canter_precharge PREB RBL VDD
* 0.84 um restores a 20 fF RBL in well under the 10 ns low phase; hvt keeps standby leakage down
xp RBL PREB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends canter_precharge
