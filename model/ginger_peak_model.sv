// Real-number model of the ginger-peak channel, wired as the ginger_peak cell.
`timescale 1ns / 1ps
module ginger_peak_model #(
    // Defaults are the model bench's fit at the typical corner, from the schematic blocks and the
    // extracted peak detector.
    parameter real step_ns = 5.0,
    parameter real vbl = 0.7,

    // CSA
    parameter real csa_gain_v_per_fc = 9.798e-3,
    parameter real csa_rise_ns = 3.34,
    parameter real csa_return_tau_us = 88.9,
    parameter real csa_return_slew_v_per_us = 0.6974e-3,
    parameter real csa_fast_factor = 100.0,     // design value, not fitted
    parameter real csa_ceiling_v = 1.619,
    parameter real csa_baseline_v = 0.3343,
    parameter real csa_overload_slew_v_per_us = 38.3e-3,  // switched return while over is high

    // OVERLOAD COMPARATOR
    parameter real overload_trip_v = 0.6716,    // above the CSA baseline
    parameter real overload_release_v = 0.3591,
    parameter real overload_delay_ns = 118.0,

    // SHAPER
    parameter real shaper_gain = 7.654,
    parameter real shaper_tau_ns = 495.4,
    parameter real shaper_offset_v = 0.0,
    parameter real shaper_ceiling_v = 2.333,

    // TRIGGER
    parameter real trigger_gain = 5.996,
    parameter real trigger_tau_ns = 100.9,
    parameter real trigger_offset_v = -0.715e-3,
    parameter real trigger_floor_v = 0.01109,
    parameter real trigger_threshold_v = 11e-3,
    parameter real trigger_hysteresis_v = 7.52e-3,  // holds the release's longer delay too
    parameter real trigger_delay_ns = 38.93,

    // PEAK DETECTOR
    parameter real hold_offset_v = -2.33e-3,
    parameter real hold_lag_ns = 46.2,
    parameter real hold_bleed_slew_v_per_us = 1.0,  // design value, 2 uA on 2 pF
    parameter real hold_peak_gain = 1.0156,
    parameter real hold_pedestal_v = -0.069e-3,
    parameter real hold_droop_v_per_us = -21.8e-6,  // the hold rises slightly at 27 C

    // OUTPUT BUFFER
    parameter real buffer_gain = 0.9955,
    parameter real buffer_offset_v = 0.6955
) (
    input real i_in_na,
    input real v_inject,
    input logic sample_a,
    input logic sample_b,
    input logic bleed_a,
    input logic bleed_b,
    input logic select_b,
    input logic atest_en,
    input logic csa_reset,
    input logic csa_fast,
    output real out,
    output real atest,
    output logic trigger,
    output logic over
);
    // MODEL CLOCK
    // Edges fall half a step off the bench's whole-step times, so inputs never change on an edge.
    logic tick = 0;
    initial begin
        #(step_ns / 2.0);
        forever begin
            tick = 1;
            #(step_ns / 2.0);
            tick = 0;
            #(step_ns / 2.0);
        end
    end

    real csa_out, shaped, held;

    csa_model #(.step_ns(step_ns), .gain_v_per_fc(csa_gain_v_per_fc), .rise_ns(csa_rise_ns),
        .return_tau_us(csa_return_tau_us), .return_slew_v_per_us(csa_return_slew_v_per_us),
        .overload_slew_v_per_us(csa_overload_slew_v_per_us), .fast_factor(csa_fast_factor),
        .ceiling_v(csa_ceiling_v), .baseline_v(csa_baseline_v))
        csa (.tick(tick), .i_in_na(i_in_na), .v_inject(v_inject), .csa_reset(csa_reset), .csa_fast(csa_fast),
        .over(over), .out(csa_out));

    overload_comparator_model #(.step_ns(step_ns), .baseline_v(csa_baseline_v), .trip_v(overload_trip_v),
        .release_v(overload_release_v), .delay_ns(overload_delay_ns))
        overload (.tick(tick), .in(csa_out), .over(over));

    shaper_model #(.step_ns(step_ns), .gain(shaper_gain), .tau_ns(shaper_tau_ns), .vbl(vbl),
        .offset_v(shaper_offset_v), .ceiling_v(shaper_ceiling_v))
        shaper (.tick(tick), .in(csa_out), .out(shaped));

    trigger_model #(.step_ns(step_ns), .gain(trigger_gain), .tau_ns(trigger_tau_ns), .vbl(vbl),
        .offset_v(trigger_offset_v), .floor_v(trigger_floor_v), .threshold_v(trigger_threshold_v),
        .hysteresis_v(trigger_hysteresis_v), .delay_ns(trigger_delay_ns))
        trigger_stage (.tick(tick), .in(csa_out), .trigger(trigger));

    peak_detector_model #(.step_ns(step_ns), .offset_v(hold_offset_v), .lag_ns(hold_lag_ns),
        .bleed_slew_v_per_us(hold_bleed_slew_v_per_us), .peak_gain(hold_peak_gain), .pedestal_v(hold_pedestal_v),
        .droop_v_per_us(hold_droop_v_per_us))
        peak (.tick(tick), .in(shaped), .sample_a(sample_a), .sample_b(sample_b), .bleed_a(bleed_a),
        .bleed_b(bleed_b), .select_b(select_b), .held(held));

    output_buffer_model #(.gain(buffer_gain), .offset_v(buffer_offset_v))
        buffer (.in(held), .atest_en(atest_en), .out(out), .atest(atest));
endmodule
