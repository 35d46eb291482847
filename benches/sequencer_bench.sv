`timescale 1ns / 1ps

module sequencer_bench;

    localparam real  ARM_NS       = 250_000.0;  // the sequencer takes events from here after rst_n
    localparam real  CAPTURE_NS   = 1_000.0;    // an event starts a peak within this time
    // A second event this soon after the first falls on its peak, this late finds the slot held. Between
    // the two the outcome depends on the trigger's delay, so the random streams leave that span out.
    localparam real  PILE_FROM_NS = 1_200.0;    // the trigger resolves two edges from here
    localparam real  PILE_TO_NS   = 1_600.0;
    localparam real  AFTER_NS     = 3_200.0;
    localparam real  TOLERANCE_MV = 3.0;        // readout tolerance, plus TOLERANCE_SHARE of the level
    localparam real  TOLERANCE_SHARE = 0.02;
    localparam real  SHAPER_TAU_NS = 490.0;     // each of the CR-RC2 time constants, for the tails
    localparam int   MAX_EVENTS   = 4096;

    // PINS
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic test_mode = 1'b0;
    logic stray_read = 1'b0;    // read_done pulses that the tester does not give
    real  i_in_na = 0.0;
    real  v_inject = 0.0;

    logic trigger, valid, read_cell, lost, pileup;
    logic sample_a, sample_b, bleed_a, bleed_b, select_b, atest_en, csa_reset, csa_fast;
    logic strobe, tester_read_done, read_done;
    real  out, atest;

    always #50 clk = !clk;

    assign read_done = tester_read_done | stray_read;

    sequencer dut (
        .clk, .rst_n, .trigger, .read_done, .test_mode, .valid, .read_cell, .lost, .pileup,
        .sample_a, .sample_b, .bleed_a, .bleed_b, .select_b, .atest_en, .csa_reset, .csa_fast
    );

    ginger_peak_model channel (
        .i_in_na, .v_inject, .sample_a, .sample_b, .bleed_a, .bleed_b, .select_b, .atest_en,
        .csa_reset, .csa_fast, .out, .atest, .trigger
    );

    tester tester (.clk, .rst_n, .valid, .read_cell, .strobe, .read_done(tester_read_done));

`ifndef RECORD
    // REFERENCE CHANNEL
    // A second model instance with ideal controls: track, peak from 0.3 us after the event, hold from 3 us.
    // Its held level sets the expected gain, so a sequencer that holds too early or too late reads wrong.
    logic reference_sample = 1'b1;
    logic reference_bleed = 1'b1;
    real  reference_in_na = 0.0;
    real  reference_out, reference_atest;
    logic reference_trigger;

    ginger_peak_model reference (
        .i_in_na(reference_in_na), .v_inject(0.0), .sample_a(reference_sample), .sample_b(1'b1),
        .bleed_a(reference_bleed), .bleed_b(1'b1), .select_b(1'b0), .atest_en(1'b0), .csa_reset(1'b0),
        .csa_fast(1'b0), .out(reference_out), .atest(reference_atest), .trigger(reference_trigger)
    );
`endif

    real gain_mv_per_fc;
    real baseline;
    bit  calibrating = 1'b0;    // the readout sets the gain from a lone 20 fC event
    real last_level_mv;

    // FAILURES
    int failures = 0;

    task automatic fail(input string text);
        failures++;
        $display("FAIL  %0.3f us  %s", $realtime / 1000.0, text);
    endtask

    // EVENT RECORD
    // state of each event: what has become of it
    localparam int PENDING  = 0;  // not yet captured or flagged
    localparam int CAPTURED = 1;  // peak started in a cell
    localparam int READ     = 2;  // read at its level
    localparam int PILED    = 3;  // fell on a peak; needs pileup with that cell's readout
    localparam int FLAGGED  = 4;  // lost, and lost was shown at the next readout
    localparam int EXCUSED  = 5;  // before the sequencer takes events, or dropped by a reset
    localparam int MISSED   = 6;  // neither read nor flagged
    localparam int WRONG    = 7;  // read, and its level is wrong with no flag
    localparam int MERGED   = 8;  // came while the trigger was still high, so it gave no edge

    real event_time   [MAX_EVENTS];
    real event_charge [MAX_EVENTS];
    int  event_state  [MAX_EVENTS];
    int  event_count = 0;
    real armed_from = 1.0e18;


    // CELL RECORD
    // per cell: the event it captured, how many events fell on its peak, and its capture order
    int  cell_event   [2] = '{-1, -1};
    int  cell_piles   [2] = '{0, 0};
    int  cell_order   [2] = '{0, 0};
    real peak_from    [2];
    real hold_from    [2];
    int  capture_serial = 0;
    int  read_serial = 0;

    function automatic bit in_peak(input int slot);
        return slot == 0 ? (sample_a && !bleed_a) : (sample_b && !bleed_b);
    endfunction

    // SIGNAL SOURCES
    int piled_on [MAX_EVENTS];

    task automatic record_event(input real charge_fc);
        if (event_count == MAX_EVENTS) $fatal(1, "event record full");
        event_time[event_count]   = $realtime;
        event_charge[event_count] = charge_fc;
        event_state[event_count]  = $realtime < armed_from ? EXCUSED : PENDING;
        if (event_state[event_count] == PENDING && trigger) begin
            fail($sformatf("event %0d (%0.1f fC) came while the trigger was high and merged with the pulse before",
                           event_count, charge_fc));
            event_state[event_count] = MERGED;
        end
        for (int slot = 0; slot < 2; slot++)
            if (in_peak(slot) && event_state[event_count] == PENDING) begin
                event_state[event_count] = PILED;
                piled_on[event_count] = slot;
                cell_piles[slot]++;
            end
        event_count++;
    endtask

    // A 20 ns current pulse, as the transistor benches give it: 50 nA a femtocoulomb.
    task automatic deposit(input real charge_fc);
        record_event(charge_fc);
        i_in_na = 50.0 * charge_fc;
        #20 i_in_na = 0.0;
    endtask

    // The tester's step on inject: -20 mV a femtocoulomb through Cinj.
    task automatic inject(input real charge_fc);
        record_event(charge_fc);
        v_inject = v_inject - 0.020 * charge_fc;
    endtask

    // CAPTURES
    // A cell that enters peak mode takes the first pending event of the last microsecond. An event that
    // seemed to fall on the other cell's peak, but whose trigger edge came after that cell's hold, is
    // taken too.
    task automatic capture(input int slot);
        int taken;
        taken = -1;
        for (int index = event_count - 1; index >= 0; index--) begin
            if ($realtime - event_time[index] > CAPTURE_NS) break;
            if (event_state[index] == PENDING) taken = index;
        end
        if (taken < 0 && event_count > 0 && event_state[event_count - 1] == PILED &&
            piled_on[event_count - 1] != slot && $realtime - event_time[event_count - 1] <= CAPTURE_NS) begin
            taken = event_count - 1;
            cell_piles[piled_on[taken]]--;
        end
        if (taken < 0)
            fail($sformatf("cell %s entered peak mode with no event", slot ? "B" : "A"));
        else
            event_state[taken] = CAPTURED;
        cell_event[slot] = taken;
        cell_piles[slot] = 0;
        cell_order[slot] = ++capture_serial;
        peak_from[slot] = $realtime;
    endtask

    always @(negedge bleed_a) if (sample_a && rst_n) capture(0);
    always @(negedge bleed_b) if (sample_b && rst_n) capture(1);
    always @(negedge sample_a) hold_from[0] = $realtime;
    always @(negedge sample_b) hold_from[1] = $realtime;

    // Level that a cell holds for its event: the largest sum of the CR-RC2 pulses of that event and the ones
    // before it, between the start of its peak mode and its hold. A pulse at time t after its event, against
    // its peak at 2 tau, is (t / 2 tau)^2 exp(2 - t / tau).
    function automatic real pulse(input real since_ns);
        if (since_ns <= 0.0) return 0.0;
        return (since_ns / (2.0 * SHAPER_TAU_NS)) ** 2 * $exp(2.0 - since_ns / SHAPER_TAU_NS);
    endfunction

    function automatic real expected_level_mv(input int last, input real from_ns, input real to_ns);
        real best;
        best = 0.0;
        for (real at_ns = from_ns; at_ns <= to_ns; at_ns += 10.0) begin
            real sum;
            sum = 0.0;
            for (int index = last; index >= 0; index--) begin
                if (at_ns - event_time[index] > 20.0 * SHAPER_TAU_NS) break;
                sum += gain_mv_per_fc * event_charge[index] * pulse(at_ns - event_time[index]);
            end
            if (sum > best) best = sum;
        end
        return best;
    endfunction

    // READOUTS
    // The tester samples out, the cell and the flags in the middle of its strobe.
    task automatic readout;
        int  slot;
        int  index;
        real level_mv;
        real expected_mv;
        slot = read_cell;
        level_mv = (out - baseline) * 1000.0;
        last_level_mv = level_mv;
        if (calibrating) begin
            gain_mv_per_fc = level_mv / 20.0;
            event_state[cell_event[slot]] = EXCUSED;
            cell_event[slot] = -1;
            return;
        end
        if (test_mode && (atest - out > 0.5e-3 || out - atest > 0.5e-3))
            fail($sformatf("atest %0.2f mV from out in test mode", (atest - out) * 1000.0));
        if (test_mode && slot != 0)
            fail("cell B read in test mode");

        // lost: every pending event so far is excused by the flag, and must be, without it
        for (index = 0; index < event_count; index++)
            if (event_state[index] == PENDING && $realtime - event_time[index] > CAPTURE_NS) begin
                if (lost) begin
                    event_state[index] = FLAGGED;
                end else begin
                    fail($sformatf("event %0d (%0.1f fC at %0.3f us) neither read nor flagged",
                                   index, event_charge[index], event_time[index] / 1000.0));
                    event_state[index] = MISSED;
                end
            end

        index = cell_event[slot];
        if (index < 0) begin
            fail($sformatf("readout of cell %s, which holds no event (%0.1f mV)", slot ? "B" : "A", level_mv));
        end else begin
            if (cell_order[slot] <= read_serial)
                fail($sformatf("cell %s read twice", slot ? "B" : "A"));
            if (cell_order[!slot] > read_serial && cell_order[!slot] < cell_order[slot] && cell_event[!slot] >= 0)
                fail($sformatf("cell %s read before the older cell", slot ? "B" : "A"));
            read_serial = cell_order[slot];
            expected_mv = expected_level_mv(index, peak_from[slot], hold_from[slot]);
            if (cell_piles[slot] > 0) begin
                if (!pileup)
                    fail($sformatf("piled level of cell %s (%0.1f mV) shown without pileup", slot ? "B" : "A",
                                   level_mv));
                event_state[index] = PILED;
            end else begin
                if (pileup)
                    fail($sformatf("pileup shown with the clean event of cell %s", slot ? "B" : "A"));
                event_state[index] = READ;
                if (level_mv - expected_mv > TOLERANCE_MV + TOLERANCE_SHARE * expected_mv ||
                    expected_mv - level_mv > TOLERANCE_MV + TOLERANCE_SHARE * expected_mv) begin
                    fail($sformatf("event %0d (%0.1f fC) read %0.1f mV, %0.1f mV expected", index,
                                   event_charge[index], level_mv, expected_mv));
                    event_state[index] = WRONG;
                end
            end
            cell_event[slot] = -1;
        end
    endtask

    always @(posedge strobe) begin
        repeat (2) @(posedge clk);
        #1 readout;
    end

    // CASE CONTROL
    // Waits until every held cell is read and the tester is idle.
    // A channel that is not back at rest 200 us after the last event fails the case.
    task automatic drain;
        int waited;
        waited = 0;
        #1000;
        while (valid || strobe || tester_read_done || !(sample_a && bleed_a && sample_b && bleed_b)) begin
            if (waited == 200) begin
                fail("the cells are not back to tracking 200 us after the last event");
                break;
            end
            #1000 waited++;
        end
        #3000;
    endtask

    // Waits for a rising edge of the signal chosen, at most 100 us.
    task automatic await_rise(input int which);
        fork : wait_or_give_up
            begin
                case (which)
                    0: @(posedge valid);
                    default: @(posedge sample_a or posedge sample_b);
                endcase
                disable wait_or_give_up;
            end
            begin
                #100_000;
                fail(which == 0 ? "valid never rose" : "no cell was released");
                disable wait_or_give_up;
            end
        join
    endtask

    task automatic power_up(input bit mode);
        test_mode = mode;
        rst_n = 1'b0;
        #1000 rst_n = 1'b1;
        armed_from = $realtime + ARM_NS;
        for (int slot = 0; slot < 2; slot++) begin
            if (cell_event[slot] >= 0 && event_state[cell_event[slot]] == CAPTURED)
                event_state[cell_event[slot]] = EXCUSED;
            cell_event[slot] = -1;
        end
        #(ARM_NS + 20_000.0);
        baseline = out;
    endtask

    // Every event must by now be read or flagged.
    task automatic settle_accounts(input string name);
        drain;
        for (int index = 0; index < event_count; index++)
            if (event_state[index] == PENDING || event_state[index] == CAPTURED) begin
                if (event_state[index] == PENDING && lost) begin
                    event_state[index] = FLAGGED;
                end else begin
                    fail($sformatf("%s: event %0d (%0.1f fC at %0.3f us) neither read nor flagged", name, index,
                                   event_charge[index], event_time[index] / 1000.0));
                    event_state[index] = MISSED;
                end
            end
    endtask

    // RANDOM STREAMS
    // Clusters of one to four events with 1 to 10 fC each, a third of them on the peak before, the rest 3.2
    // to 8 us after it. The gap after a cluster is long enough for the Krummenacher return, so the mean
    // signal current stays under its constant return current.
    int random_state;

    function automatic real uniform(input real low, input real high);
        return low + (high - low) * ($unsigned($random(random_state)) % 10_000) / 10_000.0;
    endfunction

    task automatic random_stream(input int seed, input int clusters);
        int size;
        random_state = seed;
        for (int cluster = 0; cluster < clusters; cluster++) begin
            size = 1 + int'(uniform(0.0, 3.99));
            for (int member = 0; member < size; member++) begin
                deposit(uniform(1.0, 10.0));
                if (member < size - 1) begin
                    if (uniform(0.0, 1.0) < 1.0 / 3.0) #(uniform(PILE_FROM_NS, PILE_TO_NS));
                    else #(uniform(AFTER_NS, 8_000.0));
                end
            end
            #(uniform(300_000.0, 400_000.0));
        end
    endtask

    // SUMMARY
    task automatic summary;
        int count [9] = '{0, 0, 0, 0, 0, 0, 0, 0, 0};
        for (int index = 0; index < event_count; index++) count[event_state[index]]++;
        $display("# %0.2f ms simulated, %0d events: %0d read, %0d piled and flagged, %0d lost and flagged,",
                 $realtime / 1.0e6, event_count, count[READ], count[PILED], count[FLAGGED]);
        $display("# %0d read wrong without a flag, %0d merged into the pulse before, %0d neither read nor flagged,",
                 count[WRONG], count[MERGED], count[MISSED]);
        $display("# %0d outside the sequence", count[EXCUSED]);
    endtask

    // SEQUENCE
`ifndef RECORD
    initial begin
        real reference_base;
        // gain from the reference channel: 20 fC with ideal controls
        #50_000 reference_base = reference_out;
        reference_in_na = 1000.0;
        #20 reference_in_na = 0.0;
        #280 reference_bleed = 1'b0;
        #2_700 reference_sample = 1'b0;
        #2_000;
        gain_mv_per_fc = (reference_out - reference_base) * 1000.0 / 20.0;
        $display("# reference gain %0.3f mV/fC", gain_mv_per_fc);
    end

    initial begin
        #60_000;
        power_up(1'b0);

        // isolated events to slot A, then slot B
        deposit(20.0);
        #20_000 deposit(5.0);
        settle_accounts("isolated");

        // second event 3 us after 30 fC goes to the other slot, 1.5 us after it piles on the peak
        #300_000 deposit(30.0);
        #3_200 deposit(15.0);
        settle_accounts("second event after 3.2 us");
        #400_000 deposit(30.0);
        #1_500 deposit(15.0);
        settle_accounts("second event after 1.5 us");

        // both cells held: the third event is lost
        #400_000 deposit(10.0);
        #3_200 deposit(8.0);
        #3_200 deposit(6.0);
        settle_accounts("both held");

        // an event piles on the second slot while the first is read
        #300_000 deposit(20.0);
        #3_500 deposit(10.0);
        #1_400 deposit(5.0);
        settle_accounts("pileup on the second cell");

        // an event one clock after a read releases a slot, while the other slot holds
        #300_000 deposit(10.0);
        #3_200 deposit(6.0);
        await_rise(1);
        #100 deposit(4.0);
        settle_accounts("event after a release");

        // read_done while valid is low, during a peak, and a one-cycle read_done while a slot holds
        #300_000 deposit(12.0);
        #800 stray_read = 1'b1;
        #400 stray_read = 1'b0;
        await_rise(0);
        @(posedge clk) #10 stray_read = 1'b1;
        #100 stray_read = 1'b0;
        settle_accounts("stray read_done");

        // reset in mid-event: the held event is dropped and nothing stale is read after it
        #300_000 deposit(25.0);
        #1_500;
        power_up(1'b0);
        deposit(7.0);
        settle_accounts("reset during a peak");
        #300_000 deposit(25.0);
        #5_000;
        power_up(1'b0);
        deposit(9.0);
        settle_accounts("reset during a hold");

        // random streams from fixed seeds
        for (int seed = 1; seed <= 3; seed++) begin
            random_stream(seed, 12);
            settle_accounts($sformatf("random stream, seed %0d", seed));
        end

        // test mode: slot A alone, atest follows out, the tester's steps through Cinj
        power_up(1'b1);
        inject(2.0);
        #20_000 inject(15.0);
        #20_000 inject(30.0);
        #4_000 inject(10.0);
        settle_accounts("test mode");

        summary;
        $display("failures = %0d", failures);
        $finish(0);
    end

`else
    // RECORDS
    // Poisson arrivals from a fixed seed: +rate_kcps, +charge_fc (0 draws 1 to 30 fC), +events, +seed.
    real rate_kcps = 5.0;
    real charge_fc = 4.8;
    int  events = 200;

    initial begin
        if (!$value$plusargs("rate_kcps=%f", rate_kcps) || !$value$plusargs("charge_fc=%f", charge_fc) ||
            !$value$plusargs("events=%d", events) || !$value$plusargs("seed=%d", random_state))
            $fatal(1, "usage: +rate_kcps=R +charge_fc=Q +events=N +seed=S");
        if (charge_fc > 0.0)
            $display("# %0d events of %0.1f fC at %0.1f kcps, seed %0d", events, charge_fc, rate_kcps, random_state);
        else
            $display("# %0d events of 1 to 30 fC at %0.1f kcps, seed %0d", events, rate_kcps, random_state);
        #60_000;
        power_up(1'b0);
        calibrating = 1'b1;
        deposit(20.0);
        drain;
        calibrating = 1'b0;
        $display("# gain from a lone 20 fC event: %0.3f mV/fC", gain_mv_per_fc);
        for (int index = 0; index < events; index++) begin
            deposit(charge_fc > 0.0 ? charge_fc : uniform(1.0, 30.0));
            #(-1.0e6 / rate_kcps * $ln(uniform(1.0e-4, 1.0)));
        end
        settle_accounts("Poisson stream");
        summary;
        $display("failures = %0d", failures);
        $finish(0);
    end
`endif

    initial begin
`ifdef RECORD
        #2s;
`else
        #40ms;
`endif
        fail("time-out");
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
