// Logic of the channel benches: the sequencer and the slow tester, synthesised for event-driven simulation.
// Its defaults start the sequencer as the chip does; benches/logic_netlist.tcl also writes settled_logic, with
// start-up windows of a few cycles, for benches whose channel starts from its settled operating point.
module chain_logic #(
    parameter int RESET_CYCLES = 100,
    parameter int FAST_CYCLES  = 500,
    parameter int ARM_CYCLES   = 2500
) (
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

    sequencer #(
        .RESET_CYCLES (RESET_CYCLES),
        .FAST_CYCLES  (FAST_CYCLES),
        .ARM_CYCLES   (ARM_CYCLES)
    ) sequencer (.*);

    tester tester (
        .clk       (clk),
        .rst_n     (rst_n),
        .valid     (valid),
        .read_cell (read_cell),
        .strobe    (strobe),
        .read_done (tester_read_done)
    );

endmodule

