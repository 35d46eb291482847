`timescale 1ns / 1ps

module sequencer_test;

    localparam logic [1:0] TRACK = 2'b11;
    localparam logic [1:0] PEAK  = 2'b10;
    localparam logic [1:0] HOLD  = 2'b00;

    logic clk = 1'b0;
    logic rst_n;
    logic trigger   = 1'b0;
    logic read_done = 1'b0;
    logic test_mode = 1'b0;

    logic valid, read_cell, lost, pileup;
    logic sample_a, sample_b, bleed_a, bleed_b;
    logic select_b, atest_en, csa_reset, csa_fast;

    sequencer dut (.*);

    always #50 clk = !clk;

    // CHECK BOOKKEEPING
    int passed = 0;
    int failed = 0;

    task automatic check(input string name, input bit ok);
        if (ok) begin
            passed++;
            $display("PASS  %s", name);
        end else begin
            failed++;
            $display("FAIL  %s  (t = %0.2f us)", name, $realtime / 1000.0);
        end
    endtask

    function automatic logic [1:0] mode_a();
        return {sample_a, bleed_a};
    endfunction

    function automatic logic [1:0] mode_b();
        return {sample_b, bleed_b};
    endfunction

    // UNKNOWN OUTPUTS
    logic [11:0] outputs;
    logic [11:0] unknown_mask = '0;
    bit          watching = 0;
    bit          released = 0;
    int          unknown_samples = 0;

    assign outputs = {valid, read_cell, lost, pileup, sample_a, sample_b, bleed_a, bleed_b,
                      select_b, atest_en, csa_reset, csa_fast};

    always @(negedge clk)
        if (watching)
            for (int i = 0; i < 12; i++)
                if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
                    unknown_samples++;
                    if (released)
                        unknown_mask[i] = 1'b1;
                end

    // Cell B must never leave tracking or be selected in test mode
    int test_mode_escapes = 0;

    always @(negedge clk)
        if (watching && rst_n && test_mode && (mode_b() != TRACK || select_b || read_cell))
            test_mode_escapes++;

    // STIMULUS HELPERS
    // Pins change 17 ns after a rising clock edge, away from the sampling edge.
    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
        #17;
    endtask

    task automatic read(input int width = 4);
        read_done = 1'b1;
        cycles(width);
        read_done = 1'b0;
        cycles(4);
    endtask

    task automatic fire(input int width = 5);
        trigger = 1'b1;
        cycles(width);
        trigger = 1'b0;
    endtask

    realtime release_time, reset_fall, fast_fall;
    bit      peaked;

    task automatic start(input bit mode, input bit trigger_level = 1'b0);
        test_mode = mode;
        trigger   = trigger_level;
        rst_n     = 1'b0;
        #1 check("reset: csa_reset and csa_fast follow rst_n down", csa_reset && csa_fast);
        cycles(5);
        rst_n        = 1'b1;
        release_time = $realtime;
        fork
            begin @(negedge csa_reset); reset_fall = $realtime; end
            begin @(negedge csa_fast);  fast_fall  = $realtime; end
        join_none
        cycles(2505);
    endtask

    // Event to the active cell, checked for peak mode within 0.5 us and for hold after the window
    task automatic capture(input bit expect_b, input string name);
        trigger = 1'b1;
        cycles(4);
        check({name, ": peak mode within 0.4 us"}, (expect_b ? mode_b() : mode_a()) == PEAK);
        cycles(1);
        trigger = 1'b0;
        cycles(14);
        check({name, ": still peak at 1.9 us"}, (expect_b ? mode_b() : mode_a()) == PEAK);
        cycles(5);
        check({name, ": hold by 2.4 us"}, (expect_b ? mode_b() : mode_a()) == HOLD);
    endtask

    // TEST SEQUENCE
    initial begin
        rst_n = 1'bx;
        #5 rst_n = 1'b0;
        @(posedge clk);
        watching = 1;

        #1;
        check("reset: csa_reset and csa_fast high", csa_reset && csa_fast);
        check("reset: both cells track", mode_a() == TRACK && mode_b() == TRACK);
        check("reset: valid, lost, pileup low", !valid && !lost && !pileup);

        // Start-up windows
        start(1'b0);
        released = 1;
        check("start-up: csa_reset falls 9.9 to 10.0 us after rst_n",
              reset_fall - release_time >= 9900.0 && reset_fall - release_time <= 10000.0);
        check("start-up: csa_fast falls 49.9 to 50.0 us after rst_n",
              fast_fall - release_time >= 49900.0 && fast_fall - release_time <= 50000.0);
        $display("      csa_reset %0.3f us, csa_fast %0.3f us",
                 (reset_fall - release_time) / 1000.0, (fast_fall - release_time) / 1000.0);

        // Events are ignored while csa_fast is high, and until the CSA has settled at 250 us
        rst_n = 1'b0;
        cycles(5);
        rst_n = 1'b1;
        cycles(300);
        fire();
        cycles(30);
        check("start-up: trigger during fast settle ignored",
              mode_a() == TRACK && mode_b() == TRACK && !valid && !lost && !pileup);
        cycles(2000);
        fire();
        cycles(30);
        check("start-up: trigger at 233 us, before the CSA has settled, ignored",
              mode_a() == TRACK && mode_b() == TRACK && !valid && !lost && !pileup);
        cycles(200);
        check("start-up: atest_en low without test mode", !atest_en);

        // Normal events to cell A then cell B
        capture(1'b0, "event 1 to cell A");
        check("event 1: valid, cell A shown, cell B tracking",
              valid && !read_cell && !select_b && mode_b() == TRACK);
        cycles(20);
        capture(1'b1, "event 2 to cell B");
        check("event 2: cell A still shown", valid && !read_cell && !select_b && mode_a() == HOLD);

        // Both held
        fire();
        cycles(5);
        check("both held: trigger sets lost", lost && !pileup);
        check("both held: no cell leaves hold", mode_a() == HOLD && mode_b() == HOLD);

        // Readout in order
        read();
        check("read 1: cell A tracks, cell B shown",
              mode_a() == TRACK && valid && read_cell && select_b && mode_b() == HOLD);
        check("read 1: lost cleared", !lost);
        read();
        check("read 2: cell B tracks, valid low", mode_b() == TRACK && !valid);

        // Oldest held first when cell B is the older
        cycles(25);
        capture(1'b0, "event 3 to cell A");
        cycles(20);
        capture(1'b1, "event 4 to cell B");
        read();
        check("order: cell B shown after read of cell A", valid && read_cell && mode_a() == TRACK);
        cycles(25);
        capture(1'b0, "event 5 to cell A");
        check("order: cell B still shown as the oldest", valid && read_cell && select_b);
        read();
        check("order: cell A shown after read of cell B", valid && !read_cell && !select_b && mode_b() == TRACK);
        read();
        check("order: all read", !valid && mode_a() == TRACK && mode_b() == TRACK);

        // Pile-up on a peak
        cycles(25);
        fire();
        cycles(5);
        check("pileup: first event peaks in cell B", mode_b() == PEAK);
        fire();
        check("pileup: second event on the peak is not lost", !lost);
        check("pileup: cell A not taken", mode_a() == TRACK);
        cycles(15);
        check("pileup: cell B holds on the first window", mode_b() == HOLD && valid && read_cell);
        check("pileup: shown with cell B", pileup);
        read();
        check("pileup: cleared by the read", !pileup && !valid);

        // Pile-up on the second cell while the first is shown stays with the second
        cycles(25);
        capture(1'b0, "pileup order: event to cell A");
        cycles(5);
        fire();
        cycles(5);
        check("pileup order: cell B peaks", mode_b() == PEAK);
        fire();
        check("pileup order: not shown with cell A", !pileup && valid && !read_cell);
        cycles(15);
        read();
        check("pileup order: shown with cell B after cell A is read", pileup && valid && read_cell);
        read();
        check("pileup order: cleared by the read of cell B", !pileup && !valid);

        // A released cell is not available during its tracking time
        cycles(25);
        capture(1'b0, "release case cell A");
        cycles(20);
        capture(1'b1, "release case cell B");
        // The trigger goes up two cycles after read_done, so its synchronised edge
        // arrives one clock after the read has released cell A.
        read_done = 1'b1;
        cycles(2);
        trigger = 1'b1;
        cycles(2);
        read_done = 1'b0;
        peaked = 0;
        repeat (30) begin
            @(negedge clk);
            if (mode_a() == PEAK)
                peaked = 1;
        end
        check("release: trigger one clock after release never peaks cell A", !peaked);
        trigger = 1'b0;
        cycles(1);
        check("release: trigger is lost", lost && !pileup);
        check("release: cell A tracks", mode_a() == TRACK && read_cell && mode_b() == HOLD);

        // Last trigger in the tracking time is lost, the next one is captured
        read();
        cycles(25);
        capture(1'b0, "boundary: cell A");
        cycles(20);
        capture(1'b1, "boundary: cell B");
        read_done = 1'b1;
        cycles(4);
        read_done = 1'b0;
        cycles(16);
        fire();
        cycles(5);
        check("boundary: trigger 20 cycles after read_done is lost", lost && mode_a() == TRACK);
        read();
        cycles(25);
        capture(1'b0, "boundary: cell A again");
        cycles(20);
        capture(1'b1, "boundary: cell B again");
        read_done = 1'b1;
        cycles(4);
        read_done = 1'b0;
        cycles(17);
        capture(1'b0, "boundary: trigger 21 cycles after read_done is captured");
        check("boundary: nothing lost", !lost);
        read();
        read();
        check("boundary: all read", !valid);

        // Comparator already high at reset release
        start(1'b0, 1'b1);
        cycles(100);
        trigger = 1'b0;
        cycles(30);
        check("R10: trigger high at reset release gives no event",
              mode_a() == TRACK && mode_b() == TRACK && !valid && !lost && !pileup);
        capture(1'b0, "R10: first real event after that");
        read();

        // read_done while valid is low
        cycles(25);
        trigger = 1'b1;
        cycles(3);
        check("R10: cell B peaks", mode_b() == PEAK && !valid);
        read_done = 1'b1;
        cycles(2);
        trigger = 1'b0;
        cycles(3);
        read_done = 1'b0;
        cycles(1);
        check("R10: read_done with valid low keeps cell B in peak", mode_b() == PEAK);
        cycles(15);
        check("R10: cell B then holds", mode_b() == HOLD && valid && read_cell);

        read();
        check("R10: cell B read", !valid && mode_b() == TRACK);

        // read_done already high when valid rises gives no read
        cycles(25);
        trigger = 1'b1;
        cycles(3);
        read_done = 1'b1;
        trigger = 1'b0;
        cycles(5);
        check("R10: cell A peaks, read_done held high", mode_a() == PEAK && !valid);
        cycles(20);
        read_done = 1'b0;
        cycles(4);
        check("R10: a level held over the hold is not a read", mode_a() == HOLD && valid && !read_cell);

        // Short read_done pulses, each seen by exactly one clock edge
        @(posedge clk);
        #70 read_done = 1'b1;
        #60 read_done = 1'b0;
        cycles(8);
        check("R10: 60 ns read_done glitch ignored", mode_a() == HOLD && valid);
        @(posedge clk);
        #50 read_done = 1'b1;
        #100 read_done = 1'b0;
        cycles(8);
        check("R10: one-cycle read_done ignored", mode_a() == HOLD && valid);
        read(2);
        check("R10: two-cycle read_done accepted", mode_a() == TRACK && !valid);

        // Test mode
        start(1'b1);
        check("test mode: atest_en high", atest_en);
        capture(1'b0, "test mode: event to cell A");
        check("test mode: cell A shown, cell B tracking", valid && !read_cell && !select_b && mode_b() == TRACK);
        cycles(5);
        fire();
        cycles(5);
        check("test mode: trigger with cell A held is lost", lost && mode_b() == TRACK);
        read();
        check("test mode: cell A tracks, valid low", mode_a() == TRACK && !valid && !lost);
        // Here the peaking cell is also the one shown, so a read that ignored valid would release it
        cycles(25);
        trigger = 1'b1;
        cycles(3);
        check("test mode: cell A peaks again", mode_a() == PEAK && !valid && !read_cell);
        read_done = 1'b1;
        cycles(2);
        trigger = 1'b0;
        cycles(3);
        read_done = 1'b0;
        cycles(1);
        check("R10 test mode: read_done with valid low keeps cell A in peak", mode_a() == PEAK);
        cycles(15);
        check("R10 test mode: cell A then holds", mode_a() == HOLD && valid && !read_cell);
        read();
        check("test mode: cell B never used or selected", test_mode_escapes == 0);

        // Unknown outputs
        check("outputs are 0 or 1 from the first clock in reset", unknown_samples == 0);
        check("no output unknown after reset", unknown_mask == '0);
        $display("unknown_outputs = %0d", $countones(unknown_mask));
        $display("directed_failures = %0d", failed);

        // With +figures the counts are the result, as signoff takes them, and the exit status stays 0.
        if ($test$plusargs("figures"))
            $finish(0);

        if (failed != 0)
            $fatal(1, "sequencer checks failed");
        $finish(0);
    end

    // Closing line comes last, after any message of $fatal
    final
        $display("%0d passed, %0d failed", passed, failed);

    initial begin
        #5ms;
        $display("FAIL  time-out");
        failed++;
        $fatal(1, "time-out");
    end

endmodule
