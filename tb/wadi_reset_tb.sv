// wadi_reset_tb: the sequencer's outputs must be known through reset and just after it

`timescale 1ns / 1ps

module wadi_reset_tb;

    localparam real         PERIOD_NS = 10.0;
    localparam int unsigned SEED = 32'h71c3_0a5d;
    localparam int          UNKNOWN_CYCLES = 4;
    localparam int          RANDOM_CYCLES = 16;
    localparam int          IDLE_CYCLES = 4;

    logic        clk;
    logic        rst_n;
    logic        start;
    logic        lock;
    logic [1:0]  op;
    logic [3:0]  addr;
    logic [15:0] wdata;
    logic [15:0] q;

    logic        busy, valid, enrolled;
    logic [15:0] rdata, mask;
    logic [3:0]  a;
    logic        wlen, hdroff, blgnd, pchb, wen, saen;
    logic [15:0] d;

    wadi_seq sequencer (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (start),
        .lock     (lock),
        .op       (op),
        .addr     (addr),
        .wdata    (wdata),
        .busy     (busy),
        .rdata    (rdata),
        .valid    (valid),
        .mask     (mask),
        .enrolled (enrolled),
        .a        (a),
        .wlen     (wlen),
        .hdroff   (hdroff),
        .blgnd    (blgnd),
        .pchb     (pchb),
        .wen      (wen),
        .saen     (saen),
        .d        (d),
        .q        (q)
    );

    int x_outputs = 0;
    int samples = 0;

    // Counted bit by bit because $isunknown in Icarus 13 flags some known concatenations
    task automatic sample();
        logic [62:0] outputs = {busy, rdata, valid, mask, enrolled, a, wlen, hdroff, blgnd, pchb, wen,
                                saen, d};
        int          unknown = 0;
        for (int i = 0; i < 63; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown++;
        if (unknown > 0)
            $display("%.1f ns: %0d outputs unknown in %b", $realtime, unknown, outputs);
        x_outputs += unknown;
        samples++;
    endtask

    // xorshift32
    int unsigned random_state = SEED;

    function automatic int unsigned random_word();
        random_state ^= random_state << 13;
        random_state ^= random_state >> 17;
        random_state ^= random_state << 5;
        return random_state;
    endfunction

    // One clock cycle, sampled 1 ns after each edge
    task automatic cycle();
        #(PERIOD_NS / 2 - 1) clk = 1'b1;
        #1 sample();
        #(PERIOD_NS / 2 - 1) clk = 1'b0;
        #1 sample();
    endtask

    initial begin
        // reset with every other input unknown, the clock included
        rst_n = 1'b0;
        clk   = 1'bx;
        {start, lock, op, addr, wdata, q} = 'x;
        #1 sample();
        #(PERIOD_NS) sample();

        // clock running, inputs unknown
        clk = 1'b0;
        repeat (UNKNOWN_CYCLES)
            cycle();

        // random inputs
        repeat (RANDOM_CYCLES) begin
            {start, lock, op, addr, wdata, q} = {random_word(), random_word()};
            cycle();
        end

        // idle inputs, reset released mid-cycle
        {start, lock, op, addr, wdata, q} = '0;
        #(PERIOD_NS / 2 - 1) clk = 1'b1;
        #1 sample();
        #2 rst_n = 1'b1;
        #1 sample();
        #(PERIOD_NS / 2 - 4) clk = 1'b0;
        #1 sample();
        repeat (IDLE_CYCLES)
            cycle();

        $display("%0d samples of %0d output bits", samples, 63);
        $display("x_outputs = %0d", x_outputs);
        $finish(0);
    end

endmodule
