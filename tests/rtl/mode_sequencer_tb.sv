`timescale 1ns / 1ps
// Self-checking testbench of mode_sequencer
module mode_sequencer_tb;

    localparam int  BLANK         = 5;
    localparam int  GATE          = 64;
    localparam int  NARROW_WIDTH  = 5;
    localparam real CLK_PERIOD_NS = 20.0;
    // fin follows mode after this delay, inside the blank, as the tank does
    localparam real SETTLE_NS     = 60.0;

    logic clk   = 1'b0;
    logic rst_n = 1'b1;
    logic fin   = 1'b0;

    logic                    mode, valid, overflow;
    logic [31:0]             count_low, count_high;
    logic                    narrow_mode, narrow_valid, narrow_overflow;
    logic [NARROW_WIDTH-1:0] narrow_low, narrow_high;

    mode_sequencer dut (
        .clk, .rst_n, .fin,
        .blank_cycles(16'(BLANK)), .gate_cycles(28'(GATE)),
        .mode, .count_low, .count_high, .overflow, .valid
    );

    mode_sequencer #(.COUNT_WIDTH(NARROW_WIDTH)) narrow (
        .clk, .rst_n, .fin,
        .blank_cycles(16'(BLANK)), .gate_cycles(28'(GATE)),
        .mode(narrow_mode), .count_low(narrow_low), .count_high(narrow_high),
        .overflow(narrow_overflow), .valid(narrow_valid)
    );

    // Results
    int passed   = 0;
    int failed   = 0;
    int unknowns = 0;

    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0.3f ns: %s", $realtime, what);
        end
    endtask

    final begin
        $display("unknowns = %0d", unknowns);
        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
    end

    // Stimulus
    always #(CLK_PERIOD_NS / 2) clk = ~clk;

    real fin_low_mhz  = 0.0;
    real fin_high_mhz = 0.0;
    logic mode_settled = 1'b1;

    always @(mode) mode_settled <= #(SETTLE_NS) mode;

    // The first edge lands at an odd offset, so fin stays asynchronous to clk.
    initial begin
        real mhz;
        #3.7;
        forever begin
            mhz = mode_settled ? fin_high_mhz : fin_low_mhz;
            if (mhz > 0.0) #(500.0 / mhz) fin = ~fin;
            else begin
                fin = 1'b0;
                #1;
            end
        end
    end

    // Unknown outputs from the first reset on
    // Reduction XOR instead of $isunknown, which Icarus 13 gets wrong on a 33-bit or 65-bit
    // concatenation.
    bit reset_seen = 1'b0;

    always @(negedge clk)
        if (reset_seen && (^{mode, valid, overflow, count_low, count_high,
                             narrow_mode, narrow_valid, narrow_overflow,
                             narrow_low, narrow_high}) === 1'bx)
            unknowns++;

    // Window checks
    // The window whose count shows at valid is numbered from reset, and window 0 is high.
    int  window         = 0;
    int  cycle          = 0;
    int  last_valid     = -1;
    int  last_toggle    = -1;
    bit  mode_previous  = 1'b1;
    bit  valid_previous = 1'b0;

    function automatic int expected_count(input real mhz);
        return $rtoi(mhz * GATE * CLK_PERIOD_NS / 1000.0 + 0.5);
    endfunction

    // A dead window must read exactly zero.
    function automatic bit near(input longint count, input int expected);
        if (expected == 0) return count == 0;
        return count >= expected - 1 && count <= expected + 1;
    endfunction

    always @(posedge clk) begin
        #0.001;
        cycle++;
        if (!rst_n) begin
            window         = 0;
            last_valid     = -1;
            last_toggle    = -1;
            mode_previous  = 1'b1;
            valid_previous = 1'b0;
        end else begin
            if (mode !== mode_previous) begin
                if (last_toggle >= 0)
                    check(cycle - last_toggle == BLANK + GATE, "mode toggles every window");
                last_toggle   = cycle;
                mode_previous = mode;
            end

            if (valid_previous)
                check(!valid, "valid lasts one cycle");

            if (valid) begin
                bit window_mode;
                int expected;
                window_mode = (window % 2 == 0);
                expected    = expected_count(window_mode ? fin_high_mhz : fin_low_mhz);
                if (last_valid >= 0)
                    check(cycle - last_valid == BLANK + GATE, "valid once a window");
                check(mode == !window_mode, "mode moved on before valid");
                check(narrow_valid, "narrow valid with wide valid");
                check(!overflow, "no overflow at 32 bits");
                if (window_mode) begin
                    check(near(count_high, expected),
                          $sformatf("window %0d count_high %0d, expected %0d", window,
                                    count_high, expected));
                    if (expected > 2**NARROW_WIDTH - 1)
                        check(narrow_high == 2**NARROW_WIDTH - 1 && narrow_overflow,
                              $sformatf("window %0d narrow count_high %0d saturates", window,
                                        narrow_high));
                    else
                        check(near(narrow_high, expected),
                              $sformatf("window %0d narrow count_high %0d, expected %0d",
                                        window, narrow_high, expected));
                end else begin
                    check(near(count_low, expected),
                          $sformatf("window %0d count_low %0d, expected %0d", window,
                                    count_low, expected));
                    if (expected > 2**NARROW_WIDTH - 1)
                        check(narrow_low == 2**NARROW_WIDTH - 1 && narrow_overflow,
                              $sformatf("window %0d narrow count_low %0d saturates", window,
                                        narrow_low));
                    else
                        check(near(narrow_low, expected),
                              $sformatf("window %0d narrow count_low %0d, expected %0d",
                                        window, narrow_low, expected));
                end
                last_valid = cycle;
                window++;
            end
            valid_previous = valid;
        end
    end

    task automatic wait_windows(input int count);
        repeat (count)
            do @(posedge clk); while (!valid);
        #1;
    endtask

    task automatic check_reset_state(input string when);
        check(mode && narrow_mode, {when, ": high mode"});
        check(!valid && !narrow_valid, {when, ": valid low"});
        check(count_low == 0 && count_high == 0 && narrow_low == 0 && narrow_high == 0,
              {when, ": counts zero"});
        check(!overflow && !narrow_overflow, {when, ": overflow low"});
    endtask

    // Sequence
    initial begin
        #3.1  rst_n = 1'b0;
        reset_seen  = 1'b1;
        #0.1  check_reset_state("reset asserted");
        #37.2 rst_n = 1'b1;

        // Dead windows with fin stopped since reset
        wait_windows(2);

        // Mode-dependent fin as from the tank
        fin_low_mhz  = 37.5;
        fin_high_mhz = 75.0;
        wait_windows(4);
        check(narrow_overflow, "narrow overflow after saturated windows");

        // Top of the fin range
        fin_low_mhz  = 85.0;
        fin_high_mhz = 85.0;
        wait_windows(2);

        // Dead windows
        fin_low_mhz  = 0.0;
        fin_high_mhz = 0.0;
        wait_windows(2);
        check(!narrow_overflow, "narrow overflow clears with zero counts held");

        // Reset in mid-window, away from any clk edge
        fin_low_mhz  = 37.5;
        fin_high_mhz = 75.0;
        repeat (30) @(posedge clk);
        #7.3  rst_n = 1'b0;
        #0.1  check_reset_state("reset in mid-window");
        #45.9 rst_n = 1'b1;
        wait_windows(2);

        #100;
        check(unknowns == 0, "no unknown output after reset");
        if (failed) $fatal(0);
        $finish(0);
    end

    // Bound on simulated time
    initial begin
        #100us;
        check(1'b0, "bench timed out");
        $fatal(0);
    end

endmodule
