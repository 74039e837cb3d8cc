// canter_ctrl with RST_N low from power-up and no clock edge: every output must be known

`timescale 1ns/1ps

module ctrl_reset;

    logic      clk = 1'b0;
    logic      rst_n;
    wire       awake, ready, cal_fail, cal_re, cal_row;
    wire [2:0] code;

    // the replica latch powers up in no known state
    canter_ctrl dut (
        .clk(clk),
        .rst_n(rst_n),
        .rep_q(1'bx),
        .awake(awake),
        .ready(ready),
        .cal_fail(cal_fail),
        .code(code),
        .cal_re(cal_re),
        .cal_row(cal_row)
    );

    // RST_N leaves unknown for low once every process waits, as the pin does at power-up. An
    // initialiser would give the RTL's edge-triggered clears no event at all.
    initial #0 rst_n = 1'b0;

    initial begin
        logic [7:0] outputs;
        int unknown;
        #20;
        outputs = {awake, ready, cal_fail, code, cal_re, cal_row};
        unknown = 0;
        foreach (outputs[bit_index])
            if ($isunknown(outputs[bit_index]))
                unknown++;
        $display("awake %b ready %b cal_fail %b code %b cal_re %b cal_row %b", awake, ready, cal_fail, code, cal_re, cal_row);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
