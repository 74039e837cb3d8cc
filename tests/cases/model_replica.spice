* made-up flat replica columns for the model bench's replica latch: a drawn latch cut out by its nets
.subckt canter_replica_column RWL0 RWL1 PREB SAE VREF REP_Q VDD VSS
X1 xsa_dia rbl xsa_tail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 xsa_dib VREF xsa_tail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X3 xsa_tail SAE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X4 rep_latch xsa_outa VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X5 xsa_outa xsa_outb xsa_dia VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.3
X6 xrep0_stack RWL0 rbl VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X7 REP_Q rep_latch VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C1 rbl VSS 60f
C2 SAE xsa_outb 1.6f
C3 rbl xsa_dib 0.9f
C4 rep_latch VSS 0.4f
C5 rep_latch REP_Q 0.2f
.ends canter_replica_column

* the same latch reaching one net more than a latch does
.subckt broken_replica RWL0 RWL1 PREB SAE VREF REP_Q VDD VSS
X1 xsa_dia rbl xsa_tail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 xsa_dib VREF xsa_tail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X3 xsa_tail SAE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X4 rep_latch xsa_outa VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X5 xsa_outa PREB xsa_dia VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.3
.ends broken_replica
