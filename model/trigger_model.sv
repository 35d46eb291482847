// Fast CR-RC stage on the CSA output and the trigger comparator with hysteresis.
`timescale 1ns / 1ps
module trigger_model #(
    parameter real step_ns = 5.0,
    parameter real gain = 6.0,               // inverting, so the step dips by gain / e
    parameter real tau_ns = 100.0,
    parameter real vbl = 0.7,
    parameter real offset_v = -0.7e-3,       // fast stage baseline against vbl
    parameter real floor_v = 0.014,
    parameter real threshold_v = 11e-3,      // vth below vbl
    parameter real hysteresis_v = 1e-3,
    parameter real delay_ns = 38.0           // comparator and output stage
) (
    input logic tick,
    input real in,
    output logic trigger
);
    localparam real alpha = 1.0 - $exp(-step_ns / tau_ns);
    localparam int delay_steps = (delay_ns / step_ns) < 1.0 ? 1 : int'(delay_ns / step_ns);

    real input_lowpass, differentiated, stage = 0.0, fast;
    logic decision = 0;
    logic [255:0] history = '0;
    bit started = 0;

    initial trigger = 0;

    always @(posedge tick) begin
        if (!started) begin
            input_lowpass = in;
            started = 1;
        end

        // FAST CR-RC
        input_lowpass = input_lowpass + (in - input_lowpass) * alpha;
        differentiated = in - input_lowpass;
        stage = stage + (gain * differentiated - stage) * alpha;
        fast = vbl + offset_v - stage;
        if (fast < floor_v) fast = floor_v;

        // COMPARATOR
        // It trips when the fast stage falls below vth and releases hysteresis_v above it.
        if (!decision && fast < vbl - threshold_v) decision = 1;
        else if (decision && fast > vbl - threshold_v + hysteresis_v) decision = 0;
        history = {history[254:0], decision};
        trigger <= history[delay_steps - 1];
    end
endmodule
