`timescale 1ns / 1ps

module sequencer_cosim (
    input  logic [4:0]  pins_in,  // clk, rst_n, trigger, read_done, test_mode
    output logic [13:0] pins_out  // valid, read_cell, lost, pileup, sample_a, sample_b, bleed_a, bleed_b,
                                  // select_b, atest_en, csa_reset, csa_fast, strobe, tester_read_done
);

    logic [4:0] pins;
    logic       clk, rst_n;
    logic       valid, read_cell;

    // An adc_bridge gives x between its two thresholds, and a clock going 0, x, 1
    // would clock every flop twice. Each pin keeps its last known level instead.
    always @(pins_in)
        for (int i = 0; i < 5; i++)
            if (pins_in[i] === 1'b0 || pins_in[i] === 1'b1)
                pins[i] = pins_in[i];

    assign clk   = pins[4];
    assign rst_n = pins[3];

    assign pins_out[13] = valid;
    assign pins_out[12] = read_cell;

    sequencer sequencer (
        .clk       (clk),
        .rst_n     (rst_n),
        .trigger   (pins[2]),
        .read_done (pins[1]),
        .test_mode (pins[0]),
        .valid     (valid),
        .read_cell (read_cell),
        .lost      (pins_out[11]),
        .pileup    (pins_out[10]),
        .sample_a  (pins_out[9]),
        .sample_b  (pins_out[8]),
        .bleed_a   (pins_out[7]),
        .bleed_b   (pins_out[6]),
        .select_b  (pins_out[5]),
        .atest_en  (pins_out[4]),
        .csa_reset (pins_out[3]),
        .csa_fast  (pins_out[2])
    );

    // Icarus runs only one design in an ngspice process, so the tester lives here too.
    // Its read_done leaves on a pin of its own and comes back through the bridges.
    tester tester (
        .clk       (clk),
        .rst_n     (rst_n),
        .valid     (valid),
        .read_cell (read_cell),
        .strobe    (pins_out[1]),
        .read_done (pins_out[0])
    );

endmodule
