// Self-checking testbench of canter_ctrl around models of the replica column, the array and the pin interface

`timescale 1ns/1ps

module ctrl_bench;

    localparam int NEVER = 8;
    localparam int CAL_LIMIT = 40;
    localparam realtime ACCESS = 4.0;

    // how a read below the passing code goes wrong
    typedef enum int {
        ROW0_WRONG,
        BOTH_WRONG,
        ROW1_WRONG
    } miss_t;

    int failures = 0;

    // pins
    logic        clk = 1'b0;
    logic        rst_n;
    logic        en = 1'b0;
    logic        we = 1'b0;
    logic [3:0]  address = 4'd0;
    logic [15:0] data = 16'd0;

    // controller, clocked after the interface's clock buffers
    wire       ctrl_clk;
    logic      rep_q = 1'b0;
    wire       awake, ready, cal_fail, cal_re, cal_row;
    wire [2:0] code;

    assign #0.3 ctrl_clk = clk;

    canter_ctrl dut (
        .clk(ctrl_clk),
        .rst_n(rst_n),
        .rep_q(rep_q),
        .awake(awake),
        .ready(ready),
        .cal_fail(cal_fail),
        .code(code),
        .cal_re(cal_re),
        .cal_row(cal_row)
    );

    // access select, as the interface's muxes and AND gates
    wire       user_re  = en & ~we;
    wire       read_in  = ready ? user_re : cal_re;
    wire       write_in = ready & en & we;
    wire [3:0] address_in = {address[3:1] & {3{ready}}, ready ? address[0] : cal_row};

    // code latches, open while CLK is low
    logic [2:0] code_latched;
    always_latch if (!clk) code_latched = code;

    // replica column and array
    int          pass_code = NEVER;
    miss_t       miss = ROW0_WRONG;
    logic [15:0] array [16];
    logic [15:0] q = 16'd0;
    int          cal_reads;
    int          last_cal_read;
    int          first_cal_read;
    int          release_edge;
    int          edge_count = 0;

    function automatic logic replica_bit(logic row, logic [2:0] read_code);
        // row r holds r mod 2
        if (read_code >= pass_code)
            return row;
        case (miss)
            ROW0_WRONG: return 1'b1;
            ROW1_WRONG: return 1'b0;
            default:    return ~row;
        endcase
    endfunction

    task automatic fail(string what);
        failures++;
        $display("FAIL at %0.1f ns: %s", $realtime, what);
    endtask

    // The latch's Q holds until the next read resolves, ACCESS after the edge that launched it.
    always @(posedge clk) begin
        edge_count++;
        if (!ready) begin
            if (write_in !== 1'b0)
                fail($sformatf("a user write to %0d reached the array before READY", address));
            if (read_in === 1'b1) begin
                if (address_in[3:1] !== 3'd0)
                    fail($sformatf("a read of row %0d reached the array before READY", address_in));
                // calibration reads go row 0, row 1 at codes 0, 1 and so on, one a cycle
                if (cal_reads > 0 && last_cal_read != edge_count - 1)
                    fail("calibration reads are not back to back");
                if ({code_latched, address_in[0]} !== 4'(cal_reads))
                    fail($sformatf("calibration read %0d at code %0d row %0d", cal_reads, code_latched, address_in[0]));
                if (cal_reads == 0)
                    first_cal_read = edge_count;
                cal_reads++;
                last_cal_read = edge_count;
            end else if (read_in !== 1'b0) begin
                fail("read enable unknown before READY");
            end
        end
        if (read_in === 1'b1) begin
            rep_q <= #(ACCESS) replica_bit(address_in[0], code_latched);
            q     <= #(ACCESS) array[address_in];
        end
        if (write_in === 1'b1)
            array[address_in] <= data;
    end

    task automatic tick();
        #5 clk = 1'b1;
        #10 clk = 1'b0;
        #5;
    endtask

    // Kit cells are one unit of delay each in the routed netlist, so allow a few before looking.
    task automatic check_cleared(string where);
        #8;
        if ({awake, ready, cal_fail, code, cal_re, cal_row} !== 8'd0)
            fail($sformatf("%s: RST_N low left awake %b ready %b cal_fail %b code %b cal_re %b cal_row %b",
                           where, awake, ready, cal_fail, code, cal_re, cal_row));
    endtask

    task automatic fill_array();
        for (int word = 0; word < 16; word++)
            array[word] = 16'h5a00 | 16'(word);
    endtask

    // the user tries writes and reads outside replica rows 0 and 1 while calibration runs
    task automatic user_pokes(int cycle);
        en = 1'b1;
        we = cycle[0];
        address = (cycle % 2) ? 4'b1011 : 4'b0110;
        data = 16'hdead ^ 16'(cycle);
    endtask

    task automatic user_idle();
        en = 1'b0;
        we = 1'b0;
        address = 4'd0;
        data = 16'd0;
    endtask

    // Release RST_N between edges and clock until READY; returns the cycles taken, or -1.
    task automatic wake(output int cycles);
        cal_reads = 0;
        #3 rst_n = 1'b1;
        release_edge = edge_count;
        cycles = -1;
        for (int cycle = 1; cycle <= CAL_LIMIT + 10; cycle++) begin
            user_pokes(cycle);
            tick();
            if ((cycle == 1 && awake !== 1'b0) || (cycle == 2 && awake !== 1'b1))
                fail($sformatf("AWAKE is %b %0d edges after release", awake, cycle));
            if (ready === 1'b1) begin
                cycles = cycle;
                break;
            end
        end
        user_idle();
    endtask

    task automatic sleep();
        rst_n = 1'b0;
        check_cleared("sleep");
        tick();
        tick();
    endtask

    task automatic expect_result(int pass, string name);
        logic [2:0] want_code;
        logic       want_fail;
        want_code = (pass >= 7) ? 3'd7 : 3'(pass + 1);
        want_fail = (pass >= 7);
        if (code !== want_code || cal_fail !== want_fail)
            fail($sformatf("%s: CODE %b CAL_FAIL %b, expected %0d and %0d", name, code, cal_fail, want_code, want_fail));
    endtask

    // one calibration with the replica first passing at pass (NEVER for none)
    task automatic calibrate(int pass, miss_t how);
        int cycles;
        string name;
        logic [2:0] held_code;
        logic       held_fail;
        if (pass == NEVER)
            name = $sformatf("never passes, %s", how.name());
        else
            name = $sformatf("passes from code %0d, %s", pass, how.name());
        pass_code = pass;
        miss = how;
        fill_array();
        sleep();
        wake(cycles);
        if (cycles < 0) begin
            fail($sformatf("%s: no READY within %0d cycles", name, CAL_LIMIT + 10));
            return;
        end
        $display("%s: CODE %0d CAL_FAIL %b READY after %0d cycles", name, code, cal_fail, cycles);
        if (cycles > CAL_LIMIT)
            fail($sformatf("%s: READY after %0d cycles", name, cycles));
        // two edges of synchroniser and eight cycles for VREF come before the first read
        if (first_cal_read - release_edge < 11)
            fail($sformatf("%s: first calibration read %0d edges after release", name, first_cal_read - release_edge));
        if (cal_reads < 2 * ((pass < NEVER ? pass : 7) + 1))
            fail($sformatf("%s: %0d calibration reads", name, cal_reads));
        expect_result(pass, name);
        for (int word = 0; word < 16; word++)
            if (array[word] !== (16'h5a00 | 16'(word)))
                fail($sformatf("%s: word %0d changed during calibration", name, word));

        // READY holds the code and gives the array to the user
        held_code = code;
        held_fail = cal_fail;
        user_access(name);
        if (ready !== 1'b1 || cal_re !== 1'b0 || code !== held_code || cal_fail !== held_fail)
            fail($sformatf("%s: outputs moved after READY", name));
        if (code_latched !== held_code)
            fail($sformatf("%s: code latch holds %b", name, code_latched));
    endtask

    // user writes and reads once READY is up
    task automatic user_access(string name);
        logic [15:0] word_data;
        for (int word = 2; word < 16; word += 5) begin
            en = 1'b1;
            we = 1'b1;
            address = 4'(word);
            data = 16'hc3a0 ^ 16'(word * 257);
            tick();
        end
        for (int word = 2; word < 16; word += 5) begin
            en = 1'b1;
            we = 1'b0;
            address = 4'(word);
            word_data = 16'hc3a0 ^ 16'(word * 257);
            tick();
            if (array[word] !== word_data)
                fail($sformatf("%s: user write to word %0d missed the array", name, word));
            if (q !== word_data)
                fail($sformatf("%s: user read of word %0d gave %h", name, word, q));
        end
        user_idle();
        tick();
    endtask

    // RST_N falls between edges after a given number of cycles, and nothing clocks while it is low
    typedef enum int {
        SYNC,
        SETTLE,
        SEARCH,
        DRAIN,
        DONE
    } phase_t;

    bit phase_seen [5];

    task automatic clear_after(int pass, miss_t how, int cycles);
        phase_t phase;
        logic   searched;
        pass_code = pass;
        miss = how;
        sleep();
        cal_reads = 0;
        #3 rst_n = 1'b1;
        for (int cycle = 1; cycle <= cycles; cycle++)
            tick();
        searched = (cal_reads > 0);
        if (awake !== 1'b1)
            phase = SYNC;
        else if (ready === 1'b1)
            phase = DONE;
        else if (cal_re === 1'b1)
            phase = SEARCH;
        else if (searched)
            phase = DRAIN;
        else
            phase = SETTLE;
        phase_seen[phase] = 1'b1;
        #2 rst_n = 1'b0;
        check_cleared($sformatf("%0d cycles after release (%s), pass at %0d", cycles, phase.name(), pass));
    endtask

    // RST_N pulses low mid-search; calibration starts over with the replica changed meanwhile
    task automatic wake_mid_search(int first_pass, int second_pass, int pulse_reads, int low_edges);
        int cycles;
        string name;
        name = $sformatf("wake after %0d search reads, %0d edges low", pulse_reads, low_edges);
        pass_code = first_pass;
        miss = ROW0_WRONG;
        fill_array();
        sleep();
        cal_reads = 0;
        #3 rst_n = 1'b1;
        for (int cycle = 1; cycle <= CAL_LIMIT && cal_reads < pulse_reads; cycle++)
            tick();
        if (cal_re !== 1'b1)
            fail($sformatf("%s: not searching at the pulse", name));
        #2 rst_n = 1'b0;
        check_cleared(name);
        for (int edge_index = 0; edge_index < low_edges; edge_index++)
            tick();
        pass_code = second_pass;
        wake(cycles);
        if (cycles < 0 || cycles > CAL_LIMIT)
            fail($sformatf("%s: READY after %0d cycles", name, cycles));
        expect_result(second_pass, name);
    endtask

    // RST_N starts unknown and falls at 1 ns, as a pin does at power-up. Held low by an initialiser, it
    // would give the RTL's edge-triggered clears no event.
    initial begin
        #1;
        fill_array();
        for (int pass = 0; pass <= NEVER; pass++) begin
            calibrate(pass, ROW0_WRONG);
            calibrate(pass, BOTH_WRONG);
            calibrate(pass, ROW1_WRONG);
        end

        for (int cycles = 0; cycles <= 32; cycles++) begin
            clear_after(3, ROW0_WRONG, cycles);
            clear_after(NEVER, ROW0_WRONG, cycles);
        end
        for (int phase = SYNC; phase <= DONE; phase++)
            if (!phase_seen[phase])
                fail($sformatf("RST_N was never dropped in phase %0d of SYNC to DONE", phase));

        wake_mid_search(NEVER, 2, 9, 0);
        wake_mid_search(5, 0, 5, 2);
        wake_mid_search(1, NEVER, 3, 1);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
