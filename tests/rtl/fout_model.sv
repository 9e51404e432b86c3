`timescale 1ns / 1fs
// fout of the macro: the selected mode's tank frequency divided by 32, which approaches its new
// value exponentially after a mode change and stops dead while running is low. The phase is kept
// in closed form, so a bench can ask for the exact number of fout cycles between two instants.
// The macro settles in 51 ns at tt after a mode change (macro bench), about five of SETTLE_NS.
module fout_model #(
    parameter real SETTLE_NS = 10.0,
    parameter real DIVIDE    = 32.0
) (
    input  logic mode,
    input  logic running,
    output logic fout
);

    `include "fout_tt.svh"

    // Tank frequencies in GHz, which a bench may move between cases
    real tank_low_ghz;
    real tank_high_ghz;

    // Segment since the last change of mode, running or frequency
    real segment_time;
    real segment_phase;
    real segment_start;
    real segment_target;
    bit  segment_running;
    int  half_cycles;
    event changed;

    // An unknown mode (before the sequencer's reset) selects the low mode.
    function automatic real target_frequency();
        return (mode === 1'b1 ? tank_high_ghz : tank_low_ghz) / DIVIDE;
    endfunction

    // fout cycles, and cycles a ns, at time now within the current segment
    function automatic real phase_at(input real now);
        real elapsed;
        if (!segment_running) return segment_phase;
        elapsed = now - segment_time;
        return segment_phase + segment_target * elapsed
               + (segment_start - segment_target) * SETTLE_NS * (1.0 - $exp(-elapsed / SETTLE_NS));
    endfunction

    function automatic real frequency_at(input real now);
        if (!segment_running) return 0.0;
        return segment_target
               + (segment_start - segment_target) * $exp(-(now - segment_time) / SETTLE_NS);
    endfunction

    // A restarted fout runs at once at the selected mode's frequency.
    task automatic start_segment();
        real now;
        real start;
        now   = $realtime;
        start = segment_running ? frequency_at(now) : target_frequency();
        segment_phase   = phase_at(now);
        segment_time    = now;
        segment_start   = start;
        segment_target  = target_frequency();
        segment_running = running === 1'b1 && segment_target > 0.0;
        -> changed;
    endtask

    // Newton steps from now, on a phase that only rises
    function automatic real time_of_phase(input real phase);
        real time_ns;
        time_ns = $realtime;
        repeat (60) begin
            time_ns = time_ns - (phase_at(time_ns) - phase) / frequency_at(time_ns);
            if (time_ns < $realtime) time_ns = $realtime;
        end
        return time_ns;
    endfunction

    initial begin
        tank_low_ghz    = TANK_LOW_GHZ;
        tank_high_ghz   = TANK_HIGH_GHZ;
        segment_time    = 0.0;
        segment_phase   = 0.0;
        segment_start   = 0.0;
        segment_target  = 0.0;
        segment_running = 1'b0;
        half_cycles     = 0;
        fout            = 1'b1;
    end

    always @(mode, running, tank_low_ghz, tank_high_ghz) start_segment();

    // Edges
    // fout rises as the phase crosses a whole cycle and falls at each half cycle.
    always begin
        if (segment_running) begin
            fork
                #(time_of_phase(0.5 * (half_cycles + 1)) - $realtime);
                @(changed);
            join_any
            disable fork;
            // Delays round to 1 fs, so an edge is due within 1e-6 of its half cycle.
            if (segment_running && phase_at($realtime) >= 0.5 * (half_cycles + 1) - 1e-6) begin
                half_cycles++;
                fout = half_cycles % 2 == 0;
            end
        end else begin
            @(changed);
        end
    end

endmodule
