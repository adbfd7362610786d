// ============================================================================
// control_bench.sv    self-checking testbench of bucvtc_control
// ============================================================================
`timescale 1ns/1ps

module control_bench;
    parameter logic [5:0] TRIM_RESET = 6'd48;
    parameter int         CAL_WAIT   = 5;

    // The logic skips at least one conversion after a change of CAL, since
    // TRIM changes on the same edge.
    localparam int SETTLE = CAL_WAIT > 1 ? CAL_WAIT : 1;
    localparam int REPORT = 2 * SETTLE + 11;       // edges from CAL rise to CAL_DONE
    localparam int LIMIT  = REPORT + 40;           // edges before a search counts as hung
    localparam int SHOWN  = 20;                    // failures printed in full

    // ---- stimulus and outputs ----------------------------------------------
    logic        clock   = 1'b0;
    logic        reset_n = 1'b1;
    logic        start   = 1'b0;
    logic [32:1] taps    = '0;

    logic [4:0]  code,  model_code;
    logic        over,  model_over;
    logic [5:0]  trim,  model_trim;
    logic        cal,   model_cal;
    logic        done,  model_done;

    int          checks   = 0;
    int          failures = 0;
    int          edges    = 0;

    bucvtc_control #(.TRIM_RESET(TRIM_RESET), .CAL_WAIT(CAL_WAIT)) dut (
        .CLK(clock), .RST_N(reset_n), .CAL_START(start), .T(taps),
        .CODE(code), .OVER(over), .TRIM(trim), .CAL(cal), .CAL_DONE(done)
    );

    control_model #(.TRIM_RESET(TRIM_RESET), .CAL_WAIT(CAL_WAIT)) model (
        .CLK(clock), .RST_N(reset_n), .CAL_START(start), .T(taps),
        .CODE(model_code), .OVER(model_over), .TRIM(model_trim), .CAL(model_cal),
        .CAL_DONE(model_done)
    );

    always #5 clock = ~clock;

    always @(posedge clock)
        edges++;

    // ---- checking -----------------------------------------------------------
    task automatic check(bit passed, string what);
        checks++;
        if (!passed) begin
            failures++;
            if (failures <= SHOWN)
                $display("failure at edge %0d: %s", edges, what);
        end
    endtask

    function automatic string outputs();
        return $sformatf("CODE %0d OVER %b TRIM %0d CAL %b CAL_DONE %b", code, over, trim, cal, done);
    endfunction

    // Once a cycle, after T has moved for the conversion in flight
    always @(posedge clock) begin
        #4;
        check({code, over, trim, cal, done} === {model_code, model_over, model_trim, model_cal, model_done},
              $sformatf("%s, model CODE %0d OVER %b TRIM %0d CAL %b CAL_DONE %b", outputs(),
                        model_code, model_over, model_trim, model_cal, model_done));
    end

    task automatic check_reset_values(string when);
        check({code, over, trim, cal, done} === {5'd0, 1'b0, TRIM_RESET, 1'b0, 1'b0},
              $sformatf("%s: %s, not the reset values", when, outputs()));
    endtask

    // ---- converter ----------------------------------------------------------
    // A trial word above the target puts the line edge past tap 16. The
    // conversion uses the TRIM present at the edge that starts it, and reads
    // inverted taps for CAL_WAIT conversions after a change of CAL.
    logic [5:0]  target     = '0;
    logic [32:1] rail       = '0;
    logic [5:0]  word_at_edge;
    logic        cal_before = 1'b0;
    int          settled    = 1000;

    function automatic logic [32:1] line(int position);
        logic [32:1] word = '0;
        for (int k = 1; k <= 32; k++)
            word[k] = k <= position;
        return word;
    endfunction

    always @(posedge clock) begin
        word_at_edge = trim;
        #3;
        settled    = cal === cal_before ? settled + 1 : 0;
        cal_before = cal;
        taps       = cal ? line(15 + int'(word_at_edge) - int'(target)) : rail;
        if (settled < CAL_WAIT)
            taps = ~taps;
    end

    // ---- sequences ----------------------------------------------------------
    task automatic cycles(int count);
        repeat (count) @(negedge clock);
    endtask

    task automatic apply_reset(string when);
        reset_n = 1'b0;
        #1 check_reset_values(when);
        @(negedge clock);
        check_reset_values({when, ", one edge later"});
        reset_n = 1'b1;
    endtask

    // One search to `goal`, started from the next edge. CAL_START is raised
    // again for `length` cycles from `pulse_at` edges after the start, and
    // reset is asserted `reset_at` edges after it; -1 leaves either out.
    task automatic search(logic [5:0] goal, int pulse_at, int length, int reset_at);
        int         rise, first_trial, fall, finish, offset;
        logic [5:0] trim_before, ended;
        logic       cal_last;
        string      name;

        name   = $sformatf("search to %0d from %0d", goal, trim);
        target = goal;
        start  = 1'b1;
        @(negedge clock);
        start  = 1'b0;
        check(cal === 1'b1 && done === 1'b0, {name, ": CAL_START did not start it, ", outputs()});
        if (cal !== 1'b1)
            return;

        rise        = edges;
        first_trial = -1;
        fall        = -1;
        finish      = -1;
        trim_before = trim;
        cal_last    = cal;
        while (finish < 0 && edges - rise <= LIMIT) begin
            offset = edges - rise;
            if (offset == reset_at) begin
                apply_reset({name, ", reset during it"});
                return;
            end
            if (pulse_at >= 0)
                start = offset >= pulse_at && offset < pulse_at + length;

            @(negedge clock);
            if (trim !== trim_before && first_trial < 0)
                first_trial = edges;
            if (cal_last === 1'b1 && cal === 1'b0)
                fall = edges;
            if (done === 1'b1)
                finish = edges;
            trim_before = trim;
            cal_last    = cal;
        end

        check(finish >= 0, {name, ": CAL_DONE never rose"});
        if (finish < 0) begin
            start = 1'b0;
            apply_reset({name, ", hung"});
            return;
        end
        ended = trim;
        check(ended === goal, $sformatf("%s: ended on %0d", name, ended));
        check(first_trial - rise - 1 == SETTLE,
              $sformatf("%s: %0d conversions waited after CAL rose", name, first_trial - rise - 1));
        check(fall - first_trial == 10,
              $sformatf("%s: %0d edges from the first trial to the fall of CAL", name, fall - first_trial));
        check(finish - fall == SETTLE,
              $sformatf("%s: %0d conversions waited after CAL fell", name, finish - fall));

        // CAL_START still high, or raised during the search, starts nothing
        cycles(3);
        check(cal === 1'b0 && done === 1'b1 && trim === ended, {name, ": restarted, ", outputs()});
        start = 1'b0;
        cycles(1);
        check(cal === 1'b0 && done === 1'b1 && trim === ended, {name, ": not held, ", outputs()});
    endtask

    task automatic plain_search(logic [5:0] goal);
        search(goal, -1, 0, -1);
    endtask

    // ---- thermometer decode -------------------------------------------------
    logic [32:1] patterns [$];

    task automatic make_patterns();
        logic [32:1] word;
        for (int position = 0; position <= 32; position++) begin
            patterns.push_back(line(position));
            for (int k = 1; k <= 32; k++) begin
                word    = line(position);
                word[k] = ~word[k];
                patterns.push_back(word);
            end
            if (position >= 2 && position <= 30) begin
                word                = line(position);
                word[position - 1]  = 1'b0;
                word[position + 2]  = 1'b1;
                patterns.push_back(word);
            end
        end
        patterns.push_back(32'h5555_5555);
        patterns.push_back(32'haaaa_aaaa);
        patterns.push_back(32'h8000_0000);
        patterns.push_back('0);
    endtask

    function automatic logic [5:0] expected_code(logic [32:1] word);
        int ones = 0;
        for (int k = 1; k <= 32; k++)
            ones += word[k];
        return {word[32], ones > 31 ? 5'd31 : 5'(ones)};
    endfunction

    // A pattern set between edges is sampled by the next conversion and is on
    // CODE after the edge that follows that one. Each check falls 2 ns after
    // T has moved, so a CODE that follows T early is caught.
    task automatic sweep_thermometers();
        logic [32:1] previous = rail;
        foreach (patterns[i]) begin
            rail = patterns[i];
            @(negedge clock);
            check({over, code} === expected_code(previous),
                  $sformatf("T %h read as %s", previous, outputs()));
            previous = patterns[i];
        end
        cycles(1);
        check({over, code} === expected_code(previous),
              $sformatf("T %h read as %s", previous, outputs()));
    endtask

    // ---- main sequence ------------------------------------------------------
    bit covered [64][64];

    initial begin
        int from, next, pairs;

        #1 reset_n = 1'b0;
        #1 check_reset_values("reset at start");
        @(negedge clock);
        check_reset_values("reset at start, after an edge");
        reset_n = 1'b1;

        // decode
        make_patterns();
        sweep_thermometers();
        rail = line(20);

        // from the reset word
        for (int goal = 0; goal < 64; goal++) begin
            apply_reset("reset before a search");
            plain_search(goal);
        end

        // from every word left by a search, to every word
        apply_reset("reset before the chained searches");
        plain_search(0);
        from  = 0;
        pairs = 0;
        forever begin
            next = -1;
            for (int word = 63; word >= 0 && next < 0; word--)
                if (!covered[from][word])
                    next = word;
            if (next < 0)
                break;
            covered[from][next] = 1'b1;
            pairs++;
            plain_search(next);
            from = next;
        end
        check(pairs == 64 * 64, $sformatf("%0d start and target pairs searched", pairs));

        // reset at every edge of a search
        for (int offset = 0; offset < REPORT; offset++) begin
            search(6'(offset * 37 + 5), -1, 0, offset);
            check_reset_values("after a reset during a search");
            plain_search(6'(offset * 11 + 3));
        end

        // CAL_START pulsed or held during a search. One sampled on the edge
        // that raises CAL_DONE still falls in the search.
        for (int offset = 1; offset < REPORT; offset++) begin
            search(6'(offset * 23 + 9), offset, 1, -1);
            search(6'(offset * 13 + 40), offset, REPORT + 4, -1);
        end

        // decode again, after the searches
        sweep_thermometers();

        $display("checks = %0d failures = %0d", checks, failures);
        $finish;
    end

endmodule
