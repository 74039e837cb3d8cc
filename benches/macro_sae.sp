* SAE as the macro fires it: the delay line at code 3 from a kit buffer, as the timing block starts
* it, and the reference, awake. IN and its edges come from the deck (in_src); the deck adds the load.
rin in_src in_r 1k
xbuf in_r 0 0 vdd vdd dly_in sky130_fd_sc_hd__buf_2
xtie 0 0 vdd vdd code_hi code_lo sky130_fd_sc_hd__conb_1
xdl dly_in code_hi code_hi code_lo sae vdd 0 canter_delay_line
xref vdd vref vdd 0 canter_reference
