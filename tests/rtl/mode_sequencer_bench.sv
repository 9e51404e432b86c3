`timescale 1ns / 1fs
// Self-checking testbench of mode_sequencer around the fout model, over seeded random cases
module mode_sequencer_bench;

    localparam real CLK_PERIOD_NS = 20.0;
    localparam int  NARROW_WIDTH  = 6;
    localparam int  NARROW_FULL   = 2**NARROW_WIDTH - 1;
    localparam int  HISTORY       = 4096;

    // +cases=N and +seed=N move the run, which is otherwise fixed.
    int     cases     = 60;
    int     seed_base = 2026;
    integer seed;

    logic        clk     = 1'b0;
    logic        rst_n   = 1'b1;
    logic        running = 1'b0;
    logic [15:0] blank_cycles = '0;
    logic [27:0] gate_cycles  = 28'd1;
    logic        fin;

    logic                    mode, valid, overflow;
    logic [31:0]             count_low, count_high;
    logic                    narrow_mode, narrow_valid, narrow_overflow;
    logic [NARROW_WIDTH-1:0] narrow_low, narrow_high;

    mode_sequencer dut (
        .clk, .rst_n, .fin, .blank_cycles, .gate_cycles,
        .mode, .count_low, .count_high, .overflow, .valid
    );

    mode_sequencer #(.COUNT_WIDTH(NARROW_WIDTH)) narrow (
        .clk, .rst_n, .fin, .blank_cycles, .gate_cycles,
        .mode(narrow_mode), .count_low(narrow_low), .count_high(narrow_high),
        .overflow(narrow_overflow), .valid(narrow_valid)
    );

    // mode reaches the model 0.3 ns late, as through the kit buffers that drive the mode gates.
    logic tank_mode;
    assign #0.3 tank_mode = mode;

    fout_model model (.mode(tank_mode), .running, .fout(fin));

    always #(CLK_PERIOD_NS / 2) clk = ~clk;

    // Results
    int    checks   = 0;
    int    failures = 0;
    int    case_now = -1;
    string case_text = "";

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL case %0d (%s) at %0.3f ns: %s", case_now, case_text, $realtime, what);
        end
    endtask

    function automatic bit known(input logic [127:0] value);
        return (^value) !== 1'bx;
    endfunction

    // Expected windows
    // Counting from the edge that releases the internal reset, the first window opens after
    // blank_cycles (at least one), and each window closes gate_cycles (at least one) after it
    // opens. mode changes at the closing edge, the next window opens blank_cycles later, and the
    // count and valid follow two edges after the close, once the synchroniser has caught up.
    int  blank;
    int  gate;
    int  release_edges = 0;
    int  release_cycle = -1;
    int  open_cycle;
    int  close_cycle;
    bit  expected_mode;
    int  window;
    int  pending_close [$];
    int  pending_open [$];
    bit  pending_mode [$];
    int  windows_seen;

    // Held narrow counts: 0 clear, 1 saturated, 2 too close to the top to tell
    int  held_saturation [2];

    logic [31:0]             previous_low, previous_high;
    logic [NARROW_WIDTH-1:0] previous_narrow_low, previous_narrow_high;

    // Coverage
    int covered_windows   = 0;
    int covered_saturated = 0;
    int covered_dead      = 0;
    int covered_settling  = 0;
    int covered_stopping  = 0;

    task automatic clear_expectations();
        release_edges = 0;
        release_cycle = -1;
        expected_mode = 1'b1;
        window        = 0;
        pending_close.delete();
        pending_open.delete();
        pending_mode.delete();
        held_saturation[0] = 0;
        held_saturation[1] = 0;
        previous_low         = '0;
        previous_high        = '0;
        previous_narrow_low  = '0;
        previous_narrow_high = '0;
    endtask

    task automatic check_reset_outputs(input string when);
        check(mode === 1'b1 && narrow_mode === 1'b1, {when, ": mode high"});
        check(valid === 1'b0 && narrow_valid === 1'b0, {when, ": valid low"});
        check(count_low === '0 && count_high === '0 && narrow_low === '0 && narrow_high === '0,
              {when, ": counts zero"});
        check(overflow === 1'b0 && narrow_overflow === 1'b0, {when, ": overflow low"});
    endtask

    // Reset and fout phase at every clk edge
    int  cycle   = 0;
    bit  started = 1'b0;
    real phase_history [HISTORY];

    always @(negedge rst_n) begin
        started = 1'b1;
        clear_expectations();
        #0.1 check_reset_outputs("reset asserted");
    end

    // The internal reset lifts at the second clk edge that sees rst_n high.
    always @(posedge clk) begin
        cycle++;
        phase_history[cycle % HISTORY] = model.phase_at($realtime);
        if (started && rst_n === 1'b1 && release_cycle < 0) begin
            release_edges++;
            if (release_edges == 2) begin
                release_cycle = cycle;
                open_cycle    = cycle + (blank > 0 ? blank : 1);
                close_cycle   = open_cycle + gate;
            end
        end
    end

    function automatic real expected_count(input int open, input int close);
        return phase_history[close % HISTORY] - phase_history[open % HISTORY];
    endfunction

    // Count tolerance
    // A window is a whole number of clk periods, but each of its ends samples the Gray count at a
    // clk edge and so loses the part of a fin period since the last fin edge. A count must
    // therefore lie within one of the fout cycles in its window, strictly, so that a window in
    // which fout was stopped throughout reads exactly zero.
    function automatic bit within_one(input longint count, input real expected);
        real error;
        error = count - expected;
        return error > -1.0 && error < 1.0;
    endfunction

    task automatic check_window(input int open, input int close, input bit window_mode);
        real                     expected;
        longint                  count, other, other_previous;
        logic [NARROW_WIDTH-1:0] narrow_count;
        int                      saturation;
        string                   mode_name;
        string                   label;

        expected = expected_count(open, close);
        if (window_mode) mode_name = "high";
        else             mode_name = "low";
        label = $sformatf("window %0d (%s, cycles %0d to %0d, expected %0.3f)", window - 1,
                          mode_name, open - release_cycle, close - release_cycle, expected);
        count          = window_mode ? count_high : count_low;
        other          = window_mode ? count_low : count_high;
        other_previous = window_mode ? previous_low : previous_high;
        narrow_count   = window_mode ? narrow_high : narrow_low;

        check(within_one(count, expected), $sformatf("%s: count %0d", label, count));
        check(other == other_previous, $sformatf("%s: other count moved to %0d", label, other));

        if (expected >= NARROW_FULL + 1)      saturation = 1;
        else if (expected <= NARROW_FULL)     saturation = 0;
        else                                  saturation = 2;
        held_saturation[window_mode] = saturation;
        case (saturation)
            0: check(within_one(narrow_count, expected),
                     $sformatf("%s: narrow count %0d", label, narrow_count));
            1: check(narrow_count == NARROW_FULL,
                     $sformatf("%s: narrow count %0d, not saturated", label, narrow_count));
            default: check(narrow_count == NARROW_FULL || within_one(narrow_count, expected),
                           $sformatf("%s: narrow count %0d", label, narrow_count));
        endcase

        covered_windows++;
        if (saturation == 1) covered_saturated++;
        if (expected == 0.0) covered_dead++;
        if (window > 1 && blank * CLK_PERIOD_NS < 5.0 * model.SETTLE_NS && expected > 0.0)
            covered_settling++;
    endtask

    always @(negedge clk) begin
        if (started && (rst_n !== 1'b1 || release_cycle < 0 || cycle <= release_cycle)) begin
            check_reset_outputs("in reset");
        end else if (started) begin
            bit valid_expected;

            check(known({mode, valid, overflow, count_low, count_high, narrow_mode, narrow_valid,
                         narrow_overflow, narrow_low, narrow_high}), "unknown output");

            if (cycle == close_cycle) begin
                pending_open.push_back(open_cycle);
                pending_close.push_back(close_cycle);
                pending_mode.push_back(expected_mode);
                expected_mode = !expected_mode;
                open_cycle    = close_cycle + blank;
                close_cycle   = open_cycle + gate;
            end

            check(mode === expected_mode && narrow_mode === expected_mode,
                  $sformatf("mode %b, narrow %b, expected %b", mode, narrow_mode, expected_mode));

            valid_expected = pending_close.size() > 0 && pending_close[0] + 2 == cycle;
            check(valid === valid_expected && narrow_valid === valid_expected,
                  $sformatf("valid %b, narrow %b, expected %b", valid, narrow_valid,
                            valid_expected));

            if (valid_expected) begin
                window++;
                windows_seen++;
                check_window(pending_open[0], pending_close[0], pending_mode[0]);
                void'(pending_open.pop_front());
                void'(pending_close.pop_front());
                void'(pending_mode.pop_front());
            end else begin
                check(count_low === previous_low && count_high === previous_high
                      && narrow_low === previous_narrow_low
                      && narrow_high === previous_narrow_high,
                      "counts moved without valid");
            end

            check(overflow === 1'b0, "overflow at 32 bits");
            if (held_saturation[0] == 1 || held_saturation[1] == 1)
                check(narrow_overflow === 1'b1, "narrow overflow low with a saturated count held");
            else if (held_saturation[0] == 0 && held_saturation[1] == 0)
                check(narrow_overflow === 1'b0, "narrow overflow high with no saturated count held");
            else
                check(known(narrow_overflow), "narrow overflow unknown");
        end

        previous_low         = count_low;
        previous_high        = count_high;
        previous_narrow_low  = narrow_low;
        previous_narrow_high = narrow_high;
    end

    // Cases
    // Each case resets the sequencer away from any clk edge, with new window settings, a new
    // frequency scale (0.93 to 1.16 of tt, which reaches fout's 85 MHz top) and a fout that may
    // stop, restart or stay dead.
    function automatic real uniform(input real low, input real high);
        return low + (high - low) * ($dist_uniform(seed, 0, 1000000) / 1000000.0);
    endfunction

    // An offset into the clk period that keeps 1 ns from either edge
    function automatic real off_edge();
        real offset;
        offset = uniform(1.0, 17.0);
        return offset < 9.0 ? offset : offset + 2.0;
    endfunction

    task automatic wait_cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic run_case(input int index);
        int  windows;
        int  plan;
        int  stop_at, restart_at;
        real scale;
        int  bound;

        seed  = seed_base + 7919 * index;
        blank = $dist_uniform(seed, 0, 12);
        gate  = $dist_uniform(seed, 0, 7) == 0 ? 1 : $dist_uniform(seed, 2, 160);
        if (blank + gate < 2) blank = 1;
        scale   = uniform(0.93, 1.16);
        windows = $dist_uniform(seed, 3, 6);
        // 0 running, 1 stops, 2 stops and restarts, 3 dead throughout
        plan       = $dist_uniform(seed, 0, 7);
        plan       = plan < 4 ? 0 : plan < 5 ? 1 : plan < 7 ? 2 : 3;
        stop_at    = $dist_uniform(seed, 1, windows * (blank + gate));
        restart_at = stop_at + $dist_uniform(seed, 1, 2 * (blank + gate));

        case_now  = index;
        case_text = $sformatf("seed %0d, blank %0d, gate %0d, scale %0.4f, plan %0d", seed_base
                              + 7919 * index, blank, gate, scale, plan);

        // Reset in mid-window, away from the clk edges
        @(posedge clk);
        #(off_edge());
        rst_n = 1'b0;
        blank_cycles = 16'(blank);
        gate_cycles  = 28'(gate == 1 && $dist_uniform(seed, 0, 1) == 0 ? 0 : gate);
        model.tank_low_ghz  = scale * model.TANK_LOW_GHZ;
        model.tank_high_ghz = scale * model.TANK_HIGH_GHZ;
        running = plan != 3;
        wait_cycles($dist_uniform(seed, 1, 3));
        #(off_edge());
        rst_n = 1'b1;

        windows_seen = 0;
        fork
            begin
                if (plan == 1 || plan == 2) begin
                    wait_cycles(stop_at);
                    #(off_edge());
                    running = 1'b0;
                    covered_stopping++;
                    if (plan == 2) begin
                        wait_cycles(restart_at - stop_at);
                        #(off_edge());
                        running = 1'b1;
                    end
                end
            end
        join_none

        // Bound on the case, in clk cycles
        bound = (windows + 2) * (blank + gate + 1) + 8;
        while (windows_seen < windows && bound > 0) begin
            @(posedge clk);
            bound--;
        end
        check(windows_seen >= windows, $sformatf("%0d of %0d windows seen", windows_seen,
                                                 windows));
        disable fork;
    endtask

    initial begin
        void'($value$plusargs("cases=%d", cases));
        void'($value$plusargs("seed=%d", seed_base));
        clear_expectations();

        for (int index = 0; index < cases; index++)
            run_case(index);

        $display("coverage: %0d cases, %0d windows, %0d saturated, %0d dead, %0d settling, %0d stops",
                 cases, covered_windows, covered_saturated, covered_dead, covered_settling,
                 covered_stopping);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
