// wadi_seq_tb: self-checking bench of the sequencer driving the timed model

`timescale 1ns / 1ps

module wadi_seq_tb;

    localparam real         PERIOD_NS = 10.0;
    localparam int unsigned SEED = 32'h2f6e_91c5;
    localparam int          EXTRA_OPERATIONS = 32;
    localparam int          CYCLE_LIMIT = 20000;
    localparam int          ENROLL_COUNT = 15;
    localparam int          REGENERATION_CYCLES = 13;

    localparam logic [1:0] OP_REGENERATE = 2'd0;
    localparam logic [1:0] OP_WRITE      = 2'd1;
    localparam logic [1:0] OP_READ       = 2'd2;
    localparam logic [1:0] OP_ENROLL     = 2'd3;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        lock  = 1'b0;
    logic [1:0]  op    = OP_READ;
    logic [3:0]  addr  = '0;
    logic [15:0] wdata = '0;
    logic        busy, valid, enrolled;
    logic [15:0] rdata, mask;

    logic [3:0]  a;
    logic        wlen, hdroff, blgnd, pchb, wen, saen;
    logic [15:0] d, q, q_macro;

    // Read errors put in between the model and the sequencer
    logic [15:0] flip = '0;
    assign q = q_macro ^ flip;

    wadi_seq #(.ENROLL_COUNT(ENROLL_COUNT)) sequencer (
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

    wadi_macro macro (
        .A      (a),
        .WLEN   (wlen),
        .HDROFF (hdroff),
        .BLGND  (blgnd),
        .PCHB   (pchb),
        .WEN    (wen),
        .SAEN   (saen),
        .D      (d),
        .Q      (q_macro)
    );

    always #(PERIOD_NS / 2) clk = !clk;

    int failures = 0;

    function automatic void fail(string what);
        failures++;
        $display("FAIL %.1f ns: %s", $realtime, what);
    endfunction

    // xorshift32, so the order is the same on every simulator
    int unsigned random_state = SEED;

    function automatic int unsigned random_word();
        random_state ^= random_state << 13;
        random_state ^= random_state >> 17;
        random_state ^= random_state << 5;
        return random_state;
    endfunction

    function automatic int unsigned random_below(int unsigned limit);
        return random_word() % limit;
    endfunction

    // The bits file is read here as well, so the scoreboard does not lean on the model
    logic [15:0] fingerprint [16];

    task automatic read_fingerprint();
        string path, line;
        int    file, rows;
        if (!$value$plusargs("wadi_bits=%s", path))
            $fatal(1, "wadi_seq_tb: no +wadi_bits=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "wadi_seq_tb: cannot open %s", path);
        rows = 0;
        while (rows < 16 && $fgets(line, file)) begin
            if (line.len() < 16 || line[0] == "#")
                continue;
            for (int c = 0; c < 16; c++)
                fingerprint[rows][c] = (line[c] == "1");
            rows++;
        end
        $fclose(file);
        if (rows != 16)
            $fatal(1, "wadi_seq_tb: %s has %0d rows", path, rows);
    endtask

    // Scoreboard
    logic [15:0] expected [16];
    bit          known [16];
    int          pending_rows [$];
    logic [15:0] pending_words [$];
    bit          pending_known [$];
    bit          pending_enrollments [$];
    logic [15:0] pending_masks [$];
    int          reads_checked = 0;
    bit          row_checked [16];
    int          operations = 0;
    int          busy_starts = 0;
    int          enrollments_checked = 0;
    int          locked_starts = 0;

    function automatic void accepted(logic [1:0] kind, logic [3:0] row, logic [15:0] word);
        operations++;
        case (kind)
            OP_WRITE: begin
                expected[row] = word;
                known[row]    = 1'b1;
            end
            OP_REGENERATE, OP_ENROLL: begin
                expected[row] = fingerprint[row];
                known[row]    = 1'b1;
            end
            default: ;
        endcase
        if (kind != OP_WRITE) begin
            pending_rows.push_back(row);
            pending_words.push_back(expected[row]);
            pending_known.push_back(known[row]);
            pending_enrollments.push_back(kind == OP_ENROLL);
            pending_masks.push_back(16'h0000);
        end
    endfunction

    // A start the sequencer must ignore. A write that got through would change a row the
    // scoreboard knows, and a read or regeneration would bring out data nobody asked for.
    task automatic start_while_busy();
        logic [3:0] row = 4'(random_below(16));
        logic [15:0] word = 16'(random_word());
        if (known[row] && word == expected[row])
            word = ~word;
        start = 1'b1;
        op    = 2'(random_below(4));
        addr  = row;
        wdata = word;
        busy_starts++;
        @(negedge clk);
        start = 1'b0;
    endtask

    // Called at a falling edge; returns at the next falling edge, where every operation that the
    // sequencer took is busy in its precharge
    task automatic launch(logic [1:0] kind, logic [3:0] row, logic [15:0] word);
        while (busy !== 1'b0)
            @(negedge clk);
        start = 1'b1;
        op    = kind;
        addr  = row;
        wdata = word;
        @(negedge clk);
        start = 1'b0;
        if (busy === 1'b1)
            accepted(kind, row, word);
        else
            fail($sformatf("start of op %0d on row %0d not taken", kind, row));
    endtask

    // The same, sometimes followed by a start while busy
    task automatic issue(logic [1:0] kind, logic [3:0] row, logic [15:0] word);
        launch(kind, row, word);
        if (random_below(3) == 0 && busy === 1'b1)
            start_while_busy();
    endtask

    // Rows that the model reports as misused, where a reset may spoil the row it cuts
    int reports_allowed = 0;

    // The row is in an unknown state afterwards, so it is regenerated or enrolled again
    task automatic reset_during(logic [1:0] kind, logic [3:0] row, int cycles);
        int    reports_before;
        string name = (kind == OP_ENROLL) ? "enrollment" : "regeneration";
        issue(kind, row, 16'h0000);
        repeat (cycles - 1)
            @(negedge clk);
        $display("reset %0d cycles into the %s of row %0d", cycles, name, row);
        if (kind == OP_ENROLL && busy !== 1'b1)
            fail("the enrollment was over before its reset");
        reports_before = macro.reports;
        #2 rst_n = 1'b0;
        known[row] = 1'b0;
        pending_rows.delete();
        pending_words.delete();
        pending_known.delete();
        pending_enrollments.delete();
        pending_masks.delete();
        #1;
        if ({busy, valid, enrolled, rdata, mask, a, wlen, hdroff, blgnd, wen, saen, d} !== '0
            || pchb !== 1'b0)
            fail("outputs not cleared by the reset");
        repeat (2)
            @(negedge clk);
        #2 rst_n = 1'b1;
        @(negedge clk);
        reports_allowed += macro.reports - reports_before;
        issue(kind, row, 16'h0000);
    endtask

    // An enrollment from idle, with its busy cycles and regenerations counted. Read errors can be
    // put on some columns in some of its reads (bit i of error_reads for read i): an error sets the
    // column's mask bit, and errors in more than half of the reads flip its majority. Lock can rise
    // in the sense of read lock_read (0 for never) with a start held high until the enrollment is
    // over, which must then end with zero data and refuse the start in its last cycle.
    int busy_cycles = 0;
    int regenerations = 0;

    task automatic enroll(logic [3:0] row, logic [ENROLL_COUNT:1] error_reads,
                          logic [15:0] error_columns, int lock_read);
        int busy_before, regenerations_before, errors, last;
        while (busy !== 1'b0 || pending_rows.size() != 0)
            @(negedge clk);
        busy_before          = busy_cycles;
        regenerations_before = regenerations;
        issue(OP_ENROLL, row, 16'(random_word()));
        last = pending_rows.size() - 1;

        errors = 0;
        for (int i = 1; i <= ENROLL_COUNT; i++)
            errors += int'(error_reads[i]);
        if (errors > 0) begin
            $display("read errors on columns %h in %0d reads (%b) in the enrollment of row %0d",
                     error_columns, errors, error_reads, row);
            pending_masks[last] = error_columns;
            if (2 * errors > ENROLL_COUNT)
                pending_words[last] = expected[row] ^ error_columns;
        end
        if (lock_read > 0) begin
            $display("lock up in read %0d of the enrollment of row %0d", lock_read, row);
            pending_words[last] = '0;
            pending_masks[last] = '0;
        end

        for (int i = 1; i <= ENROLL_COUNT; i++) begin
            @(posedge saen);
            if (error_reads[i])
                flip = error_columns;
            if (i == lock_read) begin
                @(negedge clk);
                lock  = 1'b1;
                start = 1'b1;
                op    = OP_REGENERATE;
                addr  = row + 4'd1;
                locked_starts++;
            end
            @(negedge saen);
            flip = '0;
        end

        while (pending_rows.size() != 0)
            @(negedge clk);
        if (lock_read > 0) begin
            repeat (REGENERATION_CYCLES)
                @(negedge clk);
            start = 1'b0;
        end
        @(negedge clk);
        if (busy_cycles - busy_before != ENROLL_COUNT * REGENERATION_CYCLES - 1)
            fail($sformatf("enrollment busy for %0d cycles, expected %0d", busy_cycles - busy_before,
                           ENROLL_COUNT * REGENERATION_CYCLES - 1));
        if (regenerations - regenerations_before != ENROLL_COUNT)
            fail($sformatf("enrollment made %0d regenerations, expected %0d",
                           regenerations - regenerations_before, ENROLL_COUNT));
    endtask

    // Count reads of an enrollment, picked at random
    function automatic logic [ENROLL_COUNT:1] some_reads(int count);
        logic [ENROLL_COUNT:1] reads = '0;
        while (count > 0) begin
            int i = 1 + random_below(ENROLL_COUNT);
            if (!reads[i]) begin
                reads[i] = 1'b1;
                count--;
            end
        end
        return reads;
    endfunction

    // Every cell of the model, to show that a refused start changes none
    logic [15:0] saved_cells [16];

    task automatic save_cells();
        for (int r = 0; r < 16; r++)
            saved_cells[r] = macro.cells[r];
    endtask

    function automatic int changed_rows();
        int count = 0;
        for (int r = 0; r < 16; r++)
            if (macro.cells[r] !== saved_cells[r])
                count++;
        return count;
    endfunction

    // A start under lock, with lock up two cycles before it or rising on the same edge. It must move
    // no pin, change no cell and raise no busy, and a valid would show at the falling edge as data
    // with no read outstanding. The row must not be the one on the address pins, so that a start let
    // through moves them.
    task automatic refused(logic [1:0] kind, logic [3:0] row, bit together);
        logic [25:0] pins;
        while (busy !== 1'b0 || pending_rows.size() != 0)
            @(negedge clk);
        if (row == a)
            fail($sformatf("refused start on row %0d, which is already on the address pins", row));
        if (!together) begin
            lock = 1'b1;
            repeat (2)
                @(negedge clk);
        end
        save_cells();
        pins  = {a, wlen, hdroff, blgnd, pchb, wen, saen, d};
        lock  = 1'b1;
        start = 1'b1;
        op    = kind;
        addr  = row;
        wdata = ~macro.cells[row];
        locked_starts++;
        @(negedge clk);
        start = 1'b0;
        repeat (REGENERATION_CYCLES + 2) begin
            if ({a, wlen, hdroff, blgnd, pchb, wen, saen, d} !== pins)
                fail($sformatf("pins moved by a start of op %0d under lock", kind));
            if (busy !== 1'b0)
                fail($sformatf("busy after a start of op %0d under lock", kind));
            if (changed_rows() != 0)
                fail($sformatf("%0d rows changed by a start of op %0d under lock", changed_rows(), kind));
            @(negedge clk);
        end
        lock = 1'b0;
        @(negedge clk);
    endtask

    // Lock raised once a result is out. Rdata and mask must read zero from the next edge on, and
    // stay zero after lock falls.
    task automatic clear_under_lock();
        while (busy !== 1'b0 || pending_rows.size() != 0)
            @(negedge clk);
        if (rdata === '0 || mask === '0)
            fail($sformatf("nothing to clear under lock: rdata %h, mask %h", rdata, mask));
        lock = 1'b1;
        repeat (4) begin
            @(negedge clk);
            if (rdata !== '0 || mask !== '0)
                fail($sformatf("rdata %h and mask %h under lock", rdata, mask));
        end
        lock = 1'b0;
        repeat (2) begin
            @(negedge clk);
            if (rdata !== '0 || mask !== '0)
                fail($sformatf("rdata %h and mask %h back after lock fell", rdata, mask));
        end
    endtask

    // Counted bit by bit because $isunknown in Icarus 13 flags some known concatenations
    function automatic int unknown_bits(logic [44:0] pins);
        int count = 0;
        for (int i = 0; i < 45; i++)
            if (pins[i] !== 1'b0 && pins[i] !== 1'b1)
                count++;
        return count;
    endfunction

    // Lock as the sequencer took it at the last rising edge
    logic lock_taken = 1'b0;

    always @(posedge clk)
        lock_taken <= lock;

    // Pins and read data, mid-cycle
    logic wlen_was, hdroff_was, rst_n_was;

    always @(negedge clk) begin
        int          row;
        logic [15:0] word;
        logic [15:0] expected_mask;
        bit          enrollment;
        logic [44:0] pins;

        if (rst_n && rst_n_was) begin
            pins = {a, wlen, hdroff, blgnd, pchb, wen, saen, d, busy, valid, enrolled, mask};
            if (unknown_bits(pins) != 0)
                fail($sformatf("sequencer output unknown: %b", pins));
            if (blgnd && !hdroff)
                fail("BLGND high with HDROFF low");
            if (wen && saen)
                fail("WEN and SAEN together");
            if (hdroff_was && !hdroff && (wlen || wlen_was))
                fail("header released within a cycle of the wordline");
            if (enrolled === 1'b1 && valid !== 1'b1)
                fail("enrolled without valid");
            if (busy === 1'b1)
                busy_cycles++;
            if (hdroff === 1'b1 && hdroff_was === 1'b0)
                regenerations++;
            if (lock_taken && (rdata !== '0 || mask !== '0))
                fail($sformatf("rdata %h and mask %h under lock", rdata, mask));
        end

        if (rst_n && valid === 1'b1) begin
            if (pending_rows.size() == 0)
                fail($sformatf("read data %h with no read outstanding", rdata));
            else begin
                row           = pending_rows.pop_front();
                word          = pending_words.pop_front();
                enrollment    = pending_enrollments.pop_front();
                expected_mask = pending_masks.pop_front();
                if (enrolled !== enrollment)
                    fail($sformatf("row %0d gave enrolled = %b, expected %b", row, enrolled, enrollment));
                if (pending_known.pop_front()) begin
                    reads_checked++;
                    row_checked[row] = 1'b1;
                    if (rdata !== word)
                        fail($sformatf("row %0d read %h, expected %h", row, rdata, word));
                    if (enrollment) begin
                        enrollments_checked++;
                        if (mask !== expected_mask)
                            fail($sformatf("row %0d enrolled with mask %h, expected %h", row, mask,
                                           expected_mask));
                    end
                end
            end
        end

        wlen_was   = wlen;
        hdroff_was = hdroff;
        rst_n_was  = rst_n;
    end

    // Every row regenerated, written and read twice, and some more, in a shuffled order
    logic [1:0] plan_kinds [$];
    logic [3:0] plan_rows [$];

    task automatic make_plan();
        for (int r = 0; r < 16; r++) begin
            plan_kinds.push_back(OP_REGENERATE);
            plan_kinds.push_back(OP_WRITE);
            plan_kinds.push_back(OP_READ);
            plan_kinds.push_back(OP_READ);
            repeat (4)
                plan_rows.push_back(4'(r));
        end
        repeat (EXTRA_OPERATIONS) begin
            plan_kinds.push_back(2'(random_below(3)));
            plan_rows.push_back(4'(random_below(16)));
        end
        for (int i = plan_kinds.size() - 1; i > 0; i--) begin
            int         j    = random_below(i + 1);
            logic [1:0] kind = plan_kinds[i];
            logic [3:0] row  = plan_rows[i];
            plan_kinds[i] = plan_kinds[j];
            plan_rows[i]  = plan_rows[j];
            plan_kinds[j] = kind;
            plan_rows[j]  = row;
        end
    endtask

    initial begin
        int         reset_at [2];
        int         reset_cycles [2];
        int         error_reads [3];
        int         column;
        logic [3:0] row;
        logic [15:0] columns;
        logic [ENROLL_COUNT:1] reads;

        read_fingerprint();
        make_plan();

        // A reset cuts the first regeneration past the middle of the plan in its discharge cycle,
        // and the first past three quarters at a random cycle.
        reset_at[0] = plan_kinds.size() / 2;
        reset_at[1] = plan_kinds.size() * 3 / 4;
        reset_cycles[0] = 4;
        reset_cycles[1] = 2 + random_below(11);
        for (int i = 0; i < 2; i++)
            while (plan_kinds[reset_at[i]] != OP_REGENERATE)
                reset_at[i] = (reset_at[i] + 1) % plan_kinds.size();

        repeat (3)
            @(negedge clk);
        #2 rst_n = 1'b1;
        @(negedge clk);

        foreach (plan_kinds[i])
            if (i == reset_at[0])
                reset_during(OP_REGENERATE, plan_rows[i], reset_cycles[0]);
            else if (i == reset_at[1])
                reset_during(OP_REGENERATE, plan_rows[i], reset_cycles[1]);
            else
                issue(plan_kinds[i], plan_rows[i], 16'(random_word()));

        // Enrollment alone, then written over and enrolled again back to back with another row
        row = 4'(random_below(16));
        enroll(row, '0, '0, 0);
        row = 4'(random_below(16));
        issue(OP_WRITE, row, ~fingerprint[row]);
        issue(OP_ENROLL, row, 16'h0000);
        issue(OP_ENROLL, row + 4'd1, 16'h0000);
        issue(OP_READ, row, 16'h0000);

        // Read errors on the first read, which starts the counts, on the last, which goes straight
        // to the outputs, and on one between
        error_reads[0] = 1;
        error_reads[1] = ENROLL_COUNT;
        error_reads[2] = 2 + random_below(ENROLL_COUNT - 2);
        foreach (error_reads[i]) begin
            row    = 4'(random_below(16));
            column = random_below(16);
            reads = '0;
            reads[error_reads[i]] = 1'b1;
            enroll(row, reads, 16'h0001 << column, 0);
        end

        // Resets in the discharge of the eighth regeneration and at a random cycle, with the mask
        // of the last read error still up, each followed by a new enrollment
        row = 4'(random_below(16));
        reset_during(OP_ENROLL, row, 7 * REGENERATION_CYCLES + 4);
        row = 4'(random_below(16));
        reset_during(OP_ENROLL, row, 2 + random_below(ENROLL_COUNT * REGENERATION_CYCLES - 4));

        // Vote threshold: 7 and then 8 of the reads in error on a column that holds a one and on one
        // that holds a zero. Both mask bits set, and both majorities hold with 7 and flip with 8.
        row = 4'(random_below(16));
        while (fingerprint[row] == 16'h0000 || fingerprint[row] == 16'hffff)
            row++;
        columns = '0;
        for (int value = 0; value < 2; value++) begin
            column = random_below(16);
            while (fingerprint[row][column] != value)
                column = (column + 1) % 16;
            columns[column] = 1'b1;
        end
        enroll(row, some_reads(ENROLL_COUNT / 2), columns, 0);
        enroll(row, some_reads(ENROLL_COUNT / 2 + 1), columns, 0);

        // Every operation started under lock, with lock up beforehand and rising with the start, on
        // a row that holds a written word while another row is on the address pins
        row = 4'(random_below(16));
        issue(OP_WRITE, row, 16'(random_word()));
        issue(OP_WRITE, row + 4'd1, 16'(random_word()));
        for (int kind = 0; kind < 4; kind++) begin
            refused(2'(kind), row, 1'b0);
            refused(2'(kind), row, 1'b1);
        end

        // Lock rising in the middle of an enrollment, and a read taken on the edge where it falls
        row = 4'(random_below(16));
        enroll(row, '0, '0, 2 + random_below(ENROLL_COUNT - 2));
        lock = 1'b0;
        launch(OP_READ, row, 16'h0000);

        // Reconstruction and write-back, with lock rising in the write's precharge and then in its
        // write cycle. The write must complete, and a read after lock falls gets the written word.
        for (int cycles = 0; cycles < 2; cycles++) begin
            launch(OP_REGENERATE, row, 16'h0000);
            launch(OP_WRITE, row, ~fingerprint[row]);
            repeat (cycles)
                @(negedge clk);
            $display("lock up in cycle %0d of the write-back of row %0d", cycles + 1, row);
            lock = 1'b1;
            repeat (3)
                @(negedge clk);
            if (macro.cells[row] !== ~fingerprint[row])
                fail($sformatf("row %0d holds %h after its write-back under lock, expected %h", row,
                               macro.cells[row], ~fingerprint[row]));
            lock = 1'b0;
            launch(OP_READ, row, 16'h0000);
        end

        // Results cleared by lock: after an enrollment with a masked column, and after a regeneration
        // and read of another row with the mask of a second such enrollment still up
        row = 4'(random_below(16));
        reads = '0;
        reads[1 + random_below(ENROLL_COUNT)] = 1'b1;
        enroll(row, reads, 16'h0001 << random_below(16), 0);
        clear_under_lock();
        enroll(row, reads, 16'h0001 << random_below(16), 0);
        launch(OP_REGENERATE, row + 4'd3, 16'h0000);
        launch(OP_READ, row + 4'd3, 16'h0000);
        clear_under_lock();
        launch(OP_REGENERATE, row, 16'h0000);

        for (int r = 0; r < 16; r++)
            issue(OP_READ, 4'(r), 16'h0000);

        repeat (6)
            @(negedge clk);
        if (pending_rows.size() != 0)
            fail($sformatf("%0d reads never came out", pending_rows.size()));
        for (int r = 0; r < 16; r++)
            if (!row_checked[r])
                fail($sformatf("row %0d never checked", r));
        if (macro.reports != reports_allowed)
            fail($sformatf("the model reported %0d misused rows outside the resets",
                           macro.reports - reports_allowed));

        $display("%0d operations, %0d reads checked, %0d enrollments checked, %0d starts while busy,",
                 operations, reads_checked, enrollments_checked, busy_starts,
                 " %0d starts under lock", locked_starts);
        $display("failures = %0d", failures);
        $finish(0);
    end

    initial begin
        repeat (CYCLE_LIMIT)
            @(posedge clk);
        fail($sformatf("not finished after %0d cycles", CYCLE_LIMIT));
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
