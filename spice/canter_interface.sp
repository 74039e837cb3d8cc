* pin interface: input flops, user/calibration mux, code latches, output drivers
.subckt canter_interface CLK RST_N EN WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13
+ D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 READY CAL_FAIL CODE0 CODE1 CODE2
+ C_CLK C_RST_N C_AWAKE C_READY C_CAL_FAIL C_CODE0 C_CODE1 C_CODE2 C_CAL_RE C_CAL_ROW
+ QI0 QI1 QI2 QI3 QI4 QI5 QI6 QI7 QI8 QI9 QI10 QI11 QI12 QI13 QI14 QI15 AI0 AI1 AI2 AI3 RE_I WE_I
+ DI0 DI1 DI2 DI3 DI4 DI5 DI6 DI7 DI8 DI9 DI10 DI11 DI12 DI13 DI14 DI15 CODE_I0 CODE_I1 CODE_I2
+ AWAKE VDD VSS

* clock
* clkbuf_4 for the 23 clock pins of flops and latches, about 45 fF with wire
xclk CLK VSS VSS VDD VDD clk_int sky130_fd_sc_hd__clkbuf_4
* the controller clock is taken after the tree, so its outputs change after the flops and latches have closed
xcclk clk_int VSS VSS VDD VDD C_CLK sky130_fd_sc_hd__buf_1

* reset to the controller
xrst RST_N VSS VSS VDD VDD C_RST_N sky130_fd_sc_hd__buf_1

* controller outputs
xawake C_AWAKE VSS VSS VDD VDD awake_b sky130_fd_sc_hd__buf_1
xready C_READY VSS VSS VDD VDD ready_b sky130_fd_sc_hd__buf_1
xcalre C_CAL_RE VSS VSS VDD VDD cal_re_b sky130_fd_sc_hd__buf_1
xcalrow C_CAL_ROW VSS VSS VDD VDD cal_row_b sky130_fd_sc_hd__buf_1
xcode0 C_CODE0 VSS VSS VDD VDD code_b0 sky130_fd_sc_hd__buf_1
xcode1 C_CODE1 VSS VSS VDD VDD code_b1 sky130_fd_sc_hd__buf_1
xcode2 C_CODE2 VSS VSS VDD VDD code_b2 sky130_fd_sc_hd__buf_1
xcalfail C_CAL_FAIL VSS VSS VDD VDD CAL_FAIL sky130_fd_sc_hd__buf_1

* standby
* RST_N gates AWAKE directly, so the divider and precharge turn off with no clock edge
xawakeand awake_b C_RST_N VSS VSS VDD VDD AWAKE sky130_fd_sc_hd__and2_1

* access select
* until READY the controller owns RE and row A0, and A3..A1 and WE are held low
xuserre WE EN VSS VSS VDD VDD user_re sky130_fd_sc_hd__nor2b_1
xmuxre cal_re_b user_re ready_b VSS VSS VDD VDD RE_I sky130_fd_sc_hd__mux2_1
xandwe ready_b EN WE VSS VSS VDD VDD WE_I sky130_fd_sc_hd__and3_1
xmuxa0 cal_row_b A0 ready_b VSS VSS VDD VDD a_d0 sky130_fd_sc_hd__mux2_1
xanda1 ready_b A1 VSS VSS VDD VDD a_d1 sky130_fd_sc_hd__and2_1
xanda2 ready_b A2 VSS VSS VDD VDD a_d2 sky130_fd_sc_hd__and2_1
xanda3 ready_b A3 VSS VSS VDD VDD a_d3 sky130_fd_sc_hd__and2_1

* address flops
* RE and WE leave unclocked; the timing block takes them in latches that are settled before its
* dummy flop fires, and clears them while AWAKE is low
xffa0 clk_int a_d0 VSS VSS VDD VDD AI0 sky130_fd_sc_hd__dfxtp_1
xffa1 clk_int a_d1 VSS VSS VDD VDD AI1 sky130_fd_sc_hd__dfxtp_1
xffa2 clk_int a_d2 VSS VSS VDD VDD AI2 sky130_fd_sc_hd__dfxtp_1
xffa3 clk_int a_d3 VSS VSS VDD VDD AI3 sky130_fd_sc_hd__dfxtp_1

* data flops
xffd0 clk_int D0 VSS VSS VDD VDD DI0 sky130_fd_sc_hd__dfxtp_1
xffd1 clk_int D1 VSS VSS VDD VDD DI1 sky130_fd_sc_hd__dfxtp_1
xffd2 clk_int D2 VSS VSS VDD VDD DI2 sky130_fd_sc_hd__dfxtp_1
xffd3 clk_int D3 VSS VSS VDD VDD DI3 sky130_fd_sc_hd__dfxtp_1
xffd4 clk_int D4 VSS VSS VDD VDD DI4 sky130_fd_sc_hd__dfxtp_1
xffd5 clk_int D5 VSS VSS VDD VDD DI5 sky130_fd_sc_hd__dfxtp_1
xffd6 clk_int D6 VSS VSS VDD VDD DI6 sky130_fd_sc_hd__dfxtp_1
xffd7 clk_int D7 VSS VSS VDD VDD DI7 sky130_fd_sc_hd__dfxtp_1
xffd8 clk_int D8 VSS VSS VDD VDD DI8 sky130_fd_sc_hd__dfxtp_1
xffd9 clk_int D9 VSS VSS VDD VDD DI9 sky130_fd_sc_hd__dfxtp_1
xffd10 clk_int D10 VSS VSS VDD VDD DI10 sky130_fd_sc_hd__dfxtp_1
xffd11 clk_int D11 VSS VSS VDD VDD DI11 sky130_fd_sc_hd__dfxtp_1
xffd12 clk_int D12 VSS VSS VDD VDD DI12 sky130_fd_sc_hd__dfxtp_1
xffd13 clk_int D13 VSS VSS VDD VDD DI13 sky130_fd_sc_hd__dfxtp_1
xffd14 clk_int D14 VSS VSS VDD VDD DI14 sky130_fd_sc_hd__dfxtp_1
xffd15 clk_int D15 VSS VSS VDD VDD DI15 sky130_fd_sc_hd__dfxtp_1

* code latches
* open while CLK is low, so CODE_I holds still through every access
xlatch0 code_b0 clk_int VSS VSS VDD VDD CODE_I0 sky130_fd_sc_hd__dlxtn_1
xlatch1 code_b1 clk_int VSS VSS VDD VDD CODE_I1 sky130_fd_sc_hd__dlxtn_1
xlatch2 code_b2 clk_int VSS VSS VDD VDD CODE_I2 sky130_fd_sc_hd__dlxtn_1

* status and code pins
xpinready ready_b VSS VSS VDD VDD READY sky130_fd_sc_hd__buf_1
xpincode0 CODE_I0 VSS VSS VDD VDD CODE0 sky130_fd_sc_hd__buf_1
xpincode1 CODE_I1 VSS VSS VDD VDD CODE1 sky130_fd_sc_hd__buf_1
xpincode2 CODE_I2 VSS VSS VDD VDD CODE2 sky130_fd_sc_hd__buf_1

* read data pins
* buf_2 because the kit Liberty gives about 0.4 ns into a 20 fF pin at ss 1.6 V -40 C, against 0.56 ns for buf_1
xpinq0 QI0 VSS VSS VDD VDD Q0 sky130_fd_sc_hd__buf_2
xpinq1 QI1 VSS VSS VDD VDD Q1 sky130_fd_sc_hd__buf_2
xpinq2 QI2 VSS VSS VDD VDD Q2 sky130_fd_sc_hd__buf_2
xpinq3 QI3 VSS VSS VDD VDD Q3 sky130_fd_sc_hd__buf_2
xpinq4 QI4 VSS VSS VDD VDD Q4 sky130_fd_sc_hd__buf_2
xpinq5 QI5 VSS VSS VDD VDD Q5 sky130_fd_sc_hd__buf_2
xpinq6 QI6 VSS VSS VDD VDD Q6 sky130_fd_sc_hd__buf_2
xpinq7 QI7 VSS VSS VDD VDD Q7 sky130_fd_sc_hd__buf_2
xpinq8 QI8 VSS VSS VDD VDD Q8 sky130_fd_sc_hd__buf_2
xpinq9 QI9 VSS VSS VDD VDD Q9 sky130_fd_sc_hd__buf_2
xpinq10 QI10 VSS VSS VDD VDD Q10 sky130_fd_sc_hd__buf_2
xpinq11 QI11 VSS VSS VDD VDD Q11 sky130_fd_sc_hd__buf_2
xpinq12 QI12 VSS VSS VDD VDD Q12 sky130_fd_sc_hd__buf_2
xpinq13 QI13 VSS VSS VDD VDD Q13 sky130_fd_sc_hd__buf_2
xpinq14 QI14 VSS VSS VDD VDD Q14 sky130_fd_sc_hd__buf_2
xpinq15 QI15 VSS VSS VDD VDD Q15 sky130_fd_sc_hd__buf_2

.ends canter_interface
