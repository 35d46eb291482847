// Two hold cells used in turn and the read mux.
`timescale 1ns / 1ps
module peak_detector_model #(
    parameter real step_ns = 5.0,
    parameter real offset_v = -2.3e-3,
    parameter real lag_ns = 20.0,
    parameter real bleed_slew_v_per_us = 1.0,
    parameter real peak_gain = 1.0,
    parameter real pedestal_v = 0.0,
    parameter real droop_v_per_us = 0.0
) (
    input logic tick,
    input real in,
    input logic sample_a,
    input logic sample_b,
    input logic bleed_a,
    input logic bleed_b,
    input logic select_b,
    output real held
);
    real out_a, out_b;

    hold_cell_model #(.step_ns(step_ns), .offset_v(offset_v), .lag_ns(lag_ns),
        .bleed_slew_v_per_us(bleed_slew_v_per_us), .peak_gain(peak_gain), .pedestal_v(pedestal_v), .droop_v_per_us(droop_v_per_us))
        cell_a (.tick(tick), .in(in), .sample(sample_a), .bleed(bleed_a), .out(out_a));
    hold_cell_model #(.step_ns(step_ns), .offset_v(offset_v), .lag_ns(lag_ns),
        .bleed_slew_v_per_us(bleed_slew_v_per_us), .peak_gain(peak_gain), .pedestal_v(pedestal_v), .droop_v_per_us(droop_v_per_us))
        cell_b (.tick(tick), .in(in), .sample(sample_b), .bleed(bleed_b), .out(out_b));

    assign held = select_b ? out_b : out_a;
endmodule
