// CR-RC2 shaper: one CR-RC stage and one RC stage, both inverting, around vbl.
`timescale 1ns / 1ps
module shaper_model #(
    parameter real step_ns = 5.0,
    parameter real gain = 7.65,              // both stages, so the step peaks at 2 gain / e^2
    parameter real tau_ns = 470.0,           // Rd Cd = R1 C1 = R3 C3
    parameter real vbl = 0.7,
    parameter real offset_v = 0.0,
    parameter real floor_v = 0.0,
    parameter real ceiling_v = 2.14
) (
    input logic tick,
    input real in,
    output real out
);
    localparam real alpha = 1.0 - $exp(-step_ns / tau_ns);

    real input_lowpass, differentiated, stage1 = 0.0, stage2 = 0.0, level;
    bit started = 0;

    initial out = vbl + offset_v;

    always @(posedge tick) begin
        if (!started) begin
            input_lowpass = in;
            started = 1;
        end

        // STAGE 1: CR, THEN RC WITH THE GAIN
        input_lowpass = input_lowpass + (in - input_lowpass) * alpha;
        differentiated = in - input_lowpass;
        stage1 = stage1 + (gain * differentiated - stage1) * alpha;

        // STAGE 2: RC
        stage2 = stage2 + (stage1 - stage2) * alpha;

        level = vbl + offset_v + stage2;
        if (level > ceiling_v) level = ceiling_v;
        if (level < floor_v) level = floor_v;
        out <= level;
    end
endmodule
