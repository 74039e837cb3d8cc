* made-up flat netlist for the model bench's readers: a latch on rbl, a cell and their capacitors
.subckt pair SAE VREF Q VDD VSS
X1 xsa_dia rbl xsa_tail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 xsa_dib VREF xsa_tail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X3 xsa_tail SAE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X4 Q xsa_dia VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X5 cell_stack WWL rbl VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C1 rbl VSS 30f
C2 VDD rbl 2.5e-15
C3 rbl xsa_dib 1f
C4 xsa_dia xsa_dib 1.5f
C5 xsa_dia cell_stack 0.2f
C6 Q VDD 1.2f
C7 Q cell_stack 0.3f
C8 rbl rbl 9f
.ends pair
