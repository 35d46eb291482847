// PMOS source follower and the atest switch.
`timescale 1ns / 1ps
module output_buffer_model #(
    parameter real gain = 0.97,
    parameter real offset_v = 0.69,
    parameter real atest_rest_v = 0.0        // pad left floating, read as ground
) (
    input real in,
    input logic atest_en,
    output real out,
    output real atest
);
    assign out = gain * in + offset_v;
    assign atest = atest_en ? out : atest_rest_v;
endmodule
