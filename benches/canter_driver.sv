// Bench driver for the whole-macro decks, co-simulated with Verilator beside the controller.
// It plays one vector file from tests/cases onto the macro's pins, one line a clock cycle, and
// stops at a wait line until READY is seen, so the user accesses start on the first edge after
// calibration. Lines are applied at the falling clock edge, half a cycle ahead of the rising edge
// that samples them; a line holds a control digit, an address and a data word (written, or
// expected from a read). The deck checks Q against the expected word, which follows one cycle late.

`timescale 1ns/1ps

module canter_driver (
    input  logic [3:0]  sense,   // clk, ready, case[1:0]
    output logic [22:0] pins,    // rst_n, en, we, a[3:0], d[15:0]
    output logic [17:0] check    // read, done, expected q[15:0]
);

    localparam int LINES = 256;
    localparam logic [15:0] END = 16'hffff;

    // control digit of a line
    localparam int WAIT_READY = 3;
    localparam int AWAKE = 2;
    localparam int ENABLE = 1;
    localparam int WRITE = 0;

    logic clk, ready;
    logic [1:0] which;
    assign {clk, ready, which} = sense;

    logic [15:0] vectors [0:3*LINES-1];
    string       cases [3] = '{"checker", "checker_inv", "retention"};

    import "DPI-C" function int canter_vectors_load(input string path);
    import "DPI-C" function int canter_vectors_word(input int index);

    // A file that can't be read leaves no vectors, so the deck finds no access and fails at once.
    initial begin
        int count;

        for (int i = 0; i < 3*LINES; i++) vectors[i] = END;
        count = canter_vectors_load({`CANTER_CASES, "/", cases[which], ".vec"});
        if (count >= LINES) count = -1;
        for (int i = 0; i < 3*count; i++) vectors[i] = 16'(canter_vectors_word(i));
        if (count <= 0)
            for (int i = 0; i < 3*LINES; i++) vectors[i] = END;
    end

    logic [9:0]  line;
    logic        awake_line, awake_edge, en, we, finished;
    logic [3:0]  address;
    logic [15:0] data;

    // read from a line's three words
    function automatic logic [15:0] word(input logic [9:0] at, input int field);
        return vectors[3*at + field];
    endfunction

    task automatic apply(input logic [9:0] at);
        if (word(at, 0) == END) begin
            en       <= 1'b0;
            we       <= 1'b0;
            finished <= 1'b1;
        end else begin
            awake_line <= word(at, 0)[AWAKE];
            en         <= word(at, 0)[ENABLE];
            we         <= word(at, 0)[WRITE];
            address    <= word(at, 1)[3:0];
            data       <= word(at, 2);
        end
    endtask

    initial begin
        line       = 0;
        awake_line = 0;
        awake_edge = 0;
        en         = 0;
        we         = 0;
        finished   = 0;
        address    = 0;
        data       = 0;
    end

    // one line a cycle, held at a wait line until READY
    always_ff @(negedge clk) begin
        if (!finished) begin
            if (word(line, 0) != END && word(line, 0)[WAIT_READY]) begin
                if (ready) begin
                    apply(line + 1);
                    line <= line + 2;
                end
            end else begin
                apply(line);
                line <= line + 1;
            end
        end
    end

    // Expectations of the access sampled at this edge, held through its cycle. RST_N falls
    // here too, so a sleep comes one full cycle after the edge of the last write.
    logic        read_edge, done_edge;
    logic [15:0] expected;

    initial begin
        read_edge = 0;
        done_edge = 0;
        expected  = 0;
    end

    always_ff @(posedge clk) begin
        awake_edge <= awake_line;
        read_edge  <= en && !we;
        expected   <= data;
        done_edge  <= finished;
    end

    assign pins  = {awake_line | awake_edge, en, we, address, we ? data : 16'h0000};
    assign check = {read_edge, done_edge, expected};

endmodule
