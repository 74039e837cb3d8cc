* StrongARM sense latch with NAND SR output latch
.subckt canter_sense_latch SAE RBL VREF Q VDD VSS

* clocked tail
xtail tail SAE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Input pair, RBL on the a side. On the drawn latch of the column at the latch row's pitch, under
* the macro's SAE edge (latch_offset, 30 samples at tt), 1.0/0.15 gave 33 mV of offset sigma,
* 3/0.15 12.8 mV, 3.5/0.15 10.9 mV and 4/0.15 9.5 mV; the column at the cell's pitch, with other
* draws, gives 11.7 mV at 4/0.15. Its gate charge kicks the floating RBL by about 210 mV when the
* tail falls on the data RBL's 33 fF (latch bench, tt), which the RBL's MIM is sized for.
xin_rbl dia RBL tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin_ref dib VREF tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* End dummy of the pair's row beside dib, held off with tail on both sides so that dib has a tail
* diffusion beside it, as dia has the second device's (layout/canter_template.py)
xin_dummy tail VSS tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Cross-coupled inverters; outa falls first when RBL is above VREF. At 1.5/0.3 they take the
* offset sigma from 59 to 40 mV at tt (latch_offset, 30 samples); 2/0.5 gave 38 mV but
* decided in 360 ps against 230 ps.
xna outa outb dia VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnb outb outa dib VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpa outa outb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpb outb outa VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58

* Reset of all four inner nodes while SAE is low. With the inputs near VDD the pair barely
* separates dia and dib before both fall, so any charge left on them would decide the read.
xra outa SAE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrb outb SAE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrda dia SAE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdb dib SAE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NAND SR latch: outa low sets Q, outb low clears it, both high (reset) holds.
* The devices gated by outa and outb sit at the foot of each stack. At the top, the gate load
* that each output sees depended on the stored Q, which gave 25 mV of hysteresis.
xsp1 Q outa VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp2 Q qn VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn2 Q qn ns1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn1 ns1 outa VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrp1 qn outb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrp2 qn Q VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrn2 qn Q nr1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrn1 nr1 outb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends canter_sense_latch
