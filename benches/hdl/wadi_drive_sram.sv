// wadi_drive_sram: checkerboard write and read-back of every row, for ngspice d_cosim
//
// Ngspice hands each vector port to its node list most significant bit first, one port after the
// other, so the input nodes are listed as clk rst_n q15 .. q0 and the output nodes as a3 a2 a1 a0
// wlen hdroff blgnd pchb wen saen d15 .. d0 err8 .. err0 done.
//
// The outputs take two ports because the Icarus shim of d_cosim keeps each port in one 32-bit
// word and hangs on a wider one.
//
// Row r is written with 16'h5555 when r is even and 16'hAAAA when r is odd (d[i] drives column i).
// Cycles count from 0 at the first rising clock edge after rst_n rises, and the 32 commands follow
// each other without an idle cycle. The write of row r precharges in cycle 2r and drives wen and
// wlen in cycle 2r + 1. The read of row r precharges in cycle 32 + 3r, raises wlen in cycle 33 + 3r
// and saen in cycle 34 + 3r. The last read is captured at edge 80 and scored at edge 81, where done
// rises.

`timescale 1ns / 1ps

module wadi_drive_sram (
    input  logic [17:0] from_spice,
    output logic [25:0] to_spice,
    output logic [9:0]  status
);

    localparam logic [1:0] OP_WRITE = 2'd1;
    localparam logic [1:0] OP_READ  = 2'd2;

    logic        clk;
    logic        rst_n;
    logic [15:0] q;

    logic [3:0]  a;
    logic        wlen, hdroff, blgnd, pchb, wen, saen;
    logic [15:0] d;
    logic [8:0]  errors;
    logic        done;

    logic        start;
    logic        busy;
    logic        valid;
    logic [15:0] rdata;

    // Command index: bit 4 selects the reads, bits 3:0 the row
    logic [5:0]  command;
    logic [3:0]  row;
    logic        reading;
    logic [4:0]  checks;

    assign {clk, rst_n, q} = from_spice;
    assign to_spice = {a, wlen, hdroff, blgnd, pchb, wen, saen, d};
    assign status   = {errors, done};

    function automatic logic [15:0] pattern(logic [3:0] r);
        return r[0] ? 16'hAAAA : 16'h5555;
    endfunction

    // Counted bit by bit because $countones in Icarus 13 miscounts an expression (12 for 0).
    function automatic logic [4:0] mismatches(logic [15:0] word, logic [15:0] expected);
        logic [4:0] count = '0;
        for (int i = 0; i < 16; i++)
            count += 5'(word[i] ^ expected[i]);
        return count;
    endfunction

    assign row     = command[3:0];
    assign reading = command[4];

    // Start is combinational so that a command follows the previous one without a gap
    assign start = rst_n && !busy && !command[5];

    wadi_seq sequencer (
        .clk    (clk),
        .rst_n  (rst_n),
        .start  (start),
        .lock   (1'b0),
        .op     (reading ? OP_READ : OP_WRITE),
        .addr   (row),
        .wdata  (pattern(row)),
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

    // Issue commands and score reads
    //
    // The next command is already taken when a read's data comes out, so the reads are scored by
    // their order, which is row order.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            command <= '0;
            checks  <= '0;
            errors  <= '0;
            done    <= 1'b0;
        end else begin
            if (start)
                command <= command + 6'd1;

            if (valid) begin
                errors <= errors + 9'(mismatches(rdata, pattern(checks[3:0])));
                checks <= checks + 5'd1;
                if (checks == 5'd15)
                    done <= 1'b1;
            end
        end
    end

endmodule
