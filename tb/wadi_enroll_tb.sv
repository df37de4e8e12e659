// wadi_enroll_tb: enrollments through the sequencer with the model's cells flipping at their own chances

`timescale 1ns / 1ps

module wadi_enroll_tb;

    localparam real PERIOD_NS = 10.0;
    localparam int  ENROLL_COUNT = 15;
    localparam int  ROUNDS = 2;
    localparam int  CYCLE_LIMIT = 8000;

    // A row's drawn flips may stray this many standard deviations, plus a few counts for rows whose
    // chances are all small, from what its chances predict
    localparam real SPREAD_SIGMAS = 5.0;
    localparam real SPREAD_COUNTS = 3.0;

    localparam logic [1:0] OP_ENROLL = 2'd3;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [3:0]  addr  = '0;
    logic        busy, valid, enrolled;
    logic [15:0] rdata, mask;

    logic [3:0]  a;
    logic        wlen, hdroff, blgnd, pchb, wen, saen;
    logic [15:0] d, q;

    wadi_seq #(.ENROLL_COUNT(ENROLL_COUNT)) sequencer (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (start),
        .lock     (1'b0),
        .op       (OP_ENROLL),
        .addr     (addr),
        .wdata    (16'h0000),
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
        .Q      (q)
    );

    always #(PERIOD_NS / 2) clk = !clk;

    int failures = 0;

    function automatic void fail(string what);
        failures++;
        $display("FAIL %.1f ns: %s", $realtime, what);
    endfunction

    // Both files are read here as well, so the checks do not lean on the model
    logic [15:0] fingerprint [16];
    int          chance_ppm [16][16];

    function automatic string file_plusarg(string name);
        string path;
        if (!$value$plusargs({name, "=%s"}, path))
            $fatal(1, "wadi_enroll_tb: no +%s=FILE", name);
        return path;
    endfunction

    task automatic read_fingerprint();
        string path = file_plusarg("wadi_bits");
        string line;
        int    file, rows;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "wadi_enroll_tb: cannot open %s", path);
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
            $fatal(1, "wadi_enroll_tb: %s has %0d rows", path, rows);
    endtask

    task automatic read_flips();
        string path = file_plusarg("wadi_flips");
        string line;
        int    file, rows;
        int    p [16];
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "wadi_enroll_tb: cannot open %s", path);
        rows = 0;
        while (rows < 16 && $fgets(line, file)) begin
            if (line[0] == "#")
                continue;
            if ($sscanf(line, "%d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d", p[0], p[1], p[2], p[3],
                        p[4], p[5], p[6], p[7], p[8], p[9], p[10], p[11], p[12], p[13], p[14],
                        p[15]) != 16)
                continue;
            for (int c = 0; c < 16; c++)
                chance_ppm[rows][c] = p[c];
            rows++;
        end
        $fclose(file);
        if (rows != 16)
            $fatal(1, "wadi_enroll_tb: %s has %0d rows", path, rows);
    endtask

    // Bits of each regeneration of the row being enrolled, as the model drew them
    logic [15:0] drawn [$];
    int          enrolling = -1;

    always @(macro.generated)
        if (enrolling >= 0)
            drawn.push_back(macro.cells[enrolling]);

    // Figures over every enrollment
    int  row_flips [16];
    int  masked_first_round = 0;
    int  masked_all = 0;

    // One enrollment from idle, its result checked against the drawn bits and the chances
    task automatic enroll(int row, int round);
        int          counted [16];
        int          ones, flipped;
        logic [15:0] word;

        while (busy !== 1'b0)
            @(negedge clk);
        for (int c = 0; c < 16; c++)
            counted[c] = macro.flips_drawn[row][c];
        drawn.delete();
        enrolling = row;
        start = 1'b1;
        addr  = 4'(row);
        @(negedge clk);
        start = 1'b0;
        if (busy !== 1'b1)
            fail($sformatf("enrollment of row %0d not taken", row));
        while (valid !== 1'b1)
            @(negedge clk);
        enrolling = -1;

        $display("row %0d round %0d: rdata %h mask %h", row, round, rdata, mask);
        if (enrolled !== 1'b1)
            fail($sformatf("row %0d gave valid without enrolled", row));
        if (drawn.size() != ENROLL_COUNT)
            fail($sformatf("row %0d regenerated %0d times, expected %0d", row, drawn.size(),
                           ENROLL_COUNT));

        for (int c = 0; c < 16; c++) begin
            ones = 0;
            flipped = 0;
            foreach (drawn[i]) begin
                word = drawn[i];
                ones += int'(word[c] === 1'b1);
                flipped += int'(word[c] !== fingerprint[row][c]);
            end
            row_flips[row] += flipped;

            // Mask and majority against the drawn bits
            if (mask[c] !== (ones != 0 && ones != drawn.size()))
                fail($sformatf("row %0d column %0d: mask %b with %0d ones of %0d", row, c, mask[c], ones,
                               drawn.size()));
            if (rdata[c] !== (2 * ones > drawn.size()))
                fail($sformatf("row %0d column %0d: rdata %b with %0d ones of %0d", row, c, rdata[c], ones,
                               drawn.size()));
            if (macro.flips_drawn[row][c] - counted[c] != flipped)
                fail($sformatf("row %0d column %0d: the model counted %0d flips, its bits show %0d", row,
                               c, macro.flips_drawn[row][c] - counted[c], flipped));

            // Known answers: never, always, and even chances
            if (chance_ppm[row][c] == 0 && (mask[c] !== 1'b0 || rdata[c] !== fingerprint[row][c]))
                fail($sformatf("row %0d column %0d never flips but enrolled %b, mask %b", row, c, rdata[c],
                               mask[c]));
            if (chance_ppm[row][c] == 1000000 && (mask[c] !== 1'b0 || rdata[c] !== !fingerprint[row][c]))
                fail($sformatf("row %0d column %0d always flips but enrolled %b, mask %b", row, c,
                               rdata[c], mask[c]));
            if (chance_ppm[row][c] == 500000 && mask[c] !== 1'b1)
                fail($sformatf("row %0d column %0d flips half the time but is not masked", row, c));
        end

        for (int c = 0; c < 16; c++)
            if (mask[c] === 1'b1) begin
                masked_all++;
                if (round == 0)
                    masked_first_round++;
            end
    endtask

    // Each row's drawn flips against the count that its chances predict
    task automatic check_rates();
        real chance, expected, variance, band;
        for (int r = 0; r < 16; r++) begin
            expected = 0.0;
            variance = 0.0;
            for (int c = 0; c < 16; c++) begin
                chance = chance_ppm[r][c] / 1.0e6;
                expected += ROUNDS * ENROLL_COUNT * chance;
                variance += ROUNDS * ENROLL_COUNT * chance * (1.0 - chance);
            end
            band = SPREAD_SIGMAS * $sqrt(variance) + SPREAD_COUNTS;
            if (row_flips[r] < expected - band || row_flips[r] > expected + band)
                fail($sformatf("row %0d drew %0d flips, expected %.1f within %.1f", r, row_flips[r],
                               expected, band));
        end
    endtask

    initial begin
        int total;

        read_fingerprint();
        read_flips();

        repeat (3)
            @(negedge clk);
        #2 rst_n = 1'b1;
        @(negedge clk);

        for (int round = 0; round < ROUNDS; round++)
            for (int r = 0; r < 16; r++)
                enroll(r, round);
        check_rates();
        if (macro.reports != 0)
            fail($sformatf("the model reported %0d misused rows", macro.reports));

        total = 0;
        foreach (row_flips[r])
            total += row_flips[r];
        $display("%0d flips drawn, %0d columns masked in %0d enrollments", total, masked_all, ROUNDS * 16);
        $display("masked = %0d", masked_first_round);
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
