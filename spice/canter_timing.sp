* access timing, wordline enables and read bitline precharge
.subckt canter_timing CLK AWAKE RE WE PREB WLEN_R WLEN_W DLY_IN VDD VSS

* clock buffer, same cell as the interface flops see
xckbuf CLK VSS VSS VDD VDD CK sky130_fd_sc_hd__clkbuf_2

* Dummy flop with D high. RESET_B follows the clock, so Q rises one
* clock-to-Q after each rising edge and clears as soon as CLK falls. Reset
* release and the clock edge arrive together, which is a recovery race; it
* captures at the five corners but has not been run with mismatch.
xdummy CK VDD CK VSS VSS VDD VDD PATH0 sky130_fd_sc_hd__dfrtp_1

* Decode copy. The inverter pair is one stage more than the address
* complement, which keeps WLEN behind the predecode lines at every corner.
xcp1 PATH0 VSS VSS VDD VDD PATH1 sky130_fd_sc_hd__inv_1
xcp2 PATH1 VSS VSS VDD VDD PATH2 sky130_fd_sc_hd__inv_1
xpre PATH2 VDD VSS VSS VDD VDD PATH3 sky130_fd_sc_hd__nand2_1
xpri PATH3 VSS VSS VDD VDD PATH sky130_fd_sc_hd__inv_1

* wordline enables, each drives 16 final gates of the decoder
xgr PATH RE AWAKE VSS VSS VDD VDD WLRN sky130_fd_sc_hd__nand3_1
xdr WLRN VSS VSS VDD VDD WLEN_R sky130_fd_sc_hd__inv_4
xgw PATH WE AWAKE VSS VSS VDD VDD WLWN sky130_fd_sc_hd__nand3_1
xdw WLWN VSS VSS VDD VDD WLEN_W sky130_fd_sc_hd__inv_4

* Delay line start, a gate of its own on the dummy flop's output. Taken after WLEN_R it would
* also wait for the decode copy, the WLEN_R driver and the decoder, and code 0 could not fire
* before the replica has swung. Both paths are kit gates, so their ratio tracks the corners.
xgd PATH0 RE AWAKE VSS VSS VDD VDD DLYN sky130_fd_sc_hd__nand3_1
xdd DLYN VSS VSS VDD VDD DLY_IN sky130_fd_sc_hd__inv_1

* Precharge turns on only with CLK low, AWAKE high and both enables low for
* a while. The buffer after the OR stands for the wordline driver, so PREB
* falls after the wordlines are off and not just after WLEN. CK enters the
* NOR directly to keep the CLK to PREB rise short.
xon WLEN_R WLEN_W VSS VSS VDD VDD WLON0 sky130_fd_sc_hd__or2_1
xond WLON0 VSS VSS VDD VDD WLON sky130_fd_sc_hd__buf_1
xawi AWAKE VSS VSS VDD VDD AWAKEB sky130_fd_sc_hd__inv_1
xpg CK WLON AWAKEB VSS VSS VDD VDD PRE sky130_fd_sc_hd__nor3_1

* PREB driver, 17 precharge gates and the wire (about 60 fF)
xpd PRE VSS VSS VDD VDD PREB sky130_fd_sc_hd__inv_4
.ends canter_timing
