// The sequencer alternates the tank between its two modes, starting with the high mode after
// reset. Each window drives mode, waits blank_cycles clk cycles and then counts fin rising edges
// for gate_cycles clk cycles, after which the count is latched for that window's mode and valid
// pulses. fin runs a free Gray counter in its own domain, and we accumulate the increments of its
// synchronised copy into a saturating count, so a stopped fin reads zero and a long gate saturates.
module mode_sequencer #(
    parameter int COUNT_WIDTH = 32
) (
    input  logic                   clk,
    input  logic                   rst_n,
    input  logic                   fin,
    input  logic [15:0]            blank_cycles,
    input  logic [27:0]            gate_cycles,
    output logic                   mode,
    output logic [COUNT_WIDTH-1:0] count_low,
    output logic [COUNT_WIDTH-1:0] count_high,
    output logic                   overflow,
    output logic                   valid
);

    // Four bits resolve up to 15 fin edges a clk cycle, far above 85 MHz against 50 MHz.
    localparam int GRAY_WIDTH = 4;
    localparam int SUM_WIDTH  = COUNT_WIDTH + GRAY_WIDTH;

    function automatic logic [GRAY_WIDTH-1:0] gray_to_binary(input logic [GRAY_WIDTH-1:0] gray);
        logic [GRAY_WIDTH-1:0] binary;
        for (int index = 0; index < GRAY_WIDTH; index++)
            binary[index] = ^(gray >> index);
        return binary;
    endfunction

    // Reset release
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // fin domain
    // rst_n is released without regard to fin, which may be stopped. The counter lives in Gray
    // code alone, so even a disturbed first edge moves one bit, while the clk side is still in
    // reset or blank.
    logic [GRAY_WIDTH-1:0] fin_gray;
    logic [GRAY_WIDTH-1:0] fin_binary_next;

    assign fin_binary_next = gray_to_binary(fin_gray) + 1'b1;

    always_ff @(posedge fin or negedge rst_n)
        if (!rst_n) fin_gray <= '0;
        else        fin_gray <= fin_binary_next ^ (fin_binary_next >> 1);

    // Gray synchroniser
    logic [GRAY_WIDTH-1:0] gray_meta;
    logic [GRAY_WIDTH-1:0] gray_sync;
    logic [GRAY_WIDTH-1:0] sample_previous;
    logic [GRAY_WIDTH-1:0] sample;
    logic [GRAY_WIDTH-1:0] increment;

    assign sample    = gray_to_binary(gray_sync);
    assign increment = sample - sample_previous;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            gray_meta       <= '0;
            gray_sync       <= '0;
            sample_previous <= '0;
        end else begin
            gray_meta       <= fin_gray;
            gray_sync       <= gray_meta;
            sample_previous <= sample;
        end

    // Window timing
    // gating marks the clk cycles whose edges open and close the window on the raw fin count.
    logic        gating;
    logic [27:0] timer;
    logic        gate_first;
    logic        gate_last;

    assign gate_first = gating && timer == '0;
    // A gate_cycles of zero runs as one cycle.
    assign gate_last  = gating && ({1'b0, timer} + 29'd1 >= {1'b0, gate_cycles});

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            mode   <= 1'b1;
            gating <= 1'b0;
            timer  <= '0;
        end else if (gating) begin
            if (gate_last) begin
                mode   <= ~mode;
                gating <= blank_cycles == '0;
                timer  <= '0;
            end else begin
                timer  <= timer + 1'b1;
            end
        end else begin
            if ({1'b0, timer} + 29'd1 >= {13'd0, blank_cycles}) begin
                gating <= 1'b1;
                timer  <= '0;
            end else begin
                timer  <= timer + 1'b1;
            end
        end

    // Window delay
    // The increment seen in a cycle covers the fin edges of two cycles before, so the window
    // controls are delayed by the same two cycles.
    logic [1:0] accumulate_pipe;
    logic [1:0] first_pipe;
    logic [1:0] last_pipe;
    logic [1:0] mode_pipe;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            accumulate_pipe <= '0;
            first_pipe      <= '0;
            last_pipe       <= '0;
            mode_pipe       <= '0;
        end else begin
            accumulate_pipe <= {accumulate_pipe[0], gating};
            first_pipe      <= {first_pipe[0], gate_first};
            last_pipe       <= {last_pipe[0], gate_last};
            mode_pipe       <= {mode_pipe[0], mode};
        end

    // Saturating accumulator
    logic [COUNT_WIDTH-1:0] accumulator;
    logic                   accumulator_saturated;
    logic [COUNT_WIDTH-1:0] base;
    logic                   base_saturated;
    logic [SUM_WIDTH-1:0]   sum;
    logic                   sum_carry;
    logic [COUNT_WIDTH-1:0] total;
    logic                   total_saturated;

    assign base            = first_pipe[1] ? '0 : accumulator;
    assign base_saturated  = first_pipe[1] ? 1'b0 : accumulator_saturated;
    assign sum             = SUM_WIDTH'(base) + SUM_WIDTH'(increment);
    assign sum_carry       = |(sum >> COUNT_WIDTH);
    assign total           = sum_carry ? '1 : sum[COUNT_WIDTH-1:0];
    assign total_saturated = base_saturated || sum_carry;

    // Reported counts
    logic saturated_low;
    logic saturated_high;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            accumulator           <= '0;
            accumulator_saturated <= 1'b0;
            count_low             <= '0;
            count_high            <= '0;
            saturated_low         <= 1'b0;
            saturated_high        <= 1'b0;
            valid                 <= 1'b0;
        end else begin
            valid <= accumulate_pipe[1] && last_pipe[1];
            if (accumulate_pipe[1]) begin
                accumulator           <= total;
                accumulator_saturated <= total_saturated;
                if (last_pipe[1]) begin
                    if (mode_pipe[1]) begin
                        count_high     <= total;
                        saturated_high <= total_saturated;
                    end else begin
                        count_low      <= total;
                        saturated_low  <= total_saturated;
                    end
                end
            end
        end

    assign overflow = saturated_low || saturated_high;

endmodule
