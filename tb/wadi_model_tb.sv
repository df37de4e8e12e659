// wadi_model_tb: the sequencer regenerates row 5 on the timed model, then every row, and reads them

`timescale 1ns / 1ps

module wadi_model_tb;

    localparam real        PERIOD_NS = 10.0;
    localparam logic [3:0] FIRST_ROW = 4'd5;
    localparam int         CYCLE_LIMIT = 2000;

    localparam logic [1:0] OP_REGENERATE = 2'd0;
    localparam logic [1:0] OP_READ       = 2'd2;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [1:0]  op    = OP_READ;
    logic [3:0]  addr  = '0;
    logic        busy, valid;
    logic [15:0] rdata;

    logic [3:0]  a;
    logic        wlen, hdroff, blgnd, pchb, wen, saen;
    logic [15:0] d, q;

    wadi_seq sequencer (
        .clk    (clk),
        .rst_n  (rst_n),
        .start  (start),
        .lock   (1'b0),
        .op     (op),
        .addr   (addr),
        .wdata  (16'h0000),
        .busy   (busy),
        .rdata  (rdata),
        .valid  (valid),
        .a      (a),
        .wlen   (wlen),
        .hdroff (hdroff),
        .blgnd  (blgnd),
        .pchb   (pchb),
        .wen    (wen),
        .saen   (saen),
        .d      (d),
        .q      (q)
    );

    wadi_macro macro (
        .A      (a),
        .WLEN   (wlen),
        .HDROFF (hdroff),
        .BLGND  (blgnd),
        .PCHB   (pchb),
        .WEN    (wen),
        .SAEN   (saen),
        .D      (d),
        .Q      (q)
    );

    always #(PERIOD_NS / 2) clk = !clk;

    // One operation, from a falling edge to the falling edge where its data is valid
    task automatic run(logic [1:0] kind, logic [3:0] row);
        while (busy !== 1'b0)
            @(negedge clk);
        start = 1'b1;
        op    = kind;
        addr  = row;
        @(negedge clk);
        start = 1'b0;
        while (valid !== 1'b1)
            @(negedge clk);
    endtask

    // Column 0 first, as in the bits file
    function automatic string bits(logic [15:0] word);
        string text = "";
        for (int c = 0; c < 16; c++)
            text = {text, $sformatf("%b", word[c])};
        return text;
    endfunction

    initial begin
        repeat (3)
            @(negedge clk);
        #2 rst_n = 1'b1;
        @(negedge clk);

        // A row slower than the release phase is still generating when the sequencer reads it, and
        // the read leaves it unknown, so its time is then the model's own equation.
        run(OP_REGENERATE, FIRST_ROW);
        if (macro.last_generation_ns > 0.0)
            $display("tgen_ns = %.6g", macro.last_generation_ns);
        else begin
            $display("wadi_model_tb: row %0d read before it settled", FIRST_ROW);
            $display("tgen_ns = %.6g", macro.generation_ns(FIRST_ROW));
        end

        for (int r = 0; r < 16; r++)
            run(OP_REGENERATE, 4'(r));
        for (int r = 0; r < 16; r++) begin
            run(OP_READ, 4'(r));
            $display("row %0d = %s", r, bits(rdata));
        end
        $finish(0);
    end

    initial begin
        repeat (CYCLE_LIMIT)
            @(posedge clk);
        $fatal(1, "wadi_model_tb: not finished after %0d cycles", CYCLE_LIMIT);
    end

endmodule
