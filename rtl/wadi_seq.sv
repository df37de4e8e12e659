// wadi_seq: sequencer for the wadi-print macro
//
// A one-cycle start, taken in idle or in the last cycle of an operation (where busy is low) and only
// while lock is low, launches a write, a read, a regeneration or an enrollment of row addr, and every
// step of it lasts the number of cycles set by its parameter. A regeneration writes the row to zero,
// floats its cell supply, grounds the bitlines as it raises the wordline, drops the wordline a cycle
// before it releases the header and grounding pair, then precharges and reads the new row onto rdata
// with a one-cycle valid. An enrollment runs ENROLL_COUNT regenerations back to back and counts the
// ones of each column, then gives the majority on rdata with valid, the columns that read both values
// on mask (held until the next enrollment ends) and a one-cycle enrolled. Lock never stops an
// operation under way, but rdata and mask read zero from the first edge that samples it high until
// the next result after it falls, and every output comes straight from a flop.

`timescale 1ns / 1ps

module wadi_seq #(
    parameter int PRECHARGE_CYCLES = 1,
    parameter int WRITE_CYCLES     = 1,
    parameter int FLOAT_CYCLES     = 1,
    parameter int DISCHARGE_CYCLES = 1,
    parameter int ISOLATE_CYCLES   = 1,
    parameter int RELEASE_CYCLES   = 6,
    parameter int RECHARGE_CYCLES  = 1,
    parameter int ACCESS_CYCLES    = 1,
    parameter int SENSE_CYCLES     = 1,
    parameter int ENROLL_COUNT     = 15
) (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        start,
    input  logic        lock,
    input  logic [1:0]  op,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    output logic        busy,
    output logic [15:0] rdata,
    output logic        valid,
    output logic [15:0] mask,
    output logic        enrolled,

    output logic [3:0]  a,
    output logic        wlen,
    output logic        hdroff,
    output logic        blgnd,
    output logic        pchb,
    output logic        wen,
    output logic        saen,
    output logic [15:0] d,
    input  logic [15:0] q
);

    localparam logic [1:0] OP_REGENERATE = 2'd0;
    localparam logic [1:0] OP_WRITE      = 2'd1;
    localparam logic [1:0] OP_READ       = 2'd2;
    localparam logic [1:0] OP_ENROLL     = 2'd3;

    // The last RECHARGE_CYCLES of the release precharge the bitlines for the read.
    localparam int HOLD_CYCLES = RELEASE_CYCLES - RECHARGE_CYCLES;

    // No step outlasts a whole regeneration
    localparam int REGENERATION_CYCLES = PRECHARGE_CYCLES + WRITE_CYCLES + FLOAT_CYCLES
        + DISCHARGE_CYCLES + ISOLATE_CYCLES + RELEASE_CYCLES + ACCESS_CYCLES + SENSE_CYCLES;
    localparam int COUNT_WIDTH = $clog2(REGENERATION_CYCLES + 1);
    localparam int VOTE_WIDTH  = $clog2(ENROLL_COUNT + 1);

    if (PRECHARGE_CYCLES < 1 || WRITE_CYCLES < 1 || FLOAT_CYCLES < 1 || DISCHARGE_CYCLES < 1
        || ISOLATE_CYCLES < 1 || HOLD_CYCLES < 1 || RECHARGE_CYCLES < 1 || ACCESS_CYCLES < 1
        || SENSE_CYCLES < 1) begin : g_bad_length
        $fatal(1, "wadi_seq: every step needs at least one cycle");
    end

    // The helper data's code is sized at the mask rate of 15 regenerations, and more would mask more
    // cells than that rate allows for.
    if (ENROLL_COUNT != 15) begin : g_bad_enroll_count
        $fatal(1, "wadi_seq: ENROLL_COUNT must be 15, the count the code is sized for");
    end

    typedef enum logic [3:0] {
        IDLE,
        PRECHARGE,
        WRITE,
        FLOAT,
        DISCHARGE,
        ISOLATE,
        RELEASE,
        RECHARGE,
        ACCESS,
        SENSE
    } step_t;

    step_t                  step, step_next;
    logic [COUNT_WIDTH-1:0] count, count_next;
    logic                   regenerate, regenerate_next;
    logic                   reading, reading_next;
    logic [15:0]            data, data_next;
    logic [3:0]             row_next;
    logic                   launch;

    // Enrollment
    logic                         enrolling, enrolling_next;
    logic [VOTE_WIDTH-1:0]        rounds, rounds_next;
    logic                         another;
    logic                         last_sense;
    logic [15:0][VOTE_WIDTH-1:0]  ones, votes;
    logic [15:0]                  unstable, unstable_next, majority;

    function automatic logic [COUNT_WIDTH-1:0] length(step_t s);
        case (s)
            PRECHARGE: length = COUNT_WIDTH'(PRECHARGE_CYCLES);
            WRITE:     length = COUNT_WIDTH'(WRITE_CYCLES);
            FLOAT:     length = COUNT_WIDTH'(FLOAT_CYCLES);
            DISCHARGE: length = COUNT_WIDTH'(DISCHARGE_CYCLES);
            ISOLATE:   length = COUNT_WIDTH'(ISOLATE_CYCLES);
            RELEASE:   length = COUNT_WIDTH'(HOLD_CYCLES);
            RECHARGE:  length = COUNT_WIDTH'(RECHARGE_CYCLES);
            ACCESS:    length = COUNT_WIDTH'(ACCESS_CYCLES);
            SENSE:     length = COUNT_WIDTH'(SENSE_CYCLES);
            default:   length = COUNT_WIDTH'(1);
        endcase
    endfunction

    // Step after the current one finishes
    function automatic step_t successor(step_t s, logic regen, logic rd, logic again);
        case (s)
            PRECHARGE: successor = step_t'(rd ? ACCESS : WRITE);
            WRITE:     successor = step_t'(regen ? FLOAT : IDLE);
            FLOAT:     successor = DISCHARGE;
            DISCHARGE: successor = ISOLATE;
            ISOLATE:   successor = RELEASE;
            RELEASE:   successor = RECHARGE;
            RECHARGE:  successor = ACCESS;
            ACCESS:    successor = SENSE;
            SENSE:     successor = step_t'(again ? PRECHARGE : IDLE);
            default:   successor = IDLE;
        endcase
    endfunction

    // Idle, or the last cycle of an operation
    function automatic logic ready(step_t s, logic [COUNT_WIDTH-1:0] n, logic regen, logic rd,
                                   logic again);
        ready = (s == IDLE) || (n == COUNT_WIDTH'(1) && successor(s, regen, rd, again) == IDLE);
    endfunction

    // Last cycle of a sense
    assign last_sense = (step == SENSE) && (count == COUNT_WIDTH'(1));

    // An enrollment counts its reads down, the one under way included
    assign another = enrolling && rounds != VOTE_WIDTH'(1);

    // Lock refuses a start but never cuts an operation short, because dropping WLEN, HDROFF and
    // BLGND on one edge is the early-release hazard and a regenerated row would miss its write-back.
    assign launch = start && !lock && ready(step, count, regenerate, reading, another);

    // Votes with this read
    //
    // A column that has agreed so far read a one every time if its count is above zero and a zero
    // every time otherwise, so the count stands in for the first read, and no word of it is kept.
    always_comb begin
        for (int c = 0; c < 16; c++) begin
            if (rounds == VOTE_WIDTH'(ENROLL_COUNT)) begin
                votes[c]         = VOTE_WIDTH'(q[c]);
                unstable_next[c] = 1'b0;
            end else begin
                votes[c]         = ones[c] + VOTE_WIDTH'(q[c]);
                unstable_next[c] = unstable[c] || (q[c] != (ones[c] != '0));
            end
            majority[c] = votes[c] > VOTE_WIDTH'(ENROLL_COUNT / 2);
        end
    end

    // Next step
    always_comb begin
        step_next       = step;
        count_next      = count;
        regenerate_next = regenerate;
        reading_next    = reading;
        enrolling_next  = enrolling;
        rounds_next     = rounds;
        data_next       = data;
        row_next        = a;

        if (launch) begin
            step_next       = PRECHARGE;
            count_next      = length(PRECHARGE);
            regenerate_next = (op == OP_REGENERATE) || (op == OP_ENROLL);
            reading_next    = (op == OP_READ);
            enrolling_next  = (op == OP_ENROLL);
            rounds_next     = VOTE_WIDTH'(ENROLL_COUNT);
            data_next       = (op == OP_WRITE) ? wdata : 16'h0000;
            row_next        = addr;
        end else if (step == IDLE) begin
            step_next = IDLE;
        end else if (count > COUNT_WIDTH'(1)) begin
            count_next = count - COUNT_WIDTH'(1);
        end else begin
            step_next  = successor(step, regenerate, reading, another);
            count_next = length(step_next);
            if (last_sense)
                rounds_next = rounds - VOTE_WIDTH'(1);
        end
    end

    // State and pins
    //
    // The pins are decoded from the next step so that they change on the same edge as the
    // step itself and come out of flops without an extra cycle of latency. BLGND waits for the
    // discharge cycle because the write's wordline stays up for the decoder's delay into the float.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step       <= IDLE;
            count      <= '0;
            regenerate <= 1'b0;
            reading    <= 1'b0;
            enrolling  <= 1'b0;
            rounds     <= '0;
            data       <= '0;
            ones       <= '0;
            unstable   <= '0;

            a      <= '0;
            wlen   <= 1'b0;
            hdroff <= 1'b0;
            blgnd  <= 1'b0;
            pchb   <= 1'b0;
            wen    <= 1'b0;
            saen   <= 1'b0;
            d      <= '0;

            busy     <= 1'b0;
            valid    <= 1'b0;
            rdata    <= '0;
            mask     <= '0;
            enrolled <= 1'b0;
        end else begin
            step       <= step_next;
            count      <= count_next;
            regenerate <= regenerate_next;
            reading    <= reading_next;
            enrolling  <= enrolling_next;
            rounds     <= rounds_next;
            data       <= data_next;

            a      <= row_next;
            wlen   <= (step_next == WRITE) || (step_next == DISCHARGE) || (step_next == ACCESS);
            hdroff <= (step_next == FLOAT) || (step_next == DISCHARGE) || (step_next == ISOLATE);
            blgnd  <= (step_next == DISCHARGE) || (step_next == ISOLATE);
            pchb   <= !((step_next == IDLE) || (step_next == PRECHARGE) || (step_next == RECHARGE));
            wen    <= (step_next == WRITE);
            saen   <= (step_next == SENSE);
            d      <= (step_next == WRITE) ? data_next : 16'h0000;

            // Busy takes the present round count, which is also the next one whenever the next step
            // is a sense, so that the count's update stays off this path.
            busy <= !ready(step_next, count_next, regenerate_next, reading_next, another);

            // Capture at the edge that ends the last sense cycle
            valid    <= 1'b0;
            enrolled <= 1'b0;
            if (last_sense) begin
                if (!enrolling) begin
                    rdata <= q;
                    valid <= 1'b1;
                end else begin
                    ones     <= votes;
                    unstable <= unstable_next;
                    if (!another) begin
                        rdata    <= majority;
                        mask     <= unstable_next;
                        valid    <= 1'b1;
                        enrolled <= 1'b1;
                    end
                end
            end

            // An operation that ends under lock still gives valid and enrolled, with zero data
            if (lock) begin
                rdata <= '0;
                mask  <= '0;
            end
        end
    end

endmodule
