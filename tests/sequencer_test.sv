`timescale 1ns / 1ps

module sequencer_test;

    localparam logic [1:0] TRACK = 2'b11;
    localparam logic [1:0] PEAK  = 2'b10;
    localparam logic [1:0] HOLD  = 2'b00;

    logic clk = 1'b0;
    logic rst_n;
    logic trigger   = 1'b0;
    logic over      = 1'b0;
    logic read_done = 1'b0;
    logic test_mode = 1'b0;

    logic valid, read_cell, lost, pileup, overload;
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
    logic [12:0] outputs;
    logic [12:0] unknown_mask = '0;
    bit          watching = 0;
    bit          released = 0;
    int          unknown_samples = 0;

    assign outputs = {valid, read_cell, lost, pileup, overload, sample_a, sample_b, bleed_a, bleed_b,
                      select_b, atest_en, csa_reset, csa_fast};

    always @(negedge clk)
        if (watching)
            for (int i = 0; i < 13; i++)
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

    // FLAG WINDOWS
    // Written out here, not read from the sequencer
    localparam int PEAK_CYCLES       = 20;
    localparam int HOLD_GUARD_CYCLES = 5;
    localparam int QUIET_CYCLES      = 40;
    localparam int RECOVER_CYCLES    = 25;
    localparam int OVER_TAIL_CYCLES  = 100;
    localparam int ARM_EDGE          = 2510;   // cycles from rst_n to an edge that is surely armed

    // CYCLE SCHEDULE
    // now counts rising clock edges. An edge "at cycle c" is the trigger's rising edge
    // as the sequencer registers it at clock edge c, three edges after the pin rises.
    // over is seen at cycle c in the same way, and a read is accepted at cycle c four
    // edges after read_done rises. The cycle where the synchronised over is first low
    // is its fall.
    int now = 0;
    int base;
    bit active_cell = 1'b0;       // the cell that takes the next event, by the rules

    always @(posedge clk)
        now++;

    task automatic at(input int cycle);
        if (cycle < now)
            check($sformatf("schedule: cycle %0d is already past", cycle), 1'b0);
        while (now < cycle)
            cycles(1);
    endtask

    task automatic edge_at(input int cycle);
        at(cycle - 3);
        trigger = 1'b1;
        fork
            begin cycles(1); trigger = 1'b0; end
        join_none
    endtask

    task automatic over_at(input int cycle, input logic level);
        at(cycle - 3);
        over = level;
    endtask

    task automatic read_at(input int cycle, input int width = 4);
        at(cycle - 4);
        read_done = 1'b1;
        fork
            begin cycles(width); read_done = 1'b0; end
        join_none
    endtask

    function automatic logic [1:0] mode_of(input bit index);
        return index ? mode_b() : mode_a();
    endfunction

    function automatic string cell_name(input bit index);
        return index ? "cell B" : "cell A";
    endfunction

    // A cell that tracks carries no flag, and the mux may show it while valid is low
    int flags_on_tracking = 0;

    always @(negedge clk)
        if (watching && released && rst_n === 1'b1 && mode_of(select_b) == TRACK && (pileup || overload))
            flags_on_tracking++;

    // Quiet for longer than every window, then checked idle
    task automatic begin_case(input string name);
        cycles(OVER_TAIL_CYCLES + 20);
        check({name, ": starts idle"},
              !valid && !lost && mode_a() == TRACK && mode_b() == TRACK && !over);
        base = now + 5;
    endtask

    // The shown cell, its flags, then an accepted read that releases it
    task automatic expect_read(input bit index, input bit piled, input bit overloaded, input string name);
        check($sformatf("%s: %s shown", name, cell_name(index)),
              valid && read_cell == index && select_b == index && mode_of(index) == HOLD);
        check($sformatf("%s: %s pileup %0d", name, cell_name(index), piled), pileup === piled);
        check($sformatf("%s: %s overload %0d", name, cell_name(index), overloaded), overload === overloaded);
        read();
        check($sformatf("%s: %s released", name, cell_name(index)), mode_of(index) == TRACK);
    endtask

    task automatic expect_idle(input string name);
        check({name, ": all read, nothing lost"},
              !valid && !lost && mode_a() == TRACK && mode_b() == TRACK);
    endtask

    // TWO EDGES
    // The first edge puts the active cell into peak. The second, spacing cycles later,
    // either piles on the peak, is taken by the other cell or is lost.
    typedef enum int {PILES, TAKEN, LOST} outcome_t;

    task automatic pair(input string name, input int spacing, input outcome_t outcome,
                        input bit first_piled, input bit second_piled);
        bit first;
        bit second;
        first  = active_cell;
        second = test_mode ? 1'b0 : !first;
        begin_case(name);
        edge_at(base);
        at(base + 1);
        check({name, ": first edge peaks ", cell_name(first)},
              mode_of(first) == PEAK && (test_mode || mode_of(second) == TRACK));
        edge_at(base + spacing);
        at(base + spacing + 1);
        case (outcome)
            PILES: check({name, ": second edge piles and takes no cell"},
                         !lost && mode_of(first) != TRACK && (test_mode || mode_of(second) == TRACK));
            TAKEN: check({name, ": second edge peaks ", cell_name(second)},
                         !lost && mode_of(first) == HOLD && mode_of(second) == PEAK);
            LOST:  check({name, ": second edge lost"},
                         lost && mode_of(first) == HOLD && (test_mode || mode_of(second) != PEAK));
        endcase
        at(base + spacing + PEAK_CYCLES + 1);
        expect_read(first, first_piled, 1'b0, name);
        if (!test_mode)
            active_cell = !active_cell;
        if (outcome == TAKEN) begin
            expect_read(second, second_piled, 1'b0, name);
            active_cell = !active_cell;
        end
        expect_idle(name);
    endtask

    // QUIET AFTER AN EDGE THAT TOOK NO CELL
    // An edge piles on a peak, or finds every cell held and is lost, and the next edge
    // comes spacing cycles after it, when a cell is free.
    task automatic quiet_after_piled(input string name, input int spacing, input bit third_piled);
        bit first;
        bit third;
        first = active_cell;
        third = test_mode ? 1'b0 : !first;
        begin_case(name);
        edge_at(base);
        edge_at(base + 10);
        // In test mode the only cell is read early, to be free in time
        if (test_mode) begin
            read_at(base + PEAK_CYCLES + 2);
            at(base + PEAK_CYCLES + 1);
            check({name, ": cell A holds with pileup"}, valid && pileup && !read_cell);
        end
        edge_at(base + 10 + spacing);
        at(base + 10 + spacing + 1);
        check({name, ": third edge peaks ", cell_name(third)}, mode_of(third) == PEAK && !lost);
        at(base + 10 + spacing + PEAK_CYCLES + 1);
        // Two holds leave the active cell where it was
        if (!test_mode)
            expect_read(first, 1'b1, 1'b0, name);
        expect_read(third, third_piled, 1'b0, name);
        expect_idle(name);
    endtask

    task automatic quiet_after_lost(input string name, input int spacing, input bit third_piled);
        bit first;
        bit second;
        int lost_edge;
        first  = active_cell;
        second = test_mode ? 1'b0 : !first;
        begin_case(name);
        edge_at(base);
        if (!test_mode)
            edge_at(base + QUIET_CYCLES + 5);
        lost_edge = test_mode ? base + PEAK_CYCLES + HOLD_GUARD_CYCLES + 5
                              : base + QUIET_CYCLES + 5 + PEAK_CYCLES + 5;
        edge_at(lost_edge);
        at(lost_edge + 1);
        check({name, ": second edge lost"}, lost);
        read_at(lost_edge + 5);
        at(lost_edge + 6);
        check({name, ": read clears lost"}, !lost && mode_of(first) == TRACK);
        edge_at(lost_edge + spacing);
        at(lost_edge + spacing + 1);
        check({name, ": next edge peaks ", cell_name(first)}, mode_of(first) == PEAK && !lost);
        if (!test_mode) begin
            expect_read(second, 1'b0, 1'b0, name);
            active_cell = !active_cell;
        end
        at(lost_edge + spacing + PEAK_CYCLES + 1);
        expect_read(first, third_piled, 1'b0, name);
        expect_idle(name);
    endtask

    // RECOVERY
    // The first cell is read at a known cycle, and one edge comes delay cycles later.
    // In normal mode the second cell holds an event meanwhile.
    task automatic recover(input string name, input int delay, input bit taken);
        bit first;
        bit second;
        int release_cycle;
        first  = active_cell;
        second = !first;
        begin_case(name);
        edge_at(base);
        if (!test_mode)
            edge_at(base + QUIET_CYCLES + 5);
        release_cycle = base + 2 * QUIET_CYCLES + 10;
        read_at(release_cycle);
        at(release_cycle + 1);
        check({name, ": released at the read"}, mode_of(first) == TRACK && !lost);
        edge_at(release_cycle + delay);
        at(release_cycle + delay + 1);
        if (taken)
            check({name, ": edge taken by ", cell_name(first)}, mode_of(first) == PEAK && !lost);
        else
            check({name, ": edge lost"}, mode_of(first) == TRACK && lost);
        at(release_cycle + delay + 3);
        if (!taken)
            check({name, ": ", cell_name(first), " keeps tracking"}, mode_of(first) == TRACK);
        if (!test_mode)
            expect_read(second, 1'b0, 1'b0, name);

        // In test mode nothing is held, so the read_done is ignored and lost stays
        if (!taken && test_mode) begin
            read_at(release_cycle + delay + 10);
            at(release_cycle + delay + 16);
            check({name, ": lost stays through a read_done with valid low"}, lost && !valid);
            edge_at(release_cycle + delay + QUIET_CYCLES + 10);
            at(release_cycle + delay + QUIET_CYCLES + PEAK_CYCLES + 11);
            check({name, ": lost still set with the next event"}, lost);
            expect_read(first, 1'b0, 1'b0, name);
        end

        if (taken) begin
            at(release_cycle + delay + PEAK_CYCLES + 1);
            expect_read(first, 1'b0, 1'b0, name);
            if (!test_mode)
                active_cell = !active_cell;
        end
        expect_idle(name);
    endtask

    // OVERLOAD
    // over is seen high from rise to the cycle before fall, about one edge at the
    // case's base, and the cell that takes the edge is read.
    task automatic over_case(input string name, input int rise, input int fall, input bit overloaded);
        bit taker;
        taker = active_cell;
        begin_case(name);
        base = base + OVER_TAIL_CYCLES + 30;
        fork
            begin
                over_at(base + rise, 1'b1);
                over_at(base + fall, 1'b0);
            end
            edge_at(base);
        join
        at(base + PEAK_CYCLES + 1);
        check({name, ": ", cell_name(taker), " holds"}, mode_of(taker) == HOLD);
        expect_read(taker, 1'b0, overloaded, name);
        if (!test_mode)
            active_cell = !active_cell;
        expect_idle(name);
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
        check("reset: valid, lost, pileup, overload low", !valid && !lost && !pileup && !overload);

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
        cycles(RECOVER_CYCLES - 4);
        fire();
        cycles(5);
        check("boundary: trigger RECOVER_CYCLES after read_done is lost", lost && mode_a() == TRACK);
        read();
        cycles(25);
        capture(1'b0, "boundary: cell A again");
        cycles(20);
        capture(1'b1, "boundary: cell B again");
        read_done = 1'b1;
        cycles(4);
        read_done = 1'b0;
        cycles(RECOVER_CYCLES - 3);
        capture(1'b0, "boundary: trigger RECOVER_CYCLES + 1 after read_done is captured");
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

        // FLAG WINDOWS
        // A trigger that is not armed is no edge, so it starts no QUIET window
        test_mode = 1'b0;
        rst_n = 1'b0;
        cycles(5);
        rst_n = 1'b1;
        active_cell = 1'b0;
        base = now;
        edge_at(base + ARM_EDGE - 30);
        edge_at(base + ARM_EDGE);
        at(base + ARM_EDGE + 1);
        check("QUIET: first edge after arming peaks cell A", mode_a() == PEAK && mode_b() == TRACK);
        at(base + ARM_EDGE + PEAK_CYCLES + 1);
        expect_read(1'b0, 1'b0, 1'b0, "QUIET: first edge after arming, 30 cycles after an unarmed trigger");
        active_cell = 1'b1;

        // Peak window
        pair("peak window: d = PEAK_CYCLES - 1", PEAK_CYCLES - 1, PILES, 1'b1, 1'b0);
        pair("peak window: d = PEAK_CYCLES", PEAK_CYCLES, TAKEN, 1'b1, 1'b1);

        // HOLD_GUARD, where the second edge also falls in QUIET
        pair("HOLD_GUARD: g = HOLD_GUARD_CYCLES - 1", PEAK_CYCLES + HOLD_GUARD_CYCLES - 1, TAKEN, 1'b1, 1'b1);
        pair("HOLD_GUARD: g = HOLD_GUARD_CYCLES", PEAK_CYCLES + HOLD_GUARD_CYCLES, TAKEN, 1'b0, 1'b1);

        // A cell read inside the guard no longer holds, so the edge leaves it unmarked
        begin_case("HOLD_GUARD: cell read before the edge");
        edge_at(base);
        read_at(base + PEAK_CYCLES + 2);
        edge_at(base + PEAK_CYCLES + HOLD_GUARD_CYCLES - 1);
        at(base + PEAK_CYCLES + HOLD_GUARD_CYCLES);
        check("HOLD_GUARD: cell read before the edge: released cell shown without flags",
              !valid && mode_of(active_cell) == TRACK && !pileup && !overload);
        check("HOLD_GUARD: cell read before the edge: other cell peaks", mode_of(!active_cell) == PEAK);
        at(base + 2 * PEAK_CYCLES + HOLD_GUARD_CYCLES);
        expect_read(!active_cell, 1'b1, 1'b0, "HOLD_GUARD: cell read before the edge");
        expect_idle("HOLD_GUARD: cell read before the edge");

        // QUIET
        pair("QUIET: spacing QUIET_CYCLES - 1", QUIET_CYCLES - 1, TAKEN, 1'b0, 1'b1);
        pair("QUIET: spacing QUIET_CYCLES", QUIET_CYCLES, TAKEN, 1'b0, 1'b0);
        quiet_after_piled("QUIET: QUIET_CYCLES - 1 after a piled edge", QUIET_CYCLES - 1, 1'b1);
        quiet_after_piled("QUIET: QUIET_CYCLES after a piled edge", QUIET_CYCLES, 1'b0);
        quiet_after_lost("QUIET: QUIET_CYCLES - 1 after a lost edge", QUIET_CYCLES - 1, 1'b1);
        quiet_after_lost("QUIET: QUIET_CYCLES after a lost edge", QUIET_CYCLES, 1'b0);

        // RECOVER_CYCLES
        recover("RECOVER: edge RECOVER_CYCLES - 1 after a release", RECOVER_CYCLES - 1, 1'b0);
        recover("RECOVER: edge RECOVER_CYCLES after a release", RECOVER_CYCLES, 1'b1);

        // Around read_done
        // An edge in the cycle of a read finds the released cell recovering and the
        // other holding, so lost is set again after the read clears it.
        begin_case("read: edge in the cycle of the read, other cell holding");
        edge_at(base);
        edge_at(base + QUIET_CYCLES + 5);
        read_at(base + 2 * QUIET_CYCLES + 10);
        edge_at(base + 2 * QUIET_CYCLES + 10);
        at(base + 2 * QUIET_CYCLES + 11);
        check("read: edge in the cycle of the read: lost, released cell tracks",
              lost && mode_of(active_cell) == TRACK && mode_of(!active_cell) == HOLD);
        at(base + 2 * QUIET_CYCLES + 13);
        check("read: edge in the cycle of the read: released cell never peaks", mode_of(active_cell) == TRACK);
        expect_read(!active_cell, 1'b0, 1'b0, "read: edge in the cycle of the read");
        expect_idle("read: edge in the cycle of the read");

        begin_case("read: edge in the cycle of the read, other cell free");
        edge_at(base);
        read_at(base + QUIET_CYCLES + 10);
        edge_at(base + QUIET_CYCLES + 10);
        at(base + QUIET_CYCLES + 11);
        check("read: edge in the cycle of the read, other cell free: taken, nothing lost",
              !lost && mode_of(active_cell) == TRACK && mode_of(!active_cell) == PEAK);
        at(base + QUIET_CYCLES + PEAK_CYCLES + 11);
        expect_read(!active_cell, 1'b0, 1'b0, "read: edge in the cycle of the read, other cell free");
        expect_idle("read: edge in the cycle of the read, other cell free");

        begin_case("read: one-cycle read_done");
        edge_at(base);
        read_at(base + PEAK_CYCLES + 5, 1);
        at(base + PEAK_CYCLES + 10);
        check("read: one-cycle read_done ignored", valid && mode_of(active_cell) == HOLD);
        expect_read(active_cell, 1'b0, 1'b0, "read: one-cycle read_done");
        active_cell = !active_cell;
        expect_idle("read: one-cycle read_done");

        begin_case("read: read_done while valid is low");
        edge_at(base);
        read_at(base + 10);
        at(base + 15);
        check("read: read_done while valid is low keeps the cell in peak", !valid && mode_of(active_cell) == PEAK);
        at(base + PEAK_CYCLES + 1);
        expect_read(active_cell, 1'b0, 1'b0, "read: read_done while valid is low");
        active_cell = !active_cell;
        expect_idle("read: read_done while valid is low");

        // Overload
        over_case("overload: over high before the edge", -5, 3, 1'b1);
        over_case("overload: over rising in the peak window", PEAK_CYCLES / 2, PEAK_CYCLES / 2 + 2, 1'b1);
        over_case("overload: over rising in the hold cycle", PEAK_CYCLES, PEAK_CYCLES + 2, 1'b1);
        over_case("overload: over rising one cycle after the hold", PEAK_CYCLES + 1, PEAK_CYCLES + 3, 1'b0);
        over_case("overload: over falling OVER_TAIL_CYCLES - 1 before the edge",
                  -OVER_TAIL_CYCLES - 20, -(OVER_TAIL_CYCLES - 1), 1'b1);
        over_case("overload: over falling OVER_TAIL_CYCLES before the edge",
                  -OVER_TAIL_CYCLES - 20, -OVER_TAIL_CYCLES, 1'b0);

        // Only the peaking cell is marked, not the one that holds
        begin_case("overload: over during the second cell's peak");
        edge_at(base);
        edge_at(base + QUIET_CYCLES + 10);
        over_at(base + QUIET_CYCLES + 20, 1'b1);
        over_at(base + QUIET_CYCLES + 22, 1'b0);
        at(base + QUIET_CYCLES + PEAK_CYCLES + 11);
        expect_read(active_cell, 1'b0, 1'b0, "overload: over during the second cell's peak");
        expect_read(!active_cell, 1'b0, 1'b1, "overload: over during the second cell's peak");
        expect_idle("overload: over during the second cell's peak");

        // The mark leaves with the read and does not come back with the next event
        begin_case("overload: cleared by the read");
        over_at(base - 2, 1'b1);
        edge_at(base);
        over_at(base + 3, 1'b0);
        edge_at(base + OVER_TAIL_CYCLES + 50);
        at(base + OVER_TAIL_CYCLES + PEAK_CYCLES + 51);
        expect_read(active_cell, 1'b0, 1'b1, "overload: cleared by the read");
        check("overload: cleared by the read: the next cell shown unmarked", valid && !overload);
        expect_read(!active_cell, 1'b0, 1'b0, "overload: cleared by the read");
        edge_at(now + RECOVER_CYCLES + 10);
        at(now + PEAK_CYCLES + 4);
        expect_read(active_cell, 1'b0, 1'b0, "overload: cleared by the read, next event on the same cell");
        active_cell = !active_cell;
        expect_idle("overload: cleared by the read");

        check("no flag shown on a tracking cell", flags_on_tracking == 0);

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

        // FLAG WINDOWS IN TEST MODE
        // Cell A is the only cell, so an edge while it holds is lost
        cycles(OVER_TAIL_CYCLES);
        active_cell = 1'b0;
        pair("test mode, peak window: d = PEAK_CYCLES - 1", PEAK_CYCLES - 1, PILES, 1'b1, 1'b0);
        pair("test mode, peak window: d = PEAK_CYCLES", PEAK_CYCLES, LOST, 1'b1, 1'b0);
        pair("test mode, HOLD_GUARD: g = HOLD_GUARD_CYCLES - 1", PEAK_CYCLES + HOLD_GUARD_CYCLES - 1, LOST, 1'b1, 1'b0);
        pair("test mode, HOLD_GUARD: g = HOLD_GUARD_CYCLES", PEAK_CYCLES + HOLD_GUARD_CYCLES, LOST, 1'b0, 1'b0);
        quiet_after_piled("test mode, QUIET: QUIET_CYCLES - 1 after a piled edge", QUIET_CYCLES - 1, 1'b1);
        quiet_after_piled("test mode, QUIET: QUIET_CYCLES after a piled edge", QUIET_CYCLES, 1'b0);
        quiet_after_lost("test mode, QUIET: QUIET_CYCLES - 1 after a lost edge", QUIET_CYCLES - 1, 1'b1);
        quiet_after_lost("test mode, QUIET: QUIET_CYCLES after a lost edge", QUIET_CYCLES, 1'b0);
        recover("test mode, RECOVER: edge RECOVER_CYCLES - 1 after a release", RECOVER_CYCLES - 1, 1'b0);
        recover("test mode, RECOVER: edge RECOVER_CYCLES after a release", RECOVER_CYCLES, 1'b1);

        begin_case("test mode, read: edge in the cycle of the read");
        edge_at(base);
        read_at(base + QUIET_CYCLES + 10);
        edge_at(base + QUIET_CYCLES + 10);
        at(base + QUIET_CYCLES + 13);
        check("test mode, read: edge in the cycle of the read: lost, cell A tracks",
              lost && !valid && mode_a() == TRACK);
        edge_at(base + 2 * QUIET_CYCLES + 20);
        at(base + 2 * QUIET_CYCLES + PEAK_CYCLES + 21);
        expect_read(1'b0, 1'b0, 1'b0, "test mode, read: edge in the cycle of the read, next event");
        expect_idle("test mode, read: edge in the cycle of the read");

        over_case("test mode, overload: over high before the edge", -5, 3, 1'b1);
        over_case("test mode, overload: over rising in the peak window", PEAK_CYCLES / 2, PEAK_CYCLES / 2 + 2, 1'b1);
        over_case("test mode, overload: over rising in the hold cycle", PEAK_CYCLES, PEAK_CYCLES + 2, 1'b1);
        over_case("test mode, overload: over rising one cycle after the hold", PEAK_CYCLES + 1, PEAK_CYCLES + 3, 1'b0);
        over_case("test mode, overload: over falling OVER_TAIL_CYCLES - 1 before the edge",
                  -OVER_TAIL_CYCLES - 20, -(OVER_TAIL_CYCLES - 1), 1'b1);
        over_case("test mode, overload: over falling OVER_TAIL_CYCLES before the edge",
                  -OVER_TAIL_CYCLES - 20, -OVER_TAIL_CYCLES, 1'b0);
        check("test mode, flags: cell B never used or selected", test_mode_escapes == 0);
        check("test mode, flags: no flag shown on a tracking cell", flags_on_tracking == 0);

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
        #20ms;
        $display("FAIL  time-out");
        failed++;
        $fatal(1, "time-out");
    end

endmodule
