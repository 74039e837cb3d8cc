* access timing, wordline enables and read bitline precharge
.subckt canter_timing CLK AWAKE RE WE PREB WLEN_R WLEN_W DLY_IN VDD VSS

* clock buffer, same cell as the interface flops see
xckbuf CLK VSS VSS VDD VDD CK sky130_fd_sc_hd__clkbuf_2

* Dummy flop with D high: Q rises one clock-to-Q after each rising edge and clears as soon as
* CLK falls. Its clock comes one buffer after CK while RESET_B is CK itself, so the reset is
* always released ahead of the edge that the flop samples.
xckd CK VSS VSS VDD VDD CKD sky130_fd_sc_hd__clkbuf_1
xdummy CKD VDD CK VSS VSS VDD VDD PATH0 sky130_fd_sc_hd__dfrtp_1

* Decode copy. The inverter pair is one stage more than the address
* complement, which keeps WLEN behind the predecode lines at every corner.
xcp1 PATH0 VSS VSS VDD VDD PATH1 sky130_fd_sc_hd__inv_1
xcp2 PATH1 VSS VSS VDD VDD PATH2 sky130_fd_sc_hd__inv_1
xpre PATH2 VDD VSS VSS VDD VDD PATH3 sky130_fd_sc_hd__nand2_1
xpri PATH3 VSS VSS VDD VDD PATH sky130_fd_sc_hd__inv_1

* Access latches. RE and WE are taken by latches that open only once CLK and PATH are both low
* and close at CK rise, so RE_L and WE_L are settled before the dummy flop fires. The first read
* after a write or an idle cycle then fires SAE at the same time as a back-to-back read, and a
* read followed by a non-read leaves no runt, since RE_L never moves while PATH0 or PATH is high.
xlgate CK PATH VSS VSS VDD VDD GATE_N sky130_fd_sc_hd__or2_1
xlre RE GATE_N AWAKE VSS VSS VDD VDD RE_L sky130_fd_sc_hd__dlrtn_1
xlwe WE GATE_N AWAKE VSS VSS VDD VDD WE_L sky130_fd_sc_hd__dlrtn_1

* wordline enables, each drives 16 final gates of the decoder
xgr PATH RE_L AWAKE VSS VSS VDD VDD WLRN sky130_fd_sc_hd__nand3_1
xdr WLRN VSS VSS VDD VDD WLEN_R sky130_fd_sc_hd__inv_4
xgw PATH WE_L AWAKE VSS VSS VDD VDD WLWN sky130_fd_sc_hd__nand3_1
xdw WLWN VSS VSS VDD VDD WLEN_W sky130_fd_sc_hd__inv_4

* Delay line start, a gate of its own on the dummy flop's output. Taken after WLEN_R it would
* also wait for the decode copy, the WLEN_R driver and the decoder, and code 0 could not fire
* before the replica has swung. Both paths are kit gates, so their ratio tracks the corners.
xgd PATH0 RE_L AWAKE VSS VSS VDD VDD DLYN sky130_fd_sc_hd__nand3_1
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
