// Held level of the channel model against charge, with the transfer bench's controls.
`timescale 1ns / 1ps
module model_bench;
`ifdef CHARGE_STEP_FC
    localparam int count = `CHARGE_COUNT;
`else
    localparam int count = 6;
`endif

    logic sample_a = 1, sample_b = 1, bleed_a = 1, bleed_b = 1;
    logic select_b = 0, atest_en = 0, csa_reset = 0, csa_fast = 0;
`ifdef CHARGE_STEP_FC
    real charges_fc [count];
    initial foreach (charges_fc[i]) charges_fc[i] = (i + 1) * `CHARGE_STEP_FC;
`else
    real charges_fc [count] = '{1.0, 2.0, 5.0, 10.0, 20.0, 30.0};
`endif
    real currents_na [count];
    real outs [count], atests [count], baselines [count];
    logic triggers [count];

    // CHANNELS
    // One model instance for each charge, all run side by side.
    for (genvar i = 0; i < count; i++) begin : channel
        ginger_peak_model #(
`ifdef MODEL_PARAMETERS
`include "model_parameters.svh"
`endif
        ) dut (
            .i_in_na(currents_na[i]), .v_inject(0.0), .sample_a(sample_a), .sample_b(sample_b),
            .bleed_a(bleed_a), .bleed_b(bleed_b), .select_b(select_b), .atest_en(atest_en),
            .csa_reset(csa_reset), .csa_fast(csa_fast), .out(outs[i]), .atest(atests[i]), .trigger(triggers[i]));
    end

    // CHARGE AT 2 US, 20 NS LONG
    initial begin
        foreach (currents_na[i]) currents_na[i] = 0.0;
        #2000;
        foreach (currents_na[i]) currents_na[i] = charges_fc[i] / 20e-9 * 1e-6;
        #20;
        foreach (currents_na[i]) currents_na[i] = 0.0;
    end

    // CELL A: TRACK, PEAK FROM 2.3 US, HOLD FROM 4.0 US
    initial begin
        #1900;
        foreach (outs[i]) baselines[i] = outs[i];
        #400 bleed_a = 0;
        #1700 sample_a = 0;
        #2000;
        foreach (outs[i]) $display("level %0.1f %0.6f", charges_fc[i], (outs[i] - baselines[i]) * 1e3);
        $finish;
    end
endmodule
