`timescale 1ns / 1fs
// mode_sequencer behind the one input and one output vector of ngspice's d_cosim
module sequencer_cosim #(
    parameter int GATE  = 24,
    parameter int BLANK = 3
) (
    // d_in order: clk rst_n fin
    input  logic [2:0]  inputs,
    // d_out order: mode valid overflow count_low[13:0] count_high[13:0]
    output logic [30:0] outputs
);

    // The Icarus shim carries at most 32 bits a port, so the vector holds 14 bits of each count.
    // That covers any gate a transistor-level run can afford, and a larger count reads all ones.
    // sequencer.log has the full counts.
    localparam int VIEW_WIDTH = 14;

    logic        clk, rst_n, fin;
    logic        mode, valid, overflow;
    logic [31:0] count_low, count_high;

    assign {clk, rst_n, fin} = inputs;

    mode_sequencer #(.COUNT_WIDTH(32)) sequencer (
        .clk, .rst_n, .fin,
        .blank_cycles(16'(BLANK)),
        .gate_cycles(28'(GATE)),
        .mode, .count_low, .count_high, .overflow, .valid
    );

    function automatic logic [VIEW_WIDTH-1:0] view(input logic [31:0] count);
        return count > 32'(2**VIEW_WIDTH - 1) ? '1 : count[VIEW_WIDTH-1:0];
    endfunction

    assign outputs = {mode, valid, overflow, view(count_low), view(count_high)};

    // Event log
    // Reads at a clk edge see the sequencer's values from before that edge. gate_first then
    // marks the previous edge as the one whose fin sample opens the window, and valid arrives
    // two edges after the edge that closes it, so we keep the last three edges.
    integer  log_file;
    realtime edge_time [3];
    logic    edge_closes [3];
    logic    edge_mode [3];

    initial begin
        log_file = $fopen("sequencer.log", "w");
        foreach (edge_time[index]) begin
            edge_time[index]   = 0.0;
            edge_closes[index] = 1'b0;
            edge_mode[index]   = 1'b0;
        end
    end

    always @(rst_n) begin
        $fdisplay(log_file, "rst_n %.6f %0d", $realtime, rst_n);
        $fflush(log_file);
    end

    always @(posedge clk) begin
        if (sequencer.gate_first) begin
            $fdisplay(log_file, "gate_start %.6f %0d", edge_time[0], sequencer.mode);
            $fflush(log_file);
        end
        if (valid && edge_closes[2]) begin
            $fdisplay(log_file, "gate_end %.6f %0d %0d", edge_time[2], edge_mode[2],
                      edge_mode[2] ? count_high : count_low);
            $fdisplay(log_file, "valid %.6f %0d", edge_time[0], overflow);
            $fflush(log_file);
        end

        edge_time[2]   = edge_time[1];
        edge_time[1]   = edge_time[0];
        edge_time[0]   = $realtime;
        edge_closes[2] = edge_closes[1];
        edge_closes[1] = edge_closes[0];
        edge_closes[0] = sequencer.gate_last;
        edge_mode[2]   = edge_mode[1];
        edge_mode[1]   = edge_mode[0];
        edge_mode[0]   = sequencer.mode;
    end

endmodule
