// Charge-sensitive amplifier with Krummenacher return, switched overload return, output ceiling and reset.
`timescale 1ns / 1ps
module csa_model #(
    parameter real step_ns = 5.0,
    parameter real gain_v_per_fc = 9.8e-3,   // Q/Cf with the loop's loss
    parameter real cinj_ff = 50.0,
    parameter real rise_ns = 5.0,            // output lag behind the integrated charge
    parameter real return_tau_us = 88.0,     // small-excursion return
    parameter real return_slew_v_per_us = 0.72e-3,  // Is/Cf
    parameter real overload_slew_v_per_us = 40e-3,  // extra return current on Cf while over is high
    parameter real fast_factor = 100.0,      // Krummenacher speed-up while csa_fast is high
    parameter real ceiling_v = 1.6,          // above baseline
    parameter real baseline_v = 0.334
) (
    input logic tick,
    input real i_in_na,
    input real v_inject,
    input logic csa_reset,
    input logic csa_fast,
    input logic over,
    output real out
);
    localparam real dt = step_ns * 1e-9;

    real charge_fc;
    real excursion = 0.0;   // charge on Cf, in volts at the output
    real lagged = 0.0;
    real inject_last = 0.0;
    real slew, tau, linear_v;
    bit started = 0;

    initial out = baseline_v;

    always @(posedge tick) begin
        if (!started) begin
            inject_last = v_inject;
            started = 1;
        end

        // CHARGE IN THIS STEP
        // A falling inject pin puts electrons on the input, so the output rises.
        charge_fc = i_in_na * dt * 1e6 - (v_inject - inject_last) * cinj_ff;
        inject_last = v_inject;
        excursion = excursion + gain_v_per_fc * charge_fc;

        // KRUMMENACHER RETURN
        // The pair's current is Is tanh(v / linear_v) with linear_v = slew tau, so small excursions
        // decay with tau and large ones at the constant slew Is/Cf.
        slew = return_slew_v_per_us * 1e6 * (csa_fast ? fast_factor : 1.0);
        tau = return_tau_us * 1e-6 / (csa_fast ? fast_factor : 1.0);
        linear_v = slew * tau;
        excursion = excursion - slew * dt * $tanh(excursion / linear_v);

        // OVERLOAD RETURN
        // The overload comparator switches a further constant current onto the input.
        if (over) excursion = excursion - overload_slew_v_per_us * 1e6 * dt;

        // OUTPUT
        if (csa_reset) begin
            excursion = 0.0;
            lagged = 0.0;
        end else begin
            lagged = lagged + ((excursion < ceiling_v ? excursion : ceiling_v) - lagged)
                * (1.0 - $exp(-step_ns / rise_ns));
        end
        out <= baseline_v + lagged;
    end
endmodule
