// wadi_macro: timed model of the wadi-print macro
//
// The decoder brings WLEN and HDROFF to the selected row's wordline and header t_decoder_ns after
// the pins. A row takes D t_write_ns after its wordline opens with WEN, is read through precharged
// bitlines with Q valid t_sense_ns after SAEN, and after a full discharge from a floated supply it
// takes its bits from the fingerprint file generation_ns(r) after the header's release. With a flip
// file, each cell of a regenerated row takes the other bit with its own chance. Any use that would
// upset the transistors leaves the cells concerned X, and a read of X cells gives X.

`timescale 1ns / 1ps

module wadi_macro (
    input  logic [3:0]  A,
    input  logic        WLEN,
    input  logic        HDROFF,
    input  logic        BLGND,
    input  logic        PCHB,
    input  logic        WEN,
    input  logic        SAEN,
    input  logic [15:0] D,
    output logic [15:0] Q
);

    localparam int ROWS = 16;

    // Figures from +wadi_params
    real t_decoder_ns;
    real t_sense_ns;
    real t_write_ns;
    real t_discharge_ns;
    real t_settle_ns;
    real t_finish_ns;
    real t_recover_ns;
    real decision_1na_ns;
    real decision_tau_ns;
    real imbalance_na [ROWS];

    logic [15:0] fingerprint [ROWS];
    bit          loaded;

    // Flip chances from +wadi_flips, in parts per million
    bit          flipping = 1'b0;
    int          flip_ppm [ROWS][16];
    integer      flip_seed = 1;

    // Read by benches
    real  last_generation_ns;
    event generated;
    int   reports = 0;
    int   flips_drawn [ROWS][16];

    // Generation time of row r from the header's release
    function automatic real generation_ns(int r);
        real t_decision_ns, t_cell_ns, later_ns, gap_ns;

        // the row's most balanced cell decides last, at t1 + tau ln(1 nA / I)
        t_decision_ns = decision_1na_ns + decision_tau_ns * $ln(1.0 / imbalance_na[r]);

        // Its high node reaches the band t_finish_ns after that, and every other node once VBC has
        // recovered, t_settle_ns after the release. Both shortfalls decay over t_recover_ns, so the
        // later of the two gains t_recover_ns ln(1 + exp(-gap / t_recover_ns)).
        t_cell_ns = t_decision_ns + t_finish_ns;
        later_ns = (t_cell_ns > t_settle_ns) ? t_cell_ns : t_settle_ns;
        gap_ns = (t_cell_ns > t_settle_ns) ? t_cell_ns - t_settle_ns : t_settle_ns - t_cell_ns;
        if (t_recover_ns == 0.0)
            return later_ns;
        return later_ns + t_recover_ns * $ln(1.0 + $exp(-gap_ns / t_recover_ns));
    endfunction

    // ---- Parameter, fingerprint and flip files ----

    function automatic string without_newline(string line);
        int length = line.len();
        while (length > 0 && (line[length-1] == "\n" || line[length-1] == "\r"))
            length--;
        if (length == 0)
            return "";
        return line.substr(0, length - 1);
    endfunction

    function automatic string without_comment(string line);
        for (int i = 0; i < line.len(); i++)
            if (line[i] == "#") begin
                if (i == 0)
                    return "";
                return line.substr(0, i - 1);
            end
        return line;
    endfunction

    function automatic bit is_digit(byte character);
        return character >= "0" && character <= "9";
    endfunction

    // A decimal number with an optional sign and exponent. $sscanf alone takes "." for 0.
    function automatic bit is_number(string word);
        int  i = 0;
        bit  digits = 0;
        if (i < word.len() && (word[i] == "+" || word[i] == "-"))
            i++;
        while (i < word.len() && is_digit(word[i])) begin
            i++;
            digits = 1;
        end
        if (i < word.len() && word[i] == ".") begin
            i++;
            while (i < word.len() && is_digit(word[i])) begin
                i++;
                digits = 1;
            end
        end
        if (!digits)
            return 0;
        if (i < word.len() && (word[i] == "e" || word[i] == "E")) begin
            i++;
            if (i < word.len() && (word[i] == "+" || word[i] == "-"))
                i++;
            if (!(i < word.len() && is_digit(word[i])))
                return 0;
            while (i < word.len() && is_digit(word[i]))
                i++;
        end
        return i == word.len();
    endfunction

    // Parameter file as read
    string given_names [$];
    real   given_values [$];
    bit    given_taken [$];
    string params_path;

    task automatic read_params();
        string line, name, word, extra;
        int    file, number, count;
        real   value;

        if (!$value$plusargs("wadi_params=%s", params_path))
            $fatal(1, "wadi_macro: no +wadi_params=FILE");
        file = $fopen(params_path, "r");
        if (file == 0)
            $fatal(1, "wadi_macro: cannot open %s", params_path);

        number = 0;
        while ($fgets(line, file)) begin
            number++;
            count = $sscanf(without_comment(without_newline(line)), "%s %s %s", name, word, extra);
            if (count <= 0)
                continue;
            if (count != 2 || !is_number(word))
                $fatal(1, "wadi_macro: %s line %0d is not 'name value': %s", params_path, number,
                       without_newline(line));
            foreach (given_names[i])
                if (given_names[i] == name)
                    $fatal(1, "wadi_macro: %s line %0d gives %s again", params_path, number, name);
            void'($sscanf(word, "%f", value));
            given_names.push_back(name);
            given_values.push_back(value);
            given_taken.push_back(1'b0);
        end
        $fclose(file);
    endtask

    // One figure of the parameter file that may take either sign
    function automatic real signed_figure(string name);
        foreach (given_names[i])
            if (given_names[i] == name) begin
                given_taken[i] = 1'b1;
                return given_values[i];
            end
        $fatal(1, "wadi_macro: %s does not give %s", params_path, name);
        return 0.0;
    endfunction

    // One figure of the parameter file, which must be given and positive
    function automatic real figure(string name);
        real value = signed_figure(name);
        if (!(value > 0.0))
            $fatal(1, "wadi_macro: %s gives %s = %g, which must be positive", params_path, name, value);
        return value;
    endfunction

    task automatic take_figures();
        t_decoder_ns    = figure("t_decoder_ns");
        t_sense_ns      = figure("t_sense_ns");
        t_write_ns      = figure("t_write_ns");
        t_discharge_ns  = figure("t_discharge_ns");
        t_settle_ns     = figure("t_settle_ns");
        t_finish_ns     = signed_figure("t_finish_ns");
        t_recover_ns    = signed_figure("t_recover_ns");
        decision_1na_ns = signed_figure("decision_1na_ns");
        decision_tau_ns = signed_figure("decision_tau_ns");
        for (int r = 0; r < ROWS; r++)
            imbalance_na[r] = figure($sformatf("imbalance_row%0d_na", r));

        foreach (given_names[i])
            if (!given_taken[i])
                $fatal(1, "wadi_macro: %s gives an unknown key %s", params_path, given_names[i]);
        // cells without mismatch decide all at once
        if (!(decision_tau_ns >= 0.0))
            $fatal(1, "wadi_macro: %s gives decision_tau_ns = %g, which must not be negative", params_path,
                   decision_tau_ns);
        // cells without mismatch all settle at once
        if (!(t_recover_ns >= 0.0))
            $fatal(1, "wadi_macro: %s gives t_recover_ns = %g, which must not be negative", params_path,
                   t_recover_ns);
    endtask

    // Line r is row r, character c is column c
    task automatic read_fingerprint();
        string path, line;
        int    file, number, rows;

        if (!$value$plusargs("wadi_bits=%s", path))
            $fatal(1, "wadi_macro: no +wadi_bits=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "wadi_macro: cannot open %s", path);

        number = 0;
        rows = 0;
        while ($fgets(line, file)) begin
            number++;
            line = without_newline(line);
            if (line.len() > 0 && line[0] == "#")
                continue;
            if (rows == ROWS)
                $fatal(1, "wadi_macro: %s has more than %0d rows (line %0d)", path, ROWS, number);
            if (line.len() != 16)
                $fatal(1, "wadi_macro: %s line %0d has %0d characters, not 16", path, number,
                       line.len());
            for (int c = 0; c < 16; c++) begin
                if (line[c] == "0")
                    fingerprint[rows][c] = 1'b0;
                else if (line[c] == "1")
                    fingerprint[rows][c] = 1'b1;
                else
                    $fatal(1, "wadi_macro: %s line %0d has '%s', not 0 or 1", path, number,
                           line.substr(c, c));
            end
            rows++;
        end
        $fclose(file);
        if (rows != ROWS)
            $fatal(1, "wadi_macro: %s has %0d rows, not %0d", path, rows, ROWS);
    endtask

    // A whole number of parts per million, from 0 to 1000000
    function automatic int parts_per_million(string word, string path, int number);
        int value;
        if (word.len() > 7)
            $fatal(1, "wadi_macro: %s line %0d gives %s, more than 1000000 ppm", path, number, word);
        for (int i = 0; i < word.len(); i++)
            if (!is_digit(word[i]))
                $fatal(1, "wadi_macro: %s line %0d gives '%s', not a whole number of ppm", path, number,
                       word);
        void'($sscanf(word, "%d", value));
        if (value > 1000000)
            $fatal(1, "wadi_macro: %s line %0d gives %0d, more than 1000000 ppm", path, number, value);
        return value;
    endfunction

    // Line r is row r, entry c is column c. With no file every regeneration is noiseless.
    task automatic read_flips();
        string path, line, seed;
        int    file, number, rows, entries, start;

        if (!$value$plusargs("wadi_flips=%s", path)) begin
            if ($test$plusargs("wadi_flip_seed="))
                $fatal(1, "wadi_macro: +wadi_flip_seed without +wadi_flips=FILE");
            return;
        end
        if ($value$plusargs("wadi_flip_seed=%s", seed)) begin
            if (seed.len() == 0 || seed.len() > 9)
                $fatal(1, "wadi_macro: +wadi_flip_seed=%s is not a whole number below 1e9", seed);
            for (int i = 0; i < seed.len(); i++)
                if (!is_digit(seed[i]))
                    $fatal(1, "wadi_macro: +wadi_flip_seed=%s is not a whole number below 1e9", seed);
            void'($sscanf(seed, "%d", flip_seed));
        end
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "wadi_macro: cannot open %s", path);

        number = 0;
        rows = 0;
        while ($fgets(line, file)) begin
            number++;
            line = without_comment(without_newline(line));
            entries = 0;
            start = -1;
            for (int i = 0; i <= line.len(); i++)
                if (i == line.len() || line[i] == " " || line[i] == "\t") begin
                    if (start >= 0) begin
                        if (rows == ROWS)
                            $fatal(1, "wadi_macro: %s has more than %0d rows (line %0d)", path, ROWS,
                                   number);
                        if (entries < 16)
                            flip_ppm[rows][entries] = parts_per_million(line.substr(start, i - 1), path,
                                                                        number);
                        entries++;
                        start = -1;
                    end
                end else if (start < 0)
                    start = i;
            if (entries == 0)
                continue;
            if (entries != 16)
                $fatal(1, "wadi_macro: %s line %0d has %0d entries, not 16", path, number, entries);
            rows++;
        end
        $fclose(file);
        if (rows != ROWS)
            $fatal(1, "wadi_macro: %s has %0d rows, not %0d", path, rows, ROWS);
        flipping = 1'b1;
        $display("wadi_macro: flip chances from %s, seed %0d", path, flip_seed);
    endtask

    // ---- Array ----

    typedef enum logic [2:0] {
        HELD,         // header on, cells keep their data
        FLOATED,      // header off, VBC floating
        DISCHARGING,  // floated, wordline up, bitlines grounded
        DISCHARGED,   // both nodes of every cell at 0
        GENERATING    // header back on after a discharge, cells racing
    } row_state_t;

    typedef enum logic [1:0] {
        PRECHARGED,   // both lines at VDD, no row on them yet
        DEVELOPED,    // split by the row in bitline_row
        SPENT,        // sensed already, or shared by two rows
        DRIVEN        // at the rails, to bitline_word or both grounded
    } bitline_state_t;

    logic [15:0]    cells [ROWS];
    row_state_t     state [ROWS];
    bit             writing [ROWS];
    real            released_at [ROWS];

    // A row's pending write, discharge or generation completes when due[r] reaches ticket[r].
    // Raising the ticket cancels it.
    int unsigned    ticket [ROWS];
    int unsigned    due [ROWS];

    logic [ROWS-1:0] wl   = '0;
    logic [ROWS-1:0] bcsw = '0;
    logic           wl_was [ROWS];
    logic           bcsw_was [ROWS];
    logic [3:0]     a_was;
    logic           hdroff_was;

    bitline_state_t bitlines;
    int             bitline_row;
    logic [15:0]    bitline_word;

    logic [15:0]    sensed;
    int unsigned    sense_ticket, sense_due;

    initial begin
        read_params();
        take_figures();
        read_fingerprint();
        read_flips();
        for (int r = 0; r < ROWS; r++) begin
            state[r]    = HELD;
            writing[r]  = 1'b0;
            ticket[r]   = 0;
            wl_was[r]   = 1'b0;
            bcsw_was[r] = 1'b0;
        end
        bitlines = SPENT;
        Q = 'x;
        loaded = 1'b1;
    end

    function automatic bit is_known(logic level);
        return level === 1'b0 || level === 1'b1;
    endfunction

    // Leave row r unknown and stop whatever it was doing. Only a row that held data or was busy
    // is reported.
    function automatic void spoil(int r, string why);
        if (cells[r] !== 'x || writing[r] || state[r] == DISCHARGING || state[r] == DISCHARGED
            || state[r] == GENERATING) begin
            $display("wadi_macro: %.3f ns: row %0d unknown, %s", $realtime, r, why);
            reports++;
        end
        cells[r]   = 'x;
        writing[r] = 1'b0;
        ticket[r]++;
        if (state[r] != HELD)
            state[r] = (bcsw[r] === 1'b0) ? HELD : FLOATED;
    endfunction

    // Every row that the address may select
    function automatic void spoil_address(logic [3:0] address, string why);
        for (int r = 0; r < ROWS; r++)
            if ((address == r) !== 1'b0)
                spoil(r, why);
    endfunction

    task automatic schedule(int r, real delay_ns);
        ticket[r]++;
        due[r] <= #(delay_ns) ticket[r];
    endtask

    // ---- Write ----

    task automatic open_write(int r);
        if (BLGND !== 1'b0) begin
            spoil(r, "write with the bitlines grounded");
            return;
        end
        writing[r] = 1'b1;
        schedule(r, t_write_ns);
    endtask

    // Cells pushed towards word but perhaps not flipped
    function automatic void upset(int r, logic [15:0] word, string why);
        logic [15:0] previous = cells[r];
        for (int c = 0; c < 16; c++)
            if (cells[r][c] !== word[c])
                cells[r][c] = 1'bx;
        if (cells[r] !== previous) begin
            $display("wadi_macro: %.3f ns: row %0d partly unknown, %s", $realtime, r, why);
            reports++;
        end
    endfunction

    function automatic void cut_write(int r);
        upset(r, D, "write cut short");
        writing[r] = 1'b0;
        ticket[r]++;
    endfunction

    // ---- Read ----

    function automatic void open_bitlines(int r);
        case (bitlines)
            PRECHARGED: begin
                bitlines    = DEVELOPED;
                bitline_row = r;
            end
            DEVELOPED:  bitlines = SPENT;
            DRIVEN:     upset(r, bitline_word, "row opened onto bitlines at the rails");
            default:    ;
        endcase
    endfunction

    function automatic void read_access(int r);
        if (BLGND !== 1'b0)
            spoil(r, "row opened onto grounded bitlines");
        else if (PCHB === 1'b1)
            open_bitlines(r);
    endfunction

    // ---- Regeneration ----

    // Each cell leaves its fingerprint bit with its own chance. The standard gives $dist_uniform's
    // algorithm, so one seed draws the same bits in the same order on any simulator.
    function automatic logic [15:0] regenerated(int r);
        logic [15:0] bits = fingerprint[r];
        if (!flipping)
            return bits;
        for (int c = 0; c < 16; c++)
            if ($dist_uniform(flip_seed, 0, 999999) < flip_ppm[r][c]) begin
                bits[c] = !bits[c];
                flips_drawn[r][c]++;
            end
        return bits;
    endfunction

    task automatic start_discharge(int r);
        cells[r]   = 'x;
        writing[r] = 1'b0;
        state[r]   = DISCHARGING;
        schedule(r, t_discharge_ns);
    endtask

    // Grounded bitlines under the wordline of a row whose header is on pull its high nodes down
    function automatic void grounded_under_wordline(int r);
        if (BLGND !== 1'b0 && wl[r] !== 1'b0 && bcsw[r] !== 1'b1)
            spoil(r, "bitlines grounded under the wordline of a row that is not floated");
    endfunction

    task automatic wordline_on_floated(int r);
        if (BLGND !== 1'b1)
            spoil(r, "wordline up on a floated row with the bitlines not grounded");
        else if (state[r] == FLOATED)
            start_discharge(r);
    endtask

    // ---- Row events ----

    task automatic wordline_up(int r);
        case (state[r])
            HELD:       if (WEN === 1'b1) open_write(r); else read_access(r);
            GENERATING: spoil(r, "row opened while generating");
            default:    wordline_on_floated(r);
        endcase
    endtask

    function automatic void wordline_down(int r);
        if (state[r] == DISCHARGING)
            spoil(r, "wordline dropped before the row had discharged");
        else if (writing[r])
            cut_write(r);
    endfunction

    task automatic header_off(int r);
        if (state[r] == GENERATING)
            spoil(r, "header turned off while generating");
        else if (state[r] == HELD)
            state[r] = FLOATED;
        if (wl[r] === 1'b1)
            wordline_on_floated(r);
    endtask

    task automatic header_on(int r, bit wordline_up);
        if (wordline_up)
            spoil(r, "header released with the wordline up");
        else if (state[r] == FLOATED)
            state[r] = HELD;
        else if (state[r] == DISCHARGED) begin
            state[r] = GENERATING;
            released_at[r] = $realtime;
            schedule(r, generation_ns(r));
        end
    endtask

    function automatic void row_due(int r);
        case (state[r])
            HELD:
                if (writing[r]) begin
                    cells[r]   = D;
                    writing[r] = 1'b0;
                end
            DISCHARGING:
                state[r] = DISCHARGED;
            GENERATING: begin
                cells[r] = regenerated(r);
                state[r] = HELD;
                last_generation_ns = $realtime - released_at[r];
                -> generated;
            end
            default: ;
        endcase
    endfunction

    // ---- Decoder ----

    always @(A, WLEN, HDROFF, loaded)
        if (loaded)
            for (int r = 0; r < ROWS; r++) begin
                wl[r]   <= #(t_decoder_ns) WLEN & (A == r);
                bcsw[r] <= #(t_decoder_ns) HDROFF & (A == r);
            end

    // Each row sees its wordline and header together, so a wordline that falls as the header
    // comes back on counts as still up.
    for (genvar r = 0; r < ROWS; r++) begin : g_row
        always @(wl[r], bcsw[r]) begin
            if (wl_was[r] === 1'b1 && wl[r] !== 1'b1)
                wordline_down(r);
            if (bcsw_was[r] !== 1'b1 && bcsw[r] === 1'b1)
                header_off(r);
            if (bcsw_was[r] === 1'b1 && bcsw[r] !== 1'b1)
                header_on(r, wl_was[r] !== 1'b0 || wl[r] !== 1'b0);
            if (wl_was[r] !== 1'b1 && wl[r] === 1'b1)
                wordline_up(r);
            if (!is_known(wl[r]) || !is_known(bcsw[r]))
                spoil(r, "decoder output unknown");
            grounded_under_wordline(r);
            wl_was[r]   = wl[r];
            bcsw_was[r] = bcsw[r];
        end

        always @(due[r])
            if (due[r] == ticket[r])
                row_due(r);
    end

    // ---- Pins ----

    // Write drivers against the grounding pairs
    always @(BLGND, WLEN, WEN)
        if (loaded && BLGND !== 1'b0 && WLEN !== 1'b0 && WEN !== 1'b0)
            spoil_address(A, "write with the bitlines grounded");

    always @(A, HDROFF)
        if (loaded) begin
            if (A !== a_was && HDROFF !== 1'b0 && hdroff_was !== 1'b0) begin
                spoil_address(a_was, "address changed under a floated row");
                spoil_address(A, "address changed under a floated row");
            end
            a_was      = A;
            hdroff_was = HDROFF;
        end

    // Grounding pairs on a row with its wordline up
    always @(BLGND)
        if (loaded)
            for (int r = 0; r < ROWS; r++) begin
                if (wl[r] === 1'b1 && state[r] != HELD && state[r] != GENERATING)
                    wordline_on_floated(r);
                grounded_under_wordline(r);
            end

    // Write drivers
    always @(WEN)
        if (loaded)
            for (int r = 0; r < ROWS; r++)
                if (WEN === 1'b1 && wl[r] === 1'b1 && state[r] == HELD)
                    open_write(r);
                else if (WEN !== 1'b1 && writing[r])
                    cut_write(r);

    // Data changed with the write open writes again
    always @(D)
        if (loaded && WEN === 1'b1)
            for (int r = 0; r < ROWS; r++)
                if (wl[r] === 1'b1 && state[r] == HELD)
                    open_write(r);

    // Bitlines
    always @(PCHB, BLGND, WEN, D)
        if (loaded) begin
            if (BLGND !== 1'b0 || WEN !== 1'b0) begin
                bitlines     = DRIVEN;
                bitline_word = (BLGND === 1'b0 && WEN === 1'b1) ? D : 'x;
            end else if (PCHB === 1'b0)
                bitlines = PRECHARGED;
            else if (PCHB !== 1'b1)
                bitlines = SPENT;
        end

    // A row opened during the precharge reaches the bitlines as it ends
    always @(posedge PCHB)
        if (loaded && PCHB === 1'b1 && bitlines == PRECHARGED)
            for (int r = 0; r < ROWS; r++)
                if (wl[r] === 1'b1 && state[r] == HELD)
                    open_bitlines(r);

    // Sense amplifiers
    always @(posedge SAEN)
        if (loaded) begin
            sensed = 'x;
            if (SAEN === 1'b1 && WEN === 1'b0 && bitlines == DEVELOPED
                && state[bitline_row] == HELD)
                sensed = cells[bitline_row];
            for (int r = 0; r < ROWS; r++)
                if ((A == r) !== 1'b0 && state[r] != HELD) begin
                    spoil(r, "sensed while floated, discharged or generating");
                    sensed = 'x;
                end
            if (bitlines == DEVELOPED)
                bitlines = SPENT;
            sense_ticket++;
            sense_due <= #(t_sense_ns) sense_ticket;
        end

    // Q holds until the next sense, and a sense cut short leaves it unknown
    always @(sense_due)
        if (sense_due == sense_ticket)
            Q = (SAEN === 1'b1) ? sensed : 'x;

endmodule
