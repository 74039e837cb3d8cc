* gated res_high_po divider, VREF = 0.85 VDD
.subckt canter_reference AWAKE VREF VDD VSS

* 20 unit resistors of about 4.6 kOhm (w 0.35, l 4), 3 above VREF and 17 below, so 92 kOhm and 12 kOhm Thevenin
xrt1 VDD nt1 VSS sky130_fd_pr__res_high_po w=0.35 l=4
xrt2 nt1 nt2 VSS sky130_fd_pr__res_high_po w=0.35 l=4
xrt3 nt2 VREF VSS sky130_fd_pr__res_high_po w=0.35 l=4
xrb1 VREF nb1 VSS sky130_fd_pr__res_high_po w=0.35 l=4
xrb2 nb1 nb2 VSS sky130_fd_pr__res_high_po w=0.35 l=4
xrb3 nb2 nb3 VSS sky130_fd_pr__res_high_po w=0.35 l=4
xrb4 nb3 nb4 VSS sky130_fd_pr__res_high_po w=0.35 l=4
xrb5 nb4 nb5 VSS sky130_fd_pr__res_high_po w=0.35 l=4
xrb6 nb5 nb6 VSS sky130_fd_pr__res_high_po w=0.35 l=4
xrb7 nb6 nb7 VSS sky130_fd_pr__res_high_po w=0.35 l=4
xrb8 nb7 nb8 VSS sky130_fd_pr__res_high_po w=0.35 l=4
xrb9 nb8 nb9 VSS sky130_fd_pr__res_high_po w=0.35 l=4
xrb10 nb9 nb10 VSS sky130_fd_pr__res_high_po w=0.35 l=4
xrb11 nb10 nb11 VSS sky130_fd_pr__res_high_po w=0.35 l=4
xrb12 nb11 nb12 VSS sky130_fd_pr__res_high_po w=0.35 l=4
xrb13 nb12 nb13 VSS sky130_fd_pr__res_high_po w=0.35 l=4
xrb14 nb13 nb14 VSS sky130_fd_pr__res_high_po w=0.35 l=4
xrb15 nb14 nb15 VSS sky130_fd_pr__res_high_po w=0.35 l=4
xrb16 nb15 nb16 VSS sky130_fd_pr__res_high_po w=0.35 l=4
xrb17 nb16 nbot VSS sky130_fd_pr__res_high_po w=0.35 l=4

* switch, wide so its 0.2 kOhm on-resistance moves VREF by under 0.1 %
xsw nbot AWAKE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 2 pF of gate decoupling (4 x 60 um2); VREF near VDD keeps the nfets in strong inversion
xdc1 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdc2 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdc3 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdc4 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends canter_reference
