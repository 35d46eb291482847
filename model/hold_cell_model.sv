// Hold cell: tracks, follows the peak or holds, on one 2 pF node.
`timescale 1ns / 1ps
module hold_cell_model #(
    parameter real step_ns = 5.0,
    parameter real offset_v = -2.3e-3,       // read output against the input while tracking
    parameter real lag_ns = 20.0,
    parameter real bleed_slew_v_per_us = 1.0,  // 2 uA bleed on 2 pF
    parameter real peak_gain = 1.0,          // charge that runs on past the peak, as a share of the rise
    parameter real pedestal_v = 0.0,         // step on entering hold
    parameter real droop_v_per_us = 0.0      // positive falls
) (
    input logic tick,
    input real in,
    input logic sample,
    input logic bleed,
    output real out
);
    localparam real alpha = 1.0 - $exp(-step_ns / lag_ns);

    real level, change, peak_start;
    logic sample_last = 0, peak_last = 0;
    bit started = 0;

    always @(posedge tick) begin
        if (!started) begin
            level = in + offset_v;
            started = 1;
        end

        if (sample && !bleed && !peak_last) peak_start = level;
        change = (in + offset_v - level) * alpha;
        if (sample && bleed) begin
            // TRACK
            if (change < -bleed_slew_v_per_us * step_ns * 1e-3) change = -bleed_slew_v_per_us * step_ns * 1e-3;
            level = level + change;
        end else if (sample) begin
            // PEAK
            // The charging device stops a little after the input peak, so the rise from the level at the
            // start of peak mode is scaled by peak_gain.
            change = (peak_start + (in + offset_v - peak_start) * peak_gain - level) * alpha;
            if (change > 0.0) level = level + change;
        end else begin
            // HOLD
            if (sample_last) level = level + pedestal_v;
            level = level - droop_v_per_us * step_ns * 1e-3;
        end
        sample_last = sample;
        peak_last = sample && !bleed;
        out <= level;
    end
endmodule
