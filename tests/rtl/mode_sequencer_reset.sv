`timescale 1ns / 1fs
// Reset test of mode_sequencer: no output may be unknown or floating from the assertion of rst_n
// on, with fout running and with fout stopped at either level
module mode_sequencer_reset;

    localparam real CLK_PERIOD_NS = 20.0;
    localparam int  SETUPS        = 4;
    localparam int  RUN_CYCLES    = 400;

    logic clk = 1'b0;
    always #(CLK_PERIOD_NS / 2) clk = ~clk;

    // Setups: fout running, fout stopped low, fout stopped high, fout running into a narrow count
    logic [SETUPS-1:0] rst_n = '1;
    logic [SETUPS-1:0] fin;
    logic              running = 1'b1;
    logic [SETUPS-1:0] mode, valid, overflow;
    logic [31:0]       count_low [SETUPS];
    logic [31:0]       count_high [SETUPS];
    logic [5:0]        narrow_low, narrow_high;

    fout_model model (.mode(mode[0]), .running, .fout(fin[0]));
    assign fin[1] = 1'b0;
    assign fin[2] = 1'b1;
    assign fin[3] = fin[0];

    for (genvar setup = 0; setup < 3; setup++) begin : wide
        mode_sequencer sequencer (
            .clk, .rst_n(rst_n[setup]), .fin(fin[setup]),
            .blank_cycles(16'd3), .gate_cycles(28'd24),
            .mode(mode[setup]), .count_low(count_low[setup]), .count_high(count_high[setup]),
            .overflow(overflow[setup]), .valid(valid[setup])
        );
    end

    mode_sequencer #(.COUNT_WIDTH(6)) narrow (
        .clk, .rst_n(rst_n[3]), .fin(fin[3]),
        .blank_cycles(16'd0), .gate_cycles(28'd0),
        .mode(mode[3]), .count_low(narrow_low), .count_high(narrow_high),
        .overflow(overflow[3]), .valid(valid[3])
    );

    assign count_low[3]  = 32'(narrow_low);
    assign count_high[3] = 32'(narrow_high);

    // Unknown outputs
    // Reduction XOR instead of $isunknown, which Icarus 13 gets wrong on a 33-bit or 65-bit
    // concatenation. A floating bit reads as unknown too.
    int unknowns = 0;
    int samples  = 0;
    bit watching = 1'b0;

    task automatic sample_outputs(input string when);
        for (int setup = 0; setup < SETUPS; setup++) begin
            samples++;
            if ((^{mode[setup], valid[setup], overflow[setup], count_low[setup],
                   count_high[setup]}) === 1'bx) begin
                unknowns++;
                $display("UNKNOWN setup %0d %s at %0.3f ns: mode %b valid %b overflow %b low %h high %h",
                         setup, when, $realtime, mode[setup], valid[setup], overflow[setup],
                         count_low[setup], count_high[setup]);
            end
        end
    endtask

    always @(negedge clk)
        if (watching) sample_outputs("at clk fall");

    always @(mode, valid, overflow)
        if (watching) #0.001 sample_outputs("after an output change");

    initial begin
        // Power-up: the clock runs but no register has been reset.
        #7.3 rst_n = '0;
        #0.1 sample_outputs("0.1 ns into reset, before any clk edge");
        watching = 1'b1;
        #45.2 rst_n = '1;
        repeat (RUN_CYCLES) @(posedge clk);

        // Reset again in mid-window, with fout stopping inside it
        #4.9 rst_n = '0;
        #3.3 running = 1'b0;
        #31.0 rst_n = '1;
        repeat (RUN_CYCLES / 4) @(posedge clk);
        #6.1 running = 1'b1;
        repeat (RUN_CYCLES / 4) @(posedge clk);

        $display("samples = %0d", samples);
        $display("unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule
