* storage inverter and write access device of the canter 8T cell
.subckt canter_cell_half WWL BL IN OUT VDD VSS
* minimum hvt pull-up, about 0.12 of the access current at sf, so a write wins without a longer channel
* Keep L away from 0.45 to 0.5 um at this width, the ss model bin there gives more current than L = 0.15.
xpu OUT IN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum pull-down, reads never load the storage node, so no beta ratio against the access device is needed
xpd OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum access device, already about 8 times the pull-up
xaccess BL WWL OUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends canter_cell_half
