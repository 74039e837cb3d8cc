* canter replica cell, the bit cell read stack with a hard-wired driver gate
.subckt canter_cell_replica RWL RBL TIE VDD VSS
* same devices and RBL junction as the bit cell, so the replica reads like a data cell
xdriver stack TIE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xread RBL RWL stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends canter_cell_replica
