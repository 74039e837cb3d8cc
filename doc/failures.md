# Design failures

Each failure met while building Canter, with its cause and the fix. Newest last.

## Sense latch read a 1 as 0 near VREF
The first latch had a long input pair (1.5/0.3). When SAE rose, the tail fell by about 1 V and kicked about 1.6 fC through the input device's gate into the 20 fF RBL, while VREF sits on 2 pF, so the RBL side lost about 100 mV before the decision. We shortened the pair to 1.0/0.15 (offset sigma about 12 mV for the pair). The kick is still 70 mV at tt and 83 mV at ff on a 20 fF RBL (latch bench), above the 60 mV that the sense budget gives it, so DR8 stays open.

## Interface cells lost their supply in the top level
ngspice reads a node that shares its name with a parameter (here `vdd`) as that parameter on an X line of 101 nodes or more, and creates an unconnected node for it. The interface had 101 ports, so every kit cell in it floated. We moved the REP_Q buffer into the replica column, which brings the interface to 99 ports. A small deck with a 100-node and a 101-node instance shows the limit.

## Clock edges counted twice by the controller
An adc_bridge with a threshold band gives 0, X, 1 when a timestep lands inside the band, and Icarus takes both steps as rising edges, so READY moved a cycle early at random. Clock and reset now cross at one threshold; REP_Q keeps the band.

## Delay line could not reach its range with parallel legs
Three binary-weighted legs in parallel inside one stage give a delay that goes as 1/I, so with steps held between 50 and 150 ps the longest code only reached about 1.9 times the shortest. The delay line now has one starved stage per CODE bit, weighted 1, 2 and 4 by the starving device's length.

## Delay steps small, uneven and once negative
With the long starving device tied on, its channel charge sat on the foot node and was dumped into the output at each edge. It is now gated by the stage input. Pfet-starved stages also grew to 2.5 times the nfet step at 1.6 V and -40 C, so only nfets are starved.

## Measures in ngspice decks
`.ic` with `{vdd}` fails because the substituted number carries leading spaces, so cell states are set to 1.5 V (the cells regenerate to the rail). A `.meas` value cannot use another measure's result, and netlist `.meas` results are not vectors inside `.control`, so the whole-macro decks take every measure inside `.control`, with the supply from `.csparam`.

## Broken pfet bin
At ss and -40 C an hvt pfet of W = 0.42 um with L between 0.45 and 0.5 um gives more current than at L = 0.15 um (82 uA against 25 uA), and without `ng_nomodcheck` it fails the BSIM4 parameter check. The cell pull-up stays at L = 0.15 um, and no block uses that length at that width.

## Calibration did not trim: code 0 passed at tt
With the delay line started from WLEN_R, SAE at code 0 came about 480 mV after the replica RBL had crossed VREF, so code 0 passed and CODE was 1 (checker, first whole-macro run). The delay line now starts from its own kit gate on the dummy flop's output, beside the decode copy, the WLEN_R driver and the decoder. Codes 0 and 1 fail at all five corners in code_sweep, and the first passing code is 2 or 3.

## StrongARM read a 1 as 0 in the column
In code_sweep the StrongARM flipped some reads of 1 (RBL near VDD, 250 mV above VREF) at a few codes and corners, though it read correctly on its own bench. With its inputs near VDD the input pair hardly separated xa and xb before both fell, and the cross-coupled pair, held back by body effect, was decided by gate coupling and a few mV of history on the unreset xa and xb. Removing the xa and xb reset and widening the pair moved the failures to other codes. The latch is now a double-tail latch: a first stage with a weak tail discharges dn and dp, and a separate second-stage latch is released by whichever falls first. code_sweep then reads correctly at every code and corner.

## Trapezoidal ringing flipped latch decisions
With ngspice's default trapezoidal rule, one code_sweep read of 1 failed at 0.5 ns maximum step and passed at 20 ps, and the run took 140 s. With Gear integration it passed and took 40 s. Every deck now runs with method=gear.

## Standby current of 27 uA at ff, 1.95 V, 125 C
The first standby runs gave 27 uA, nearly all of it periphery. A standard-Vt pfet_01v8 leaks about 195 nA per um when off at ff and 125 C, against about 1 nA for pfet_01v8_hvt, and the decoder alone had about 140 um of them off. The decoder, latch and write driver pfets are now hvt. The delay line keeps standard-Vt pfets on its rising edges, which leak about 1.6 uA. The sense latches' SR outputs also sat at the metastable midpoint from the operating point, because no read happens before the sleep, so the standby decks now start them at a rail.

## Whole-macro decks ran their analysis twice
A deck with `.meas` lines in the netlist and a `run` in `.control` runs the transient twice in batch mode, and the second run fails because the Icarus image cannot be reused. The standby decks have no `.control` block now, and the checker takes every measure inside `.control`.

## CPU time of a whole-macro run
A checker run took 27 minutes of CPU at tt with the trapezoidal rule: about 30 ms per Newton iteration for about 3,800 kit devices, four iterations per time point, and about 60 s for the operating point. Gear integration cut the rejected steps. The figures with Gear are in the README.

## Whole-macro runs at sf timed out
In the first full run the checker and inverse runs at sf were still running when signoff's default 30-minute limit ended them, so six rows had no figure at sf. A run of its own took 32 minutes at sf. The whole-macro benches now have 60 minutes.

## StrongARM hysteresis from its own SR latch
The restored StrongARM needed RBL 25 mV above VREF to flip a stored 0 to 1, and 25 mV below to flip a 1 to 0, with ideal sources. Each of outa and outb drove the top device of a NAND stack, whose source sat at ground or floated depending on the stored Q, so the two outputs carried different gate loads. The devices gated by outa and outb now sit at the foot of each stack, which leaves under 5 mV.

## Latch offset of 59 mV sigma from the kit's mismatch
With the 1.0/0.15 input pair and 0.84/0.15 latch devices, latch_offset gave an offset sigma of 59 mV over 30 samples at tt, against the 12 mV that the sense budget assumes. The input pair dominates: 4/0.15 gave 20 mV, but its gate charge kicked a floating 20 fF RBL by about 190 mV before the decision. Channels driven by SAE that give that charge back brought the kick to 15 to 21 mV and a 6/0.15 pair to 11 mV sigma, but they acted with the SAE edge while the tail fell later, lifted the RBL by up to 190 mV at the start of the integration and turned reads of 0 at 60 mV under VREF into 1. The latch keeps the 1.0/0.15 pair with 1.5/0.3 latch devices (40 mV sigma, 230 ps decision at tt), and latch_offset_sigma stays open.

## Gear steps across the latch's decision
code_sweep at sf read a 1 as 0 on the replica at code 5 while codes 4, 6 and 7 passed, with the replica RBL 244 mV above VREF. One time step of about 150 ps covered the whole integration phase, and Newton settled on the wrong regenerative state. A maximum step of 50 ps, reltol=1e-4, trtol=3 and trtol=5 each read it correctly; the configuration now sets trtol=3, which cost 27 % more CPU in that run. A code_sweep run at ss had shown the same kind of miss at code 5 once and passed when repeated; with trtol=3 no such miss has been seen in the runs since.

## Decks ran on two OpenMP threads
ngspice here is built with OpenMP and runs device evaluation on two threads by default. `set num_threads=1` in a deck's .control takes effect only when that block starts the analysis, so decks with netlist measures ran on two threads (user time twice the wall time). The configuration now passes `set num_threads=1` as an init line.

## Calibrated code moved with the drawn column
The drawn column's RBL carries 30.8 fF of wire against the 12 fF estimate, so the data RBL grew to about 37 fF and the replica was rebalanced to 1.8 times that. The drawn column also puts 13.1 fF of SAE wire in every column, so the macro's SAE load is about 330 fF, and the first whole-macro checker on the drawn column calibrated to code 1 at tt: SAE came 1,253 ps after the clock edge against 987 ps in a code_sweep that had only the 15 other latches on SAE. code_sweep and the column bench now carry the other columns' extracted wire on SAE, PREB and the wordlines, and reproduce the macro. With that load, a kit delay buffer tried in the delay start path moved the wrong way, and the SAE driver went from 3.36/1.68 to 5.04/2.52 (6.72/3.36 overshot to a first pass of 3 at tt and 4 at ss).

## Storage node disturbed by the write wordline in the first layout
With the first track order of the drawn cell, the write wordline ran beside a storage node track (1.74 fF), and the column bench on the extracted column flipped cell 1 at the first access. The template's track order was changed, which cut that coupling to 0.22 fF, and the read of 1 passes.

## Cell states not set in whole-macro decks on the extracted column
`.ic v(xdut.xcol0.xcell0.q)` names a net inside the drawn column two levels down, and signoff maps schematic names onto the flat extraction only one level down, so ngspice ignored all 256 initial states of the standby deck. The decks that instantiate the macro now name the extracted nets (xcell0_q).

## Column row of the analog configuration failed in CI
The first clean-clone CI with the drawn column ran the column bench in signoff/canter_column.toml with the schematic timing block, delay line, decoder, reference and replica column around the extracted column. signoff holds a drawn block's row to a bench in which every project block is drawn, so the row failed although every read was correct. The analog configuration now has its own bench (column_alone) that drives the drawn column from bench sources, and the column bench with the schematic periphery stays in signoff/canter.toml.

## trtol of the whole-macro decks was 1, not 3
The whole-macro decks cost about 22 minutes of CPU each at tt, so CI's summed CPU stayed near 290 minutes. A 300 ns piece of the checker with `rusage` (signoff sim at tt, 2026-12-25) showed 3.9 Newton iterations a time point and 862 rejected of 3,694 points, and changing trtol or itl4 in the options left every count the same. The log said why: ngspice lowers trtol to 1 in any deck with an XSPICE device ("Reducing trtol to 1 for xspice 'A' devices"), and the controller's and the vector driver's bridges are XSPICE devices, so the trtol=3 of the configuration held only in decks without them. The init now sets `xtrtol=3`, which gives those decks the same trtol as the block benches. The same piece of the checker then took 203 s of CPU against 291 s in those runs.

## bypass moved the RBL capacitance
`bypass=1` saved another 19 % of a checker run (759 s against 1,312 s in signoff sim runs of the checker at tt on 2026-12-25, four side by side, together with xtrtol=3, with the same errors, code and calibration cycles). In the full `signoff run` that followed in the work tree, rbl_ratio at ff fell from 1.68 to 1.56, just above its 1.55 floor. The rbl_load bench discharges each RBL with 2 uA, about 0.5 mV a time step, which stays under bypass's tolerance, so the devices' charges on the RBL were not updated and the capacitance came out low. rbl_load at ff gave 1.678 without bypass and 1.559 with it. bypass stays off in the configuration. The two checker decks set it themselves, after runs with and without it gave the same errors, code and calibration cycles, and access and read current within 0.5 % (design review, DR31).

## Calibration out of codes at fast, cold and low supply
`make crossings` (doc/crossings.md) ran the block benches at pairings of process, supply and temperature that the five corners leave out. At ff, 1.6 V and -40 C code_sweep passed the replica only at code 7, so the controller would keep code 7 with no guard and raise CAL_FAIL, and the first read after an idle cycle fired SAE 13.9 ps after a back-to-back read (row sae_first_read, 12 ps). The decoder bench gave 351 ps of RWL rise there, against 121 to 242 ps at the other crossings.

The cause is in the kit's models. An operating-point sweep of one hvt pfet (1.6 V on gate and drain, l = 0.15 um, widths 0.42 to 7 um) gives at -40 C 81 to 87 uA per um of width at tt and 61 to 70 at ss for every width, but at ff 88 to 110 up to 3 um, then 62 at 4 um and 38 at 5 um, and 90 again at 7 um. The same dip shows at 27 and 125 C (50 and 61 uA per um at 5 um). The read wordline drivers' 5 um pull-ups and the write drivers' 4 um ones sit in that bin, so at ff they were weaker than at ss. The standard-Vt pfet and the nfet show no such dip. scripts/row_decoder.py now builds each driver's pull-up from two equal devices (2.5 um and 2.0 um). At ff, 1.6 V and -40 C the RWL rise went from 351 to 160 ps and code_sweep's first pass from 7 to 2 (signoff sim of decoder and code_sweep on runs/crossings.toml, 2026-12-26).

## Latch left half-decided at ss and sf in the model bench
The model bench's latch deck sweeps the input against VREF to find where the drawn latch flips. At ss and sf its first cut failed to measure the decision: with the RBL falling just after SAE, the StrongARM stalled with one output part way down, and the fall of Q was never reached. The bench now counts only a clean 0 as a right read and bisects on that, which is how the SR latch after it behaves.

## Reset tree padded with hold buffers in the controller's first flow run
The first run of the stock OpenROAD flow on the controller put about 3 ns of hold buffers on RST_N, because the SDC left a removal check of the asynchronous reset against the clock. Only the release of RST_N is synchronised, so the SDC now drops the hold check from RST_N and keeps its recovery check (design review, DR33).

## Controller outputs unknown under a reset held by an initialiser
A first reset test held RST_N low from time 0 by a declaration initialiser. The RTL's clears run on negedge rst_n, which then never happens, so its outputs stayed X until the first clock edge, although the routed netlist's kit flops cleared on the level. The testbenches now drive RST_N from X to low, as a pin does at power-up (design review, DR32).

## First read's SAE late at fast, cold and low supply
At ff, 1.6 V and -40 C the timing bench gave 13.7 ps between the SAE of the first read after an idle cycle and a back-to-back read (row sae_first_read, 12 ps). Probes of every node from CK to SAE showed the difference spread over the whole chain in steps of a few ps, and it moved to 10.9 ps when only the saved nodes changed. Run again with the step held to 10 ps and 5 ps, the four reads' SAE times agreed within 0.4 ps. The deck's steps of up to 50 ps over edges of about the same length, at trtol=3, had left the error. The timing deck now sets trtol=1, which puts the four reads within 2.2 ps at that crossing for about 1.5 times the CPU (signoff sim of timing on runs/crossings.toml at ff_cold_low, 2026-12-26).

## Initial cell states cost a minute of every whole-macro run
A 250 ns piece of the checker with `rusage` (tt, 2026-12-26) spent 61 s of its 212 s of analysis in the 63 iterations of the operating point, and a deck without the 256 `.ic` lines found its operating point in under 2 s. ngspice clears the matrix row of every node that has an `.ic` or a `.nodeset` at each iteration of the operating point, and it finds the row's elements by looking up every node of the circuit, so the cost grows with the number of such nodes times the size of the circuit (16 `.ic` nodes took 5 s, and `.nodeset` cost the same as `.ic`). The checker and standby decks now set the cells with 1 mA forcing sources, released 0.2 ns into the run, which is far more than any cell device carries at any corner. The checker's operating point then takes about 2 s.

## Model's error rate from 30 mismatch samples
The model bench took the read stacks' current sigma and the drawn latch's offset sigma from 30 samples each, and the model's 10^-8.85 a bit at tt (design review, DR34) was the tail of a Gaussian at 5.9 of those sigmas. Those 30 samples sat high. 400 stacks give 7.4 % of current sigma at tt against 9.5 %, and the bit's error probability at the same code went to 10^-13.3. The replica's latch also had the drawn data latch's threshold (-107 mV at tt), while the macro's replica latch is the schematic one (-0.6 mV). The bench now measures the replica's threshold on the replica column's own latch, takes the current sigma from 400 stacks and each latch's offset sigma from 60 samples, and the model states the share of dies with a failing bit, with the band that those counts leave (design review, DR36).

## Mismatch samples repeated between decks
Every deck of a bench includes the same header, whose seed is 1, so two mismatch decks with the same devices in the same order draw the same samples. Splitting the latch offset search into decks of ten latches, which cut its CPU from 207 to about 80 s at tt, would have repeated one set of ten samples in every deck. Each mismatch deck now carries a seed of its own ahead of the header (ngspice keeps the first seed it reads), and the bench fails if two decks return the same offsets.

## Replica fault inside the model's code row
With the replica's own latch threshold in the model, and the replica still schematic, the planted fault of a replica read stack twice as wide calibrated to code 2 by the model at tt (signoff sim of the model bench on the patched tree of 176d35b), inside the 2 to 4 of row model_code, so that row no longer caught it. Once the replica was drawn and its stack widened in the template as well, the patched tree calibrates to code 1 by the model at tt, and model_code catches the fault again (signoff sim of the model bench on a patched copy of 89a41b9). The share of failing dies does not catch it there (under 10^-12 ppm), because the wider stack moves every die's code down together and the guard code still covers the data columns at tt. The fault stays judged on model_code.

## Column bench code moved with the drawn replica's first MIM
The first drawn replica kept the schematic's 3.75 um MIM, and its extracted RBL came to 68.7 fF against 37.5 fF on the data RBL, a ratio of 1.83 at tt where the schematic replica gave 1.79. The column bench's trim search then first passed at code 3 at tt and picked code 4, one code later than on the schematic replica, while code_sweep still first passed at code 2 (signoff sim of rbl_load, column and code_sweep at tt, 2026-12-26). The MIM is now 3.67 um square, which gives 1.80 at tt, and the column bench picks code 3 again.

## Planted replica fault no longer reached the benches
The fault tests/faults/replica_stack_wide.patch widened the read stack in the replica cell's schematic only. Once the replica column is drawn, every bench simulates its flat extraction, which holds no canter_cell_replica instance, so the patch would have left the model bench unchanged. The patch now widens the replica's read stack in the layout template as well (its own size keys, replica.read and replica.driver), so the drawn replica still matches its schematic, and the fault entry rebuilds the layout.

## Replica passed one code earlier at ss and sf once drawn
With the drawn replica's extraction in place of the schematic replica, the RBL capacitance ratio stayed as it was (1.80 at tt, 1.92 at ss in rbl_load), yet the column bench's trim search first passed one code earlier at ss (code 2 against 3) and sf (code 1 against 2), and picked codes 3 and 2 there. tt, ff and fs kept their codes (3, 4 and 4). code_sweep moved the same way, with a first pass of 2 at ss (3 in the last CI) and 1 at sf (2 in the last CI), the lower end of row replica_first_pass. The data column still read without error, but at ss its read-of-0 margin at the picked code fell from 126 mV (column bench on the schematic replica, commit 8ef2408) to 51 mV, about 1.3 times the latch's offset sigma. The replica now has the data column's latch parasitics and wiring, and at ss it reads its 0 correctly although its RBL is still 118 mV above VREF when SAE crosses half supply, because its latch decides over the 0.76 ns SAE rise while the RBL falls. Not mended yet. A larger replica load would restore the margin at ss, but it moves the calibrated code at every corner, so it is left for a decision together with the model's error rate (design review, DR34).

## Drawn latch flipped 105 mV under VREF
The first drawn latch ran its metal 2 lanes as WBL, SAE, dia, dib, outa, outb and stacked its tracks with outb beside the full-width SAE track, so the extraction gave 1.63 fF from SAE to outb against 0.19 fF to outa, and 0.94 fF from RBL to dib against 0.11 fF to dia. latch_threshold put its flip point 109 mV under VREF under the macro's SAE edge and 172 mV under a 100 ps edge (tt, the old template with the new bench). The template now mirrors the latch about SAE: lanes outa, dia, SAE, dib, outb, each pair's tracks stacked outa, dia, SAE, dib, outb between VSS and VDD tracks, the two twins of a pair drawn over one extent, and every twin stub carried up to the same height. In the input row, RBL, VREF and the tail sit above a second VSS shield. SAE then couples 0.96 and 0.99 fF to outa and outb and 2.23 and 2.18 fF to dia and dib, and with the 1.0/0.15 pair the flip point came within 9 mV of VREF under both edges at tt, ss and ff. With the 4/0.15 pair that the latch has now, it is 1 to 4 mV above VREF there.

## Latch tail beside the floating RBL
With the mirrored input row, the tail track ran next to the RBL track (0.79 fF). The tail falls by about a volt when SAE rises, so it added to the input pair's kick on the floating RBL. VREF, which sits on 2 pF, now runs between them, and the kick on the column's RBL fell from 84 to 63 mV at tt with the 1.0/0.15 pair (latch bench).

## Latch threshold moved with the reference's sag
The first latch_threshold compared the drawn latch with the reference's own VREF while the other 16 latches fired on the same SAE. With a 4/0.15 input pair each latch takes about 8 fC from VREF, and the reference's 12 kOhm and 2 pF sagged enough to put the stiff-RBL flip point 35 mV under VREF at tt; against an ideal VREF the same latch flipped 2 mV above it. The bench now compares against a stiff VREF, so its rows judge the latch's own balance, and it prints the reference's sag under the other latches (vref_sag_mv). The read benches keep the reference and carry both kicks.

## Latch offset of 33 mV sigma on the drawn latch
Measured on the drawn latch under the macro's SAE edge (latch_offset, 30 fixed-seed samples at tt, stiff RBL), the 1.0/0.15 input pair with 1.5/0.3 cross-coupled devices gave 33.3 mV of offset sigma against the 12 mV of the sense budget. The input pair was widened in three attempts with the rest of the latch kept:

| input pair | offset sigma | kick on the floating RBL | decision, read of 1 and of 0 at 60 mV |
|---|---|---|---|
| 1.0/0.15 (before) | 33.3 mV | 63 mV | 603 and 801 ps |
| 4/0.15 | 9.5 mV | 184 mV | 665 and 796 ps |
| 3/0.15 | 12.8 mV | 147 mV | 629 and 770 ps |
| 3.5/0.15 | 10.9 mV | not run | not run |

The latch keeps 4/0.15, since a 30-sample sigma can read up to 1.28 times low and 3.5/0.15 would leave 10 % of room. Its price is the kick: the pair's gate charge pulls the column's floating RBL down by about 180 mV at tt when the tail falls, which a read of 1 must carry and a read of 0 gains, and the 17 latches together take the reference down by the sag that latch_threshold prints. The read-of-1 rows now ask for 4 sigma of 9.54 mV plus the neighbour droop (39 mV).

## Code 0 passed at tt once the wide input pairs met the drawn replica
Each change alone kept code_sweep's first pass at 2 at tt: the 4/0.15 input pairs with the schematic replica, and the drawn replica with the 1.0/0.15 pairs. Together the replica passed at code 0 at tt, ss and sf (code_sweep on the merged tree, 2026-12-26), and the column bench read 0s with the RBL 35 to 173 mV above VREF at SAE's midpoint. The wide pairs' kick pulls both RBLs down by 100 to 190 mV as SAE rises, and the drawn replica's latch now has the same pair, so every read of 0 passes one or two codes earlier. The SAE driver went from 5.04/2.52 to 6.72/3.36, which fires SAE earlier: code_sweep's first pass is 2 at tt, ss, ff and fs and 1 at sf, and the column bench calibrates to codes 3 and 4 with no error (8.4/4.2 gave a first pass of 3 at tt).

## CI's summed CPU over its budget
The clean-clone CI of daafc67 took 310 minutes of summed CPU and 60 minutes of wall time, against 200 minutes for the project and the 150 that this step aimed at. The earlier circuits' checker took 22 minutes of CPU at tt on this session's machine with other runs beside it, where the CI of 42e88fc had taken 11 to 14 minutes a checker on an earlier machine, so the machine accounts for most of it. The forcing sources that set the cells (above) took about a minute off each whole-macro run, and the new benches (latch_offset and latch_threshold on the drawn column, the model bench at ss, the replica's configuration) added about 25 minutes. The budget stays open as cpu_budget in signoff/pending.

A second study took 300 ns pieces of the checker at tt (calibration only, `rusage all`, 2026-12-26). The piece made 1,645 accepted and 432 rejected time points with 9,219 Newton iterations, 4.4 a point, and 68 % of its 251 s of CPU went into loading the devices, 17 ms an iteration for 4,222 transistors and 22,623 equations. Each kit transistor brings its own copy of the kit's binned model cards, so a whole-macro run holds about 2.8 GB, about 0.7 MB a transistor, and a device's cost grows with their number: a test deck of 500 kit transistors took 2.9 us a device and iteration, one of 2,000 took 5.8 us. None of the rejections were Newton failures (itl4 = 20 or 50 gave the same 9,219 iterations), and vntol = 1e-4 took off 4 %, maxord = 3 nothing. A chgtol ten times the default took off 29 %, but at these node charges chgtol is the truncation-error floor of every node, so it acts like a trtol of 30 and was not taken. Six pieces side by side used the same CPU as one alone, and eight with other work beside them 15 to 20 % more. Nine in ten of the points fall in the 2.5 ns after each rising and each falling clock edge, where the clock tree, the interface's 758 transistors and the read path switch.

What was taken: the retention deck steps up to 2 ns and bypasses as the checker decks do, with the same errors and calibration cycles at tt (952 s of CPU against 1,080 s in the CI of daafc67, on a busier machine). code_sweep and the standby deck at 2 ns steps gave the same figures (first pass 2 and the same swings at tt, 2.33 uA at ff, 1.95 V, 125 C) for no saving, so they keep their steps. The column bench steps at most 50 ps, ngspice's default maximum step for its 50 ps print step. Up to 0.5 ns in the quiet phases took a third off its CPU at tt with the same code, but at ss it moved SAE's delay after RWL from 403 to 413 ps, where the same deck at trtol=1 gives 398 ps, so the bench keeps its steps.

## Read-of-0 margin taken after SAE
The column bench took the read-of-0 margin as the minimum of VREF - RBL over the window from SAE's midpoint to the latch's decision, and ngspice's min starts at the first time point inside the window. With the bench's 50 ps steps that point lay up to 50 ps after SAE, while the RBL of a read of 0 falls by about 2.5 mV a ps there, so the printed margin ran up to about 120 mV high (99 mV at tt in the CI of daafc67), and a run with other steps printed 19 mV for the same read. The bench now takes the level at SAE by interpolation as well, and in the clean-clone CI that followed it printed -26 mV at tt and -50 mV at sf: at SAE's midpoint the RBL of a read of 0 is still a few tens of mV above VREF there, and the latch, whose tail conducts before SAE's midpoint and whose outputs split 0.3 to 0.6 ns later (column_mc), reads it right with the RBL by then far below VREF. The README, doc/column_mc.md, doc/crossings.md and doc/drift.md now carry the new measure.

## Read of 1 lost its margin on the compact column
With each cell at its own pitch the data RBL fell from 37.5 to 19.9 fF (rbl_load at tt, both RBLs extracted). The latch's 4/0.15 input pair still kicks the floating RBL with the same charge when the tail falls, so the kick grew from about 180 to 342 mV (latch bench at tt), and in column_alone, where SAE comes 1 ns after the wordline, the RBL sank under VREF before Q flipped. Every read was still right, but the read-of-1 margin came out at -11.7 mV at tt and -28.7 mV at ff against the row's 39 mV. An extra capacitor on the extracted RBL in copies of the column_alone deck gave 47.5 mV at tt and 39.7 mV at ff with 6 fF, and 75.0 and 71.5 mV with 10 fF, so the RBL needs about 28 to 30 fF in all while the input pair keeps its size. Mended by a MIM on the data RBL (below, "The compact column's read of 1 and code 0").

## Poly contacts of the hand-drawn cell
KLayout's li.5 wants the local interconnect 0.08 um past two opposite sides of every contact. The wordline pads' local interconnect could not reach below its contact, because the mirrored row's pad lies 0.31 um away, so it widens sideways over the contact only. The complement gate's pad has the mirrored row's pad 0.15 um above it, so it widens sideways too, and the true gate's pad, with room above, reaches up instead.

## Implant neck at the tap rows
The n implant that covers the cells' diffusion reaching half a contact past the array's edge was a 0.27 um strip. Where it joined the well tap's n implant it formed a neck under the 0.38 um width rule, and the substrate tap's p implant came 0.29 um from the cells' p implant at the well's corner. The strip is now an implant width tall and the taps sit lower to suit.

## Supply pad at the column's edge
The left VSS pad's metal 1 reached to 0.055 um from the column's edge, so in the three-column layout it lay 0.125 um from the next column's right VSS pad. Its contact moved inward, so that both pads keep half a metal 1 space from the edge.

## Calibration found code 0 at tt on the compact column
With the RBLs at about half their earlier load both the data and the replica columns read faster, and the column bench's trim search passed the replica at code 0 at tt and picked code 1, where the delay line was sized for codes 0 and 1 to fail there. At code 0 SAE rises while the replica RBL is still 166 mV above VREF, and the replica's latch reads the 0 right because it decides about 0.7 ns later, by when the stack has pulled the RBL down. A copy of the code_sweep deck with 8 fF more on the data RBL and 14 fF more on the replica's still passed at code 0, so the load alone does not mend it. Mended in the delay line (below, "The compact column's read of 1 and code 0").

## Kick cancellation for the compact column's read of 1
The read of 1 on the compact column (above) was taken again in copies of the column_alone deck on the extraction of 6957b3c, with devices added to the extracted column. Neutralisation capacitors cross-coupled from each input device's drain to the other input's gate made the kick larger, because both drains fall with the tail, so the kick is common to the pair and each capacitor adds to it. A MIM on the RBL must be 2.0 um square to leave room at ff. A dummy nfet of the input pair's size on each input, with its gate on the input and its source and drain on SAE, cancels the kick instead. Its channel empties back into the input as SAE rises while the input device fills its own channel from the input as the tail falls, and the two are the same device, so they track at every corner. Tied straight to SAE the dummy returns its charge before the tail has fallen and lifts the RBL 282 mV above its precharge at tt (to 2.29 V at ff) for a moment. Feeding the dummies' source and drain from SAE through a res_high_po (0.35 um by 7 um) slows the release to the tail's pace.

| option | added | read-of-1 margin, tt and ff | kick at tt | RBL lift at SAE, tt | read of 0 right with SAE ahead of RWL by, tt and ff | RBL 39 mV under VREF after RWL, tt | read-of-1 decision, tt |
|---|---|---|---|---|---|---|---|
| none (6957b3c) | | -11.7 and -28.8 mV | 326 mV | 21 mV | 80 and 80 ps | 90 ps | 599 ps |
| neutralisation | 1 fF from dib to RBL and from dia to VREF | -72.1 and -92.3 mV | 385 mV | not run | not run | 93 ps | 603 ps |
| neutralisation | 2 fF each | -127.4 and -150.4 mV | 440 mV | not run | not run | 95 ps | 609 ps |
| MIM | 1.8 um square on RBL | 59.4 and 41.0 mV | 244 mV | not run | not run | 112 ps | 594 ps |
| MIM | 2.0 um square on RBL | 70.4 and 52.8 mV | 232 mV | 14 mV | 20 and 40 ps | 117 ps | 593 ps |
| dummies | 4/0.15 on RBL and on VREF, source and drain on SAE | 293.2 and 327.9 mV | 9 mV | 282 mV | 0 and 0 ps | 107 ps | 579 ps |
| dummies and resistor | as above, fed from SAE through the res_high_po | 293.1 and 328.1 mV | 9 mV | 63 mV | 0 and 20 ps | 104 ps | 585 ps |

With the resistor the margin is 294.6, 294.5 and 300.8 mV at ss, sf and fs, against 93.4, 67.8 and 79.6 mV with the 2.0 um MIM. Every read was right in every run, and the decision of the read of 0 stayed within 2 ps of the unchanged column's at every corner. The read of 0 here is never close, since SAE comes 1 ns after the wordline, so its cost shows only in how far ahead of the wordline SAE may come and still read 0.

The proposed change is the dummy pair with its resistor, drawn as twins in the latch's input row. It costs about 17 fF on SAE in every latch (the column_alone SAE charge goes from 43.5 to 73.6 fC at tt), about 280 fF across the 17 latches, so the SAE driver and the calibration must be taken again. A read of 0 no longer gains the kick, which matters mostly to the replica, whose latch gets the same pair. Its calibrated code should move later, in the direction that the code 0 found at tt on the compact column (above) asks for, but that has not been run. The dummies hang on the inputs only, so latch_offset, which holds the RBL stiff, cannot see them. Their own threshold mismatch changes the charge that returns to a floating RBL by about 0.5 % per sigma, taking the input device's own threshold sigma for it. At about 3 mV of RBL per percent of dummy charge (3/0.15 dummies left a kick of 83 mV at tt) that adds roughly 1.5 mV of sigma there, an estimate rather than a run.

## The compact column's read of 1 and code 0
Of the two fixes for the kick that the study above found, the column takes the MIM on the data RBL: a cap_mim_m3_1 2.3 um square over the write driver's two rows, centred on the SAE lane so that the twin lanes D and db lie under its plates alike, with its bottom plate on the right VSS lane. It takes no area, adds no device to the latch, no load to SAE and no mismatch term, and the dummy pair would have added about 280 fF to SAE and a res_high_po a latch. The data RBL goes from 19.9 to 33.1 fF (rbl_load at tt), still under the 37.5 fF of the column at the latch row's pitch, and column_alone's read-of-1 margin is 93.4, 109.1, 79.7, 87.8 and 96.8 mV at tt, ss, ff, sf and fs (signoff sim on this tree) against the row's 48. The replica's MIM grew to 2.9 x 6.0 um for a ratio of 1.78 at tt and 1.73 at ff.

With those loads code_sweep still passed the replica at code 0 at tt. A replica MIM of 2.9 x 8.4 um, or 20 or 40 fF more on the replica RBL, left code 0 passing with the replica RBL the same 167 mV above VREF at SAE (copies of the code_sweep deck at tt): at code 0, SAE came 35 ps after the replica's wordline reached half the supply, the RBL had barely begun to fall, and the latch, which decides some hundreds of ps later, read the 0 right whatever the load. The shorter wordline of the compact column comes earlier than the old column's, so it is SAE that must come earlier. A SAE driver of 8.4/4.2 or 10.08/5.04 still passed code 0. Stage nfets of 2.52 um (from 1.26), starving legs of 5.04 um (from 2.52) and a 13.44/6.72 driver fire code 0 about 140 ps earlier and put code_sweep's first pass at 2 at tt, ss and ff and 3 at fs; the same with a 10.08/5.04 driver gave 1. The larger driver loads stage 3 twice as much, so its code-3-to-4 step grew to 390 ps; its starved device now has l = 1.2 lstep (from 2.6), and the steps are 83 to 105 ps (delay bench, tt). The standby current at ff, 1.95 V, 125 C rose from 2.33 to 3.43 uA with the wider driver, and latch_offset's 30 samples give 11.7 mV of sigma on the compact column's latch (9.57 mV on the earlier column's, with other draws), so read1_margin and column_read1_margin now hold 48 mV, 4 sigma of 11.7 mV and the 0.75 mV neighbour droop.

## MIM pad at the column's edge
The first data MIM put its bottom plate's via2 at the middle of the right VSS lane, as the replica's did, and the via's metal 2 pad reached 40 nm from the column's edge, 110 nm from the next column's VSS lane in the three-column layout (met2.2 in KLayout and Magic). The via now sits at the lane's inner side, for both MIMs.

## The wide-replica fault no longer caught
In the clean-clone CI of 5e10821 the fault check of tests/faults/replica_stack_wide.patch failed: with the replica's read stack at 0.84 um the model bench at tt calibrated to code 2 against 3 without it, and row model_code holds 2 to 4, so no item of it went from pass to fail. Under the fault the model gives 1.8 x 10^-9 ppm of dies with a bit that reads wrong, so the macro still reads right at that code. With the retuned delay line SAE at code 0 comes about 140 ps earlier than before against a wordline that itself comes earlier, and the latch, which reads a 0 once the RBL has begun to fall, lets SAE's place against the wordline set the code more than the replica's current. The fault is kept unchanged and listed as a miss in signoff/pending (design review, DR41).

## Neighbour droop with the MIMs
In the clean-clone CI of d9da18e the three-column extraction gave 0.97 % of RBL to neighbour-RBL coupling and 6.2 to 8.8 mV of droop on the floating middle RBL (neighbour bench), against 0.09 % on the same column without the MIMs and under 1 mV on the column at the latch row's pitch. The new metal near each neighbour's RBL is the MIM's metal 4 plate and its RBL pad; which of them carries the coupling has not been traced. The read-of-1 rows had been set to 48 mV from 4 sigma of the latch offset and the earlier 0.75 mV of droop; with the measured 8.8 mV they now hold 56 mV, and every figure of that run is above it (column_alone 83 to 109 mV, the column bench 157 to 168 mV at ss, ff and fs).

