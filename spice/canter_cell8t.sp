* canter 8T bit cell with a decoupled read port
.subckt canter_cell8t WWL RWL WBL WBLB RBL VDD VSS

* storage core
xtrue WWL WBL qb q VDD VSS canter_cell_half
xcomp WWL WBLB q qb VDD VSS canter_cell_half

* read stack, pulls RBL low when q = 0
* 0.42/0.15 each gives about 50 uA at ss, enough to swing a 20 fF RBL by 240 mV in 0.1 ns
xdriver stack qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xread RBL RWL stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends canter_cell8t
