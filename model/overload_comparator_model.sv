// Overload comparator on the CSA output, with trip and release levels above the CSA baseline.
`timescale 1ns / 1ps
module overload_comparator_model #(
    parameter real step_ns = 5.0,
    parameter real baseline_v = 0.334,       // CSA baseline, which the levels follow
    parameter real trip_v = 0.65,
    parameter real release_v = 0.35,
    parameter real delay_ns = 100.0
) (
    input logic tick,
    input real in,
    output logic over
);
    localparam int delay_steps = (delay_ns / step_ns) < 1.0 ? 1 : int'(delay_ns / step_ns);

    logic decision = 0;
    int waited = 0;

    initial over = 0;

    always @(posedge tick) begin
        // COMPARATOR
        if (!decision && in - baseline_v > trip_v) decision = 1;
        else if (decision && in - baseline_v < release_v) decision = 0;

        // OUTPUT DELAY
        // A decision that turns back within the delay never reaches the output.
        if (decision == over) waited = 0;
        else waited = waited + 1;
        if (waited >= delay_steps) begin
            over <= decision;
            waited = 0;
        end
    end
endmodule
