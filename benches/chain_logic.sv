// Logic of the channel benches: the sequencer and the slow tester, synthesised for event-driven simulation.
module chain_logic (
    input  logic clk,
    input  logic rst_n,
    input  logic trigger,
    input  logic over,
    input  logic read_done,        // the tester's read_done, back through its pad
    input  logic test_mode,
    output logic valid,
    output logic read_cell,
    output logic lost,
    output logic pileup,
    output logic overload,
    output logic sample_a,
    output logic sample_b,
    output logic bleed_a,
    output logic bleed_b,
    output logic select_b,
    output logic atest_en,
    output logic csa_reset,
    output logic csa_fast,
    output logic strobe,
    output logic tester_read_done
);

    sequencer sequencer (.*);

    tester tester (
        .clk       (clk),
        .rst_n     (rst_n),
        .valid     (valid),
        .read_cell (read_cell),
        .strobe    (strobe),
        .read_done (tester_read_done)
    );

endmodule
