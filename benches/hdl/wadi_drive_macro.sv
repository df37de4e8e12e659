// wadi_drive_macro: regenerates one row once, for ngspice d_cosim
//
// Ngspice hands each vector port to its node list most significant bit first, so the input nodes
// are listed as clk rst_n q15 .. q0 and the output nodes as a3 a2 a1 a0 wlen hdroff blgnd pchb
// wen saen d15 .. d0 done.
//
// Edge 0 is the first rising clock edge after rst_n rises, and cycle n runs from edge n to edge
// n + 1. The pins change just after the edge that starts their cycle (about 0.2 ns through the
// buffers at tt). Release rst_n away from a clock edge. With the default step lengths, and pchb
// high and every other pin low unless listed:
//
//   phase        first cycle  pins
//   idle         0            pchb low
//   initialise   1            pchb low, a = ROW from here on
//                2            wen wlen, d = 0
//   float        3            hdroff blgnd
//   discharge    4            hdroff blgnd wlen
//   isolate      5            hdroff blgnd
//   release      6            none
//                11           pchb low
//   read         12           wlen
//                13           saen, q captured at edge 14
//   idle         14           pchb low
//   done         15           pchb low, done high

`timescale 1ns / 1ps

module wadi_drive_macro #(
    parameter logic [3:0] ROW = 4'd5
) (
    input  logic [17:0] from_spice,
    output logic [26:0] to_spice
);

    logic        clk;
    logic        rst_n;
    logic [15:0] q;

    logic [3:0]  a;
    logic        wlen, hdroff, blgnd, pchb, wen, saen;
    logic [15:0] d;
    logic        done;

    logic        start;
    logic        launched;
    logic        valid;

    assign {clk, rst_n, q} = from_spice;
    assign to_spice = {a, wlen, hdroff, blgnd, pchb, wen, saen, d, done};

    wadi_seq sequencer (
        .clk    (clk),
        .rst_n  (rst_n),
        .start  (start),
        .lock   (1'b0),
        .op     (2'd0),
        .addr   (ROW),
        .wdata  (16'h0000),
        .busy   (),
        .rdata  (),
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

    // One regeneration after reset
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start    <= 1'b0;
            launched <= 1'b0;
            done     <= 1'b0;
        end else begin
            start    <= !launched;
            launched <= 1'b1;
            if (valid)
                done <= 1'b1;
        end
    end

endmodule
