* a made-up extraction for the wire_loads unit tests: every net's sum is known
.subckt canter_column RWL0 RWL1 SAE PREB VDD VSS
X0 VSS SAE xsa_tail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 SAE VSS 10f
C1 SAE VDD 3.1e-15
C2 PREB VSS 4.5f
C3 RWL0 VSS 3.0f
C4 RWL1 VSS 2.5f
C5 RWL1 SAE 1.4f
C6 rbl VSS 30.8f
.ends
