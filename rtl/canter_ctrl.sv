// Canter calibration controller.
// After RST_N is released and synchronised, we raise AWAKE, let VREF settle for 8 cycles and then
// read replica rows 0 and 1 at delay codes 0 to 7, shortest first, one read per cycle.
// The first code that reads both rows correctly plus one guard step becomes CODE, and READY rises.
// RST_N low clears every flop at once, so standby never waits for a clock edge.

`timescale 1ns/1ps

module canter_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       rep_q,
    output logic       awake,
    output logic       ready,
    output logic       cal_fail,
    output logic [2:0] code,
    output logic       cal_re,
    output logic       cal_row
);

    localparam int SETTLE_CYCLES = 8;

    typedef enum logic [1:0] {
        SETTLE,
        SEARCH,
        DRAIN,
        DONE
    } state_t;

    state_t     state;
    logic       sync_first;
    logic [2:0] settle_count;
    logic [3:0] step;

    // The outputs cal_re, cal_row and code describe the read launched at the next edge.
    // We follow each read down the pipe: launched at the next edge, its REP_Q is registered
    // one edge later, and it is judged one edge after that.
    logic       launch_valid;
    logic       launch_row;
    logic [2:0] launch_code;
    logic       sample_valid;
    logic       sample_row;
    logic [2:0] sample_code;
    logic       sample_q;
    logic       row0_ok;

    logic       read_ok;
    assign read_ok = sample_row ? (sample_q == 1'b1) : (sample_q == 1'b0);

    // Release synchroniser, AWAKE is its second stage
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sync_first <= 1'b0;
            awake      <= 1'b0;
        end else begin
            sync_first <= 1'b1;
            awake      <= sync_first;
        end
    end

    // Read pipeline
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            launch_valid <= 1'b0;
            launch_row   <= 1'b0;
            launch_code  <= 3'd0;
            sample_valid <= 1'b0;
            sample_row   <= 1'b0;
            sample_code  <= 3'd0;
            sample_q     <= 1'b0;
        end else begin
            launch_valid <= cal_re;
            launch_row   <= cal_row;
            launch_code  <= code;
            sample_valid <= launch_valid;
            sample_row   <= launch_row;
            sample_code  <= launch_code;
            sample_q     <= rep_q;
        end
    end

    // Calibration state machine
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= SETTLE;
            settle_count <= 3'd0;
            step         <= 4'd0;
            row0_ok      <= 1'b0;
            ready        <= 1'b0;
            cal_fail     <= 1'b0;
            code         <= 3'd0;
            cal_re       <= 1'b0;
            cal_row      <= 1'b0;
        end else begin
            case (state)
                SETTLE: begin
                    if (awake) begin
                        settle_count <= settle_count + 3'd1;
                        if (settle_count == 3'(SETTLE_CYCLES - 1)) begin
                            state   <= SEARCH;
                            step    <= 4'd1;
                            cal_re  <= 1'b1;
                            cal_row <= 1'b0;
                            code    <= 3'd0;
                        end
                    end
                end

                SEARCH, DRAIN: begin
                    // issue the next read
                    if (state == SEARCH) begin
                        if (step == 4'd0) begin
                            state  <= DRAIN;
                            cal_re <= 1'b0;
                        end else begin
                            step    <= step + 4'd1;
                            cal_row <= step[0];
                            code    <= step[3:1];
                        end
                    end

                    // judge the read registered last edge
                    if (sample_valid) begin
                        if (!sample_row) begin
                            row0_ok <= read_ok;
                        end else if (row0_ok && read_ok) begin
                            state    <= DONE;
                            ready    <= 1'b1;
                            cal_fail <= (sample_code == 3'd7);
                            code     <= (sample_code == 3'd7) ? 3'd7 : sample_code + 3'd1;
                            cal_re   <= 1'b0;
                            cal_row  <= 1'b0;
                        end else if (sample_code == 3'd7) begin
                            state    <= DONE;
                            ready    <= 1'b1;
                            cal_fail <= 1'b1;
                            code     <= 3'd7;
                            cal_re   <= 1'b0;
                            cal_row  <= 1'b0;
                        end
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
