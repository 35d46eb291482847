`timescale 1ns / 1ps

module sequencer_bench;

    // SEQUENCER TIMING
    // Written out from the flag rules, never read from the sequencer
    localparam int  PEAK_CYCLES       = 20;
    localparam int  HOLD_GUARD_CYCLES = 5;
    localparam int  QUIET_CYCLES      = 40;
    localparam int  RECOVER_CYCLES    = 25;
    localparam int  OVER_TAIL_CYCLES  = 100;
    localparam int  RESET_CYCLES      = 100;
    localparam int  FAST_CYCLES       = 500;
    localparam int  ARM_CYCLES        = 2500;
    localparam real CLOCK_NS          = 100.0;

    // READER
    // A slow tester: it converts for CONVERT_CYCLES after a new cell is shown, strobes, then gives read_done.
    localparam int  CONVERT_CYCLES = 30;
    localparam int  STROBE_CYCLES  = 5;
    localparam int  DONE_CYCLES    = 4;

    localparam real TOLERANCE_MV   = 12.0;      // 2% of the 600 mV full scale
    localparam real SHAPER_TAU_NS  = 495.4;     // the model's shaper, for events that share one edge
    localparam int  MAX_EVENTS     = 16384;
    localparam int  SHOWN_FAILURES = 40;
    localparam int  NEVER          = -1_000_000;

    // PINS
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic test_mode = 1'b0;
    logic reader_done = 1'b0;
    logic stray_done = 1'b0;    // read_done pulses that the reader does not give
    logic read_done;
    real  i_in_na = 0.0;
    real  v_inject = 0.0;

    logic trigger, over, valid, read_cell, lost, pileup, overload;
    logic sample_a, sample_b, bleed_a, bleed_b, select_b, atest_en, csa_reset, csa_fast;
    real  out, atest;

    always #50 clk = !clk;

    assign read_done = reader_done | stray_done;

    sequencer dut (
        .clk, .rst_n, .trigger, .over, .read_done, .test_mode, .valid, .read_cell, .lost, .pileup, .overload,
        .sample_a, .sample_b, .bleed_a, .bleed_b, .select_b, .atest_en, .csa_reset, .csa_fast
    );

    ginger_peak_model channel (
        .i_in_na, .v_inject, .sample_a, .sample_b, .bleed_a, .bleed_b, .select_b, .atest_en,
        .csa_reset, .csa_fast, .out, .atest, .trigger, .over
    );

    // FAILURES
    int failures = 0;
    bit verbose = $test$plusargs("verbose");   // names each case as it ends, and lists the events

    task automatic fail(input string text);
        failures++;
        if (failures <= SHOWN_FAILURES)
            $display("FAIL  %0.3f us  %s", $realtime / 1000.0, text);
        if (failures == SHOWN_FAILURES)
            $display("FAIL  further failures are counted and not shown");
    endtask

    // REFERENCE CHANNEL
    // A second model instance with ideal controls gives the gain from a lone 20 fC event, and the time from a
    // charge to the trigger's rise (and to over's rise for 100 fC), so that a case can place an edge in a
    // chosen cycle. Its CSA is reset before each charge. Its clock is stopped once it has given its figures.
    localparam int LATENCY_COUNT = 8;
    real  latency_charges_fc [LATENCY_COUNT] = '{3.0, 4.0, 5.0, 6.0, 8.0, 10.0, 12.0, 15.0};
    real  latencies_ns [LATENCY_COUNT];
    real  over_latency_ns;
    real  gain_mv_per_fc = 0.0;
    bit   calibrated = 1'b0;

    logic reference_sample = 1'b1;
    logic reference_bleed = 1'b1;
    logic reference_reset = 1'b0;
    real  reference_in_na = 0.0;
    real  reference_out, reference_atest;
    logic reference_trigger, reference_over;

    ginger_peak_model reference (
        .i_in_na(reference_in_na), .v_inject(0.0), .sample_a(reference_sample), .sample_b(1'b1),
        .bleed_a(reference_bleed), .bleed_b(1'b1), .select_b(1'b0), .atest_en(1'b0), .csa_reset(reference_reset),
        .csa_fast(1'b0), .out(reference_out), .atest(reference_atest), .trigger(reference_trigger),
        .over(reference_over)
    );

    task automatic reference_charge(input real charge_fc);
        reference_in_na = 50.0 * charge_fc;
        #20 reference_in_na = 0.0;
    endtask

    initial begin
        real base, started;

        // gain: 20 fC, peak from 0.3 us after it, hold from 3 us
        #2000 base = reference_out;
        reference_charge(20.0);
        #280 reference_bleed = 1'b0;
        #2700 reference_sample = 1'b0;
        #2000 gain_mv_per_fc = (reference_out - base) * 1000.0 / 20.0;
        reference_sample = 1'b1;
        reference_bleed = 1'b1;

        // trigger latency for each charge that a case places, then over's for 100 fC
        foreach (latency_charges_fc[i]) begin
            reference_reset = 1'b1;
            #200 reference_reset = 1'b0;
            #2800 started = $realtime;
            reference_charge(latency_charges_fc[i]);
            @(posedge reference_trigger) latencies_ns[i] = $realtime - started;
            #2000;
        end
        reference_reset = 1'b1;
        #200 reference_reset = 1'b0;
        #2800 started = $realtime;
        reference_charge(100.0);
        @(posedge reference_over) over_latency_ns = $realtime - started;

        force reference.tick = 1'b0;
        calibrated = 1'b1;
        $display("# reference gain %0.3f mV/fC, trigger latency %0.1f ns at %0.0f fC to %0.1f ns at %0.0f fC,",
                 gain_mv_per_fc, latencies_ns[0], latency_charges_fc[0], latencies_ns[LATENCY_COUNT - 1],
                 latency_charges_fc[LATENCY_COUNT - 1]);
        $display("# over latency %0.1f ns at 100 fC", over_latency_ns);
    end

    function automatic real latency_ns(input real charge_fc);
        foreach (latency_charges_fc[i])
            if (latency_charges_fc[i] == charge_fc) return latencies_ns[i];
        $fatal(1, "no trigger latency was measured for %0.1f fC", charge_fc);
    endfunction

    // EVENTS AND PULSES
    // Each event joins the trigger pulse that it starts, or the pulse that is still high when it comes
    // (merged, read as one event). A pulse is a group of events; the logic sees one edge for it.
    localparam int WAITING = 0;   // pulse seen, its edge not yet in the logic
    localparam int TAKEN   = 1;   // put a cell into peak mode
    localparam int READ    = 2;   // read from that cell
    localparam int PILED   = 3;   // fell on a cell's peak, read with that cell's pileup
    localparam int LOST    = 4;   // found no cell able to take it
    localparam int EXCUSED = 5;   // before arming, or dropped by a reset
    localparam int UNSEEN  = 6;   // gave no edge that the logic could see

    real event_time   [MAX_EVENTS];
    real event_charge [MAX_EVENTS];
    int  event_group  [MAX_EVENTS];
    int  event_count = 0;
    int  unplaced_from = 0;       // events from here on have not yet started a pulse

    int  group_first   [MAX_EVENTS];
    int  group_last    [MAX_EVENTS];
    int  group_fate    [MAX_EVENTS];
    int  group_serial  [MAX_EVENTS];   // peak of the cell that took it, or that it fell on
    int  group_edge    [MAX_EVENTS];   // clock edge at which the logic took its edge
    bit  group_sampled [MAX_EVENTS];
    bit  group_flagged [MAX_EVENTS];   // lost, and lost was shown at a readout
    bit  group_pileup  [MAX_EVENTS];
    bit  group_overload [MAX_EVENTS];
    real group_level_mv [MAX_EVENTS];
    int  group_count = 0;
    int  pulse_group = -1;        // the pulse that is high
    real arm_time_ns = 1.0e18;    // the logic takes edges from here

    task automatic record_event(input real charge_fc);
        if (event_count == MAX_EVENTS) $fatal(1, "event record full");
        event_time[event_count] = $realtime;
        event_charge[event_count] = charge_fc;
        event_group[event_count] = -1;
        if (trigger && pulse_group >= 0 && unplaced_from == event_count) begin
            event_group[event_count] = pulse_group;
            group_last[pulse_group] = event_count;
            unplaced_from = event_count + 1;
        end
        event_count++;
    endtask

    // An event that comes in the comparator's delay after it has let go still shows the pulse high, but
    // starts a pulse of its own, so it is moved from the pulse before to the new one.
    always @(posedge trigger) begin
        if (group_count == MAX_EVENTS) $fatal(1, "pulse record full");
        if (unplaced_from == event_count && group_count > 0)
            while (group_last[group_count - 1] > group_first[group_count - 1] &&
                   $realtime - event_time[group_last[group_count - 1]] < 400.0 && unplaced_from > 0 &&
                   event_group[unplaced_from - 1] == group_count - 1 && group_last[group_count - 1] == unplaced_from - 1) begin
                unplaced_from--;
                group_last[group_count - 1]--;
            end
        group_first[group_count] = unplaced_from;
        group_last[group_count] = event_count - 1;
        group_fate[group_count] = rst_n && $realtime > arm_time_ns ? WAITING : EXCUSED;
        group_serial[group_count] = -1;
        group_sampled[group_count] = 1'b0;
        group_flagged[group_count] = 1'b0;
        group_edge[group_count] = NEVER;
        group_pileup[group_count] = 1'b0;
        group_overload[group_count] = 1'b0;
        group_level_mv[group_count] = 0.0;
        if (unplaced_from == event_count && group_fate[group_count] == WAITING)
            fail("a trigger pulse with no event");
        for (int index = unplaced_from; index < event_count; index++) event_group[index] = group_count;
        unplaced_from = event_count;
        pulse_group = group_count;
        group_count++;
    end

    always @(negedge trigger) begin
        if (pulse_group >= 0 && !group_sampled[pulse_group] && group_fate[pulse_group] == WAITING) begin
            fail($sformatf("a trigger pulse of %0.1f fC ended before a clock edge saw it",
                           event_charge[group_first[pulse_group]]));
            group_fate[pulse_group] = UNSEEN;
        end
        pulse_group = -1;
    end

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

    // Level that a group would hold alone: the peak of its CR-RC2 pulses, each peaking at one
    // femtocoulomb's gain at 2 tau, (t / 2 tau)^2 exp(2 - t / tau).
    function automatic real pulse(input real since_ns);
        if (since_ns <= 0.0) return 0.0;
        return (since_ns / (2.0 * SHAPER_TAU_NS)) ** 2 * $exp(2.0 - since_ns / SHAPER_TAU_NS);
    endfunction

    function automatic real isolated_mv(input int group);
        real best, sum;
        best = 0.0;
        if (group_first[group] == group_last[group]) return gain_mv_per_fc * event_charge[group_first[group]];
        for (real at_ns = event_time[group_first[group]]; at_ns <= event_time[group_last[group]] + 3000.0;
             at_ns += 5.0) begin
            sum = 0.0;
            for (int index = group_first[group]; index <= group_last[group]; index++)
                sum += event_charge[index] * pulse(at_ns - event_time[index]);
            if (sum > best) best = sum;
        end
        return gain_mv_per_fc * best;
    endfunction

    // PREDICTION
    // The sequencer's state, cycle by cycle, from the trigger, over and read_done pins and the timing above.
    // cycle counts rising clock edges; the logic of each edge takes the pins as its two-flop synchronisers
    // show them, so a pin that rises between edges n - 3 and n - 2 is first seen by the logic at edge n.
    localparam int TRACK = 0;
    localparam int PEAK  = 1;
    localparam int HOLD  = 2;

    int  cycle = 0;
    int  mode [2];
    int  edge_cycle [2];          // edge that put the cell into peak mode
    int  free_from [2];           // first cycle in which a released cell may take an edge
    bit  piled [2];
    bit  overloaded [2];
    int  held_group [2];
    int  peak_serial [2];
    int  serial_count = 0;
    int  active, shown;
    bit  valid_p, lost_p;
    int  last_edge;               // last edge since arming
    int  last_hold, last_hold_cell;
    int  last_over;               // last cycle with over high, synchronised
    bit  over_recent, over_recent_before;
    int  released_at = NEVER;     // first clock edge after rst_n rose
    int  last_accept = NEVER;
    bit  csa_reset_p = 1'b1, csa_fast_p = 1'b1;

    bit  trigger_meta, trigger_sync, trigger_last;
    int  group_meta = -1, group_sync = -1;
    bit  over_meta, over_sync;
    bit  read_meta, read_sync, read_later, read_last;

    // flag windows met exactly at their edges: inside, outside
    int  cover_peak [2] = '{0, 0};
    int  cover_guard [2] = '{0, 0};
    int  cover_quiet [2] = '{0, 0};
    int  cover_recover [2] = '{0, 0};
    int  cover_tail [2] = '{0, 0};
    int  cover_over_at_hold [2] = '{0, 0};
    int  cover_test_recover [2] = '{0, 0};

    task automatic reset_state;
        for (int slot = 0; slot < 2; slot++) begin
            if (mode[slot] != TRACK && held_group[slot] >= 0) group_fate[held_group[slot]] = EXCUSED;
            mode[slot] = TRACK;
            edge_cycle[slot] = NEVER;
            free_from[slot] = NEVER;
            piled[slot] = 1'b0;
            overloaded[slot] = 1'b0;
            held_group[slot] = -1;
            peak_serial[slot] = -1;
        end
        for (int group = 0; group < group_count; group++)
            if (group_fate[group] == WAITING || group_fate[group] == TAKEN || group_fate[group] == PILED &&
                group_level_mv[group] == 0.0 || group_fate[group] == LOST && !group_flagged[group])
                group_fate[group] = EXCUSED;
        active = 0;
        shown = 0;
        valid_p = 1'b0;
        lost_p = 1'b0;
        last_edge = NEVER;
        last_hold = NEVER;
        last_hold_cell = -1;
        last_over = NEVER;
        over_recent = 1'b0;
        over_recent_before = 1'b0;
    endtask

    initial reset_state;

    always @(negedge rst_n) begin
        reset_state;
        released_at = NEVER;
        arm_time_ns = 1.0e18;
        csa_reset_p = 1'b1;
        csa_fast_p = 1'b1;
        reader_abort;
    end

    always @(posedge clk) begin : predict
        bit edge_seen, accept, quiet, reset_held;
        int slot, group;
        cycle++;
        if (rst_n && released_at == NEVER) begin
            released_at = cycle;
            arm_time_ns = $realtime + ARM_CYCLES * CLOCK_NS;
        end

        // START-UP
        if (released_at != NEVER) begin
            if (cycle >= released_at + RESET_CYCLES - 1) csa_reset_p = 1'b0;
            if (cycle >= released_at + FAST_CYCLES - 1) csa_fast_p = 1'b0;
        end
        reset_held = released_at == NEVER || cycle < released_at + 2;

        // EDGE, OVER AND READ AS THE LOGIC SEES THEM
        edge_seen = !reset_held && cycle >= released_at + ARM_CYCLES && trigger_sync && !trigger_last;
        if (trigger_sync && !trigger_last && !edge_seen && group_sync >= 0 && group_fate[group_sync] == WAITING) begin
            if (!reset_held && cycle >= released_at + ARM_CYCLES - 3)
                fail("a trigger edge within three cycles of arming, which the bench does not predict");
            group_fate[group_sync] = EXCUSED;
        end
        if (over_sync && !reset_held) last_over = cycle;
        over_recent_before = over_recent;
        over_recent = cycle - last_over <= OVER_TAIL_CYCLES;
        accept = !reset_held && valid_p && read_later && read_sync && !read_last;

        if (reset_held) begin
            reset_state;
        end else begin
            // OVERLOAD ON A PEAKING CELL, UP TO AND WITH ITS HOLD CYCLE
            for (slot = 0; slot < 2; slot++)
                if (mode[slot] == PEAK && over_recent) overloaded[slot] = 1'b1;

            // HOLD
            if (mode[active] == PEAK && cycle == edge_cycle[active] + PEAK_CYCLES) begin
                mode[active] = HOLD;
                last_hold = cycle;
                last_hold_cell = active;
                if (over_recent && !over_recent_before) cover_over_at_hold[0]++;
                active = test_mode ? 0 : !active;
            end
            if (last_hold == cycle - 1 && over_recent && !over_recent_before) cover_over_at_hold[1]++;

            // READ
            if (accept) begin
                mode[shown] = TRACK;
                free_from[shown] = cycle + RECOVER_CYCLES;
                piled[shown] = 1'b0;
                overloaded[shown] = 1'b0;
                held_group[shown] = -1;
                lost_p = 1'b0;
                last_accept = cycle;
            end
            if (mode[shown] != HOLD && mode[!shown] == HOLD) shown = !shown;

            // EDGE
            if (edge_seen) begin
                group = group_sync;
                if (group >= 0) group_edge[group] = cycle;
                slot = active;
                quiet = cycle - last_edge <= QUIET_CYCLES - 1;
                if (mode[slot] == PEAK && cycle - edge_cycle[slot] == PEAK_CYCLES - 1) cover_peak[0]++;
                if (mode[slot] == TRACK && cycle - free_from[slot] == -1 && last_accept == cycle - RECOVER_CYCLES + 1)
                    if (test_mode) cover_test_recover[0]++; else cover_recover[0]++;

                if (mode[slot] == TRACK && cycle >= free_from[slot]) begin
                    if (last_hold == cycle && last_hold_cell != slot) cover_peak[1]++;
                    if (cycle - last_edge == QUIET_CYCLES - 1) cover_quiet[0]++;
                    if (cycle - last_edge == QUIET_CYCLES) cover_quiet[1]++;
                    if (cycle == last_accept + RECOVER_CYCLES)
                        if (test_mode) cover_test_recover[1]++; else cover_recover[1]++;
                    if (cycle - last_over == OVER_TAIL_CYCLES) cover_tail[0]++;
                    if (cycle - last_over == OVER_TAIL_CYCLES + 1) cover_tail[1]++;
                    mode[slot] = PEAK;
                    edge_cycle[slot] = cycle;
                    piled[slot] = quiet;
                    overloaded[slot] = over_recent;
                    held_group[slot] = group;
                    peak_serial[slot] = ++serial_count;
                    if (group >= 0) begin
                        group_fate[group] = TAKEN;
                        group_serial[group] = peak_serial[slot];
                    end
                end else if (mode[slot] == PEAK) begin
                    piled[slot] = 1'b1;
                    if (group >= 0) begin
                        group_fate[group] = PILED;
                        group_serial[group] = peak_serial[slot];
                    end
                end else begin
                    lost_p = 1'b1;
                    if (group >= 0) group_fate[group] = LOST;
                end

                // The cell that went to hold last may already carry the start of this pulse.
                if (last_hold_cell >= 0 && mode[last_hold_cell] == HOLD) begin
                    if (cycle - last_hold == HOLD_GUARD_CYCLES - 1) cover_guard[0]++;
                    if (cycle - last_hold == HOLD_GUARD_CYCLES) cover_guard[1]++;
                    if (cycle - last_hold <= HOLD_GUARD_CYCLES - 1) piled[last_hold_cell] = 1'b1;
                end
                last_edge = cycle;
            end
            valid_p = mode[0] == HOLD || mode[1] == HOLD;
        end

        // SYNCHRONISERS
        trigger_last = trigger_sync;
        trigger_sync = trigger_meta;
        group_sync = group_meta;
        // A pulse that starts before a clock edge has seen the one before end is one pulse to the logic.
        if (trigger && trigger_meta && pulse_group >= 0 && group_meta >= 0 && pulse_group != group_meta &&
            pulse_group == group_count - 1) begin
            for (int index = group_first[pulse_group]; index <= group_last[pulse_group]; index++)
                event_group[index] = group_meta;
            if (group_last[pulse_group] >= group_first[pulse_group]) group_last[group_meta] = group_last[pulse_group];
            group_count--;
            pulse_group = group_meta;
        end
        trigger_meta = trigger;
        group_meta = trigger ? pulse_group : -1;
        if (trigger && pulse_group >= 0) group_sampled[pulse_group] = 1'b1;
        over_sync = over_meta;
        over_meta = over;
        read_last = read_later;
        read_later = read_sync;
        read_sync = read_meta;
        read_meta = read_done;

        // EVENTS WITH NO PULSE
        if (unplaced_from < event_count && $realtime - event_time[unplaced_from] > 3000.0) begin
            if (rst_n && !csa_reset_p && event_time[unplaced_from] > arm_time_ns)
                fail($sformatf("event %0d (%0.1f fC at %0.3f us) gave no trigger pulse", unplaced_from,
                               event_charge[unplaced_from], event_time[unplaced_from] / 1000.0));
            unplaced_from++;
        end

        reader_step;
    end

    // READER
    localparam int IDLE = 0, CONVERT = 1, STROBE = 2, DONE = 3;
    int  reader_phase = IDLE;
    int  reader_count = 0;
    int  reader_cell = 0;
    int  read_serial = 0;         // peak serial of the last cell read
    real baseline = 0.0;          // out at rest after the last reset, as a tester's pedestal

    task automatic reader_abort;
        reader_phase = IDLE;
        reader_done <= #10 1'b0;
    endtask

    task automatic reader_step;
        case (reader_phase)
            IDLE:
                if (valid_p && peak_serial[shown] > read_serial) begin
                    reader_phase = CONVERT;
                    reader_count = 0;
                    reader_cell = shown;
                    read_serial = peak_serial[shown];
                end
            CONVERT:
                if (++reader_count == CONVERT_CYCLES) begin
                    reader_phase = STROBE;
                    reader_count = 0;
                end
            STROBE:
                if (++reader_count == STROBE_CYCLES) begin
                    reader_phase = DONE;
                    reader_count = 0;
                    reader_done <= #10 1'b1;
                end
            DONE:
                if (++reader_count == DONE_CYCLES) begin
                    reader_phase = IDLE;
                    reader_done <= #10 1'b0;
                end
        endcase
    endtask

    // READOUT
    // In the middle of the strobe: the level of an unflagged cell must lie within TOLERANCE_MV of the level
    // that its pulse's events give alone.
    int wrong_groups = 0;

    task automatic readout;
        real level_mv, expected_mv;
        int  group;
        level_mv = (out - baseline) * 1000.0;
        if (test_mode && (atest - out > 0.5e-3 || out - atest > 0.5e-3))
            fail($sformatf("atest %0.2f mV from out in test mode", (atest - out) * 1000.0));
        for (group = group_count - 1; group >= 0 && group >= group_count - 64; group--)
            if (group_serial[group] == read_serial && (group_fate[group] == TAKEN || group_fate[group] == PILED)) begin
                group_level_mv[group] = level_mv;
                group_pileup[group] = piled[reader_cell];
                group_overload[group] = overloaded[reader_cell];
                if (group_fate[group] == TAKEN) group_fate[group] = READ;
            end
        if (lost_p)
            for (group = group_count - 1; group >= 0 && group >= group_count - 64; group--)
                if (group_fate[group] == LOST) group_flagged[group] = 1'b1;
        group = held_group[reader_cell];
        if (group < 0) begin
            fail($sformatf("cell %s read with no event (%0.1f mV)", reader_cell ? "B" : "A", level_mv));
        end else if (!piled[reader_cell] && !overloaded[reader_cell]) begin
            expected_mv = isolated_mv(group);
            if (level_mv - expected_mv > TOLERANCE_MV || expected_mv - level_mv > TOLERANCE_MV) begin
                fail($sformatf("%0.1f fC at %0.3f us read %0.1f mV with no flag, %0.1f mV alone",
                               event_charge[group_first[group]], event_time[group_first[group]] / 1000.0,
                               level_mv, expected_mv));
                wrong_groups++;
            end
        end
    endtask

    // OUTPUTS AGAINST THE PREDICTION
    // Each output is compared in the middle of every cycle; a run of wrong cycles counts once.
    bit checking = 1'b0;
    bit [12:0] wrong = '0;
    string mode_names [3] = '{"tracks", "peaks", "holds"};

    task automatic compare(input int index, input string name, input logic actual, input bit expected);
        if (actual !== expected) begin
            if (!wrong[index])
                fail($sformatf("%s is %b, %b expected (cell A %s, cell B %s, shown %s)", name, actual, expected,
                               mode_names[mode[0]], mode_names[mode[1]], shown ? "B" : "A"));
            wrong[index] = 1'b1;
        end else begin
            wrong[index] = 1'b0;
        end
    endtask

    always @(negedge clk) begin
        if (checking) begin
            compare(0, "valid", valid, valid_p);
            compare(1, "read_cell", read_cell, shown);
            compare(2, "select_b", select_b, shown);
            compare(3, "lost", lost, lost_p);
            compare(4, "pileup", pileup, piled[shown]);
            compare(5, "overload", overload, overloaded[shown]);
            compare(6, "sample_a", sample_a, mode[0] != HOLD);
            compare(7, "bleed_a", bleed_a, mode[0] == TRACK);
            compare(8, "sample_b", sample_b, mode[1] != HOLD);
            compare(9, "bleed_b", bleed_b, mode[1] == TRACK);
            compare(10, "atest_en", atest_en, test_mode);
            compare(11, "csa_reset", csa_reset, csa_reset_p);
            compare(12, "csa_fast", csa_fast, csa_fast_p);
        end
        if (reader_phase == STROBE && reader_count == STROBE_CYCLES / 2) readout;
    end

    // CASE CONTROL
    // Waits until every held cell is read, no pulse is pending and the cells track again.
    task automatic drain(input string name);
        int waited;
        waited = 0;
        #1000;
        while (mode[0] != TRACK || mode[1] != TRACK || reader_phase != IDLE || trigger || over ||
               cycle - last_over <= OVER_TAIL_CYCLES || unplaced_from < event_count || cycle < free_from[0] ||
               cycle < free_from[1]) begin
            if (waited == 200) begin
                fail($sformatf("%s: the cells are not back to tracking 200 us after the last event", name));
                break;
            end
            #1000 waited++;
        end
        #3000;
        if (verbose) $display("# %0.3f us  %s", $realtime / 1000.0, name);
    endtask

    task automatic power_up(input bit mode_bit);
        @(negedge clk);
        checking = 1'b1;
        test_mode = mode_bit;
        rst_n = 1'b0;
        #1000 rst_n = 1'b1;
        #(ARM_CYCLES * CLOCK_NS + 20_000.0);
        wait (calibrated);
        baseline = out;
    endtask

    // Clock edge at which the logic took an event's trigger edge
    task automatic await_edge(input int event_index, output int at_cycle);
        int group;
        at_cycle = NEVER;
        for (int waited = 0; waited < 300; waited++) begin
            group = event_group[event_index];
            if (group >= 0 && group_edge[group] != NEVER) break;
            @(posedge clk);
        end
        group = event_group[event_index];
        if (group < 0 || group_edge[group] == NEVER) fail("no edge came for an event that a case places from");
        else at_cycle = group_edge[group];
    endtask

    // Deposits a charge whose trigger edge reaches the logic at the chosen clock edge. Its pulse must rise
    // between edges cycle - 3 and cycle - 2, so it is aimed 50 ns before edge cycle - 2.
    function automatic real edge_time_ns(input int number);
        return 50.0 + CLOCK_NS * (number - 1);
    endfunction

    task automatic place(input real charge_fc, input int at_cycle, input bit by_inject);
        real at_ns;
        at_ns = $floor(edge_time_ns(at_cycle - 2) - 50.0 - latency_ns(charge_fc));
        if (at_ns <= $realtime) begin
            fail($sformatf("an edge at cycle %0d cannot be placed any more", at_cycle));
            return;
        end
        #(at_ns - $realtime);
        if (by_inject) inject(charge_fc); else deposit(charge_fc);
    endtask

    // Deposits 100 fC so that over first reaches the logic at the chosen clock edge
    task automatic place_overload(input int at_cycle);
        real at_ns;
        at_ns = $floor(edge_time_ns(at_cycle - 2) - 50.0 - over_latency_ns);
        if (at_ns <= $realtime) begin
            fail($sformatf("over at cycle %0d cannot be placed any more", at_cycle));
            return;
        end
        #(at_ns - $realtime);
        deposit(100.0);
    endtask

    // The clock edge at which the next read is accepted
    task automatic await_accept(output int at_cycle);
        int previous;
        previous = last_accept;
        while (last_accept == previous) @(posedge clk);
        #1 at_cycle = last_accept;
    endtask

    // The last clock edge with over high, once over has fallen
    task automatic await_over_fall(output int at_cycle);
        @(negedge over);
        repeat (4) @(posedge clk);
        #1 at_cycle = last_over;
    endtask

    // RANDOM STREAMS
    // Clusters of two to four events of 2 to 20 fC, spaced from 0.2 to 6 us so that every window from the
    // merge window to beyond QUIET is crossed, then 30 to 60 us apart. Charges under 2 fC are left out,
    // because they give no trigger edge while the overload return is on.
    int random_state;

    function automatic real uniform(input real low, input real high);
        return low + (high - low) * ($unsigned($random(random_state)) % 100_000) / 100_000.0;
    endfunction

    task automatic random_stream(input int seed, input int clusters);
        int size;
        random_state = seed;
        for (int cluster = 0; cluster < clusters; cluster++) begin
            size = 2 + int'($floor(uniform(0.0, 2.999)));
            for (int member = 0; member < size; member++) begin
                deposit(uniform(2.0, 20.0));
                if (member < size - 1) #($floor(uniform(200.0, 6_000.0)));
            end
            #($floor(uniform(30_000.0, 60_000.0)));
        end
    endtask

    // SUMMARY
    int count_clean, count_merged, count_pileup, count_overload, count_lost, count_unseen, count_excused;

    task automatic tally;
        int group;
        count_clean = 0;
        count_merged = 0;
        count_pileup = 0;
        count_overload = 0;
        count_lost = 0;
        count_unseen = 0;
        count_excused = 0;
        for (int index = 0; index < event_count; index++) begin
            group = event_group[index];
            if (group < 0) begin
                if (event_time[index] > arm_time_ns) count_unseen++; else count_excused++;
            end else begin
                case (group_fate[group])
                    READ, PILED:
                        if (group_overload[group]) count_overload++;
                        else if (group_pileup[group]) count_pileup++;
                        else if (group_first[group] != group_last[group]) count_merged++;
                        else count_clean++;
                    LOST: count_lost++;
                    UNSEEN, WAITING, TAKEN: count_unseen++;
                    default: count_excused++;
                endcase
            end
        end
    endtask

    task automatic summary;
        tally;
        $display("# %0.2f ms simulated, %0d events: %0d read alone without a flag, %0d read as one with another",
                 $realtime / 1.0e6, event_count, count_clean, count_merged);
        $display("# on a single edge, %0d read with pileup, %0d read with overload, %0d lost and flagged,",
                 count_pileup, count_overload, count_lost);
        $display("# %0d neither read nor flagged, %0d outside the sequence, %0d unflagged readouts wrong",
                 count_unseen, count_excused, wrong_groups);
    endtask

    // One line an event: event INDEX TIME_US CHARGE_FC FATE EVENTS_ON_ITS_EDGE LEVEL_MV ALONE_MV
    // EDGE_ALONE_MV PILEUP OVERLOAD, the level being that of the readout that carries the event
    string fates [7] = '{"waiting", "taken", "read", "piled", "lost", "excused", "unseen"};

    task automatic print_events;
        int group;
        for (int index = 0; index < event_count; index++) begin
            group = event_group[index];
            if (group < 0)
                $display("event %0d %0.4f %0.3f %s 0 0 %0.3f 0 0 0", index, event_time[index] / 1000.0,
                         event_charge[index], event_time[index] > arm_time_ns ? "unseen" : "excused",
                         gain_mv_per_fc * event_charge[index]);
            else
                $display("event %0d %0.4f %0.3f %s %0d %0.3f %0.3f %0.3f %0d %0d", index,
                         event_time[index] / 1000.0, event_charge[index], fates[group_fate[group]],
                         group_last[group] - group_first[group] + 1, group_level_mv[group],
                         gain_mv_per_fc * event_charge[index], isolated_mv(group), group_pileup[group],
                         group_overload[group]);
        end
    endtask

    task automatic check_cover(input string name, input int inner, input int outer);
        if (inner == 0) fail($sformatf("no case met %s from inside", name));
        if (outer == 0) fail($sformatf("no case met %s from outside", name));
    endtask

    // SEQUENCE
`ifndef RECORD
    // Each group of cases starts from a reset, so the CSA starts at its baseline and the charge of the group
    // stays under the overload level.
    real overload_delays_us [6] = '{1.0, 3.0, 10.0, 20.0, 30.0, 50.0};
    real overload_charges_fc [6] = '{15.0, 5.0, 25.0, 10.0, 20.0, 8.0};

    initial begin
        int first, accepted, fall;

        // DESIGN-REVIEW SEQUENCES
        // isolated events to cell A, then cell B, two events on one edge, and 10 fC 1.95 us after 2 fC,
        // whose edge comes just after the first cell's hold
        power_up(1'b0);
        deposit(20.0);
        #20_000 deposit(5.0);
        drain("isolated");
        #20_000 deposit(12.0);
        #300 deposit(6.0);
        drain("merged");
        #20_000 deposit(2.0);
        #1_950 deposit(10.0);
        drain("10 fC 1.95 us after 2 fC");

        // a second event 3.2 us after 30 fC, within QUIET, and 1.5 us after, on the peak
        power_up(1'b0);
        deposit(30.0);
        #3_200 deposit(15.0);
        drain("second event after 3.2 us");
        power_up(1'b0);
        deposit(30.0);
        #1_500 deposit(15.0);
        drain("second event after 1.5 us");

        // both cells held, so the third event is lost, and an event one clock after a read releases a cell
        // while the other holds
        power_up(1'b0);
        deposit(10.0);
        #4_500 deposit(8.0);
        #4_500 deposit(6.0);
        drain("both held");
        #20_000 deposit(10.0);
        #4_500 deposit(6.0);
        await_accept(accepted);
        #100 deposit(4.0);
        drain("event after a release");

        // an event piles on the second cell while the first is read, then 10 fC 2.00 us after 2 fC
        power_up(1'b0);
        deposit(20.0);
        #4_500 deposit(10.0);
        #1_400 deposit(5.0);
        drain("pileup on the second cell");
        #20_000 deposit(2.0);
        #2_000 deposit(10.0);
        drain("10 fC 2.00 us after 2 fC");

        // read_done while valid is low, during a peak, and a one-cycle read_done while a cell holds
        power_up(1'b0);
        deposit(12.0);
        #800 @(negedge clk) stray_done = 1'b1;
        #400 stray_done = 1'b0;
        wait (valid_p);
        @(negedge clk) stray_done = 1'b1;
        #100 stray_done = 1'b0;
        drain("stray read_done");

        // WINDOW BOUNDARIES
        // Each second edge is placed in a chosen cycle after the first.
        #20_000 deposit(12.0);
        await_edge(event_count - 1, first);
        place(5.0, first + PEAK_CYCLES - 1, 1'b0);
        drain("last cycle of the peak window");
        #20_000 deposit(5.0);
        await_edge(event_count - 1, first);
        place(12.0, first + PEAK_CYCLES, 1'b0);
        drain("hold cycle");

        power_up(1'b0);
        deposit(10.0);
        await_edge(event_count - 1, first);
        place(4.0, first + PEAK_CYCLES + HOLD_GUARD_CYCLES - 1, 1'b0);
        drain("last cycle of HOLD_GUARD");
        #20_000 deposit(4.0);
        await_edge(event_count - 1, first);
        place(10.0, first + PEAK_CYCLES + HOLD_GUARD_CYCLES, 1'b0);
        drain("first cycle after HOLD_GUARD");
        #20_000 deposit(15.0);
        await_edge(event_count - 1, first);
        place(3.0, first + QUIET_CYCLES - 1, 1'b0);
        drain("last cycle of QUIET");

        power_up(1'b0);
        deposit(3.0);
        await_edge(event_count - 1, first);
        place(15.0, first + QUIET_CYCLES, 1'b0);
        drain("first cycle after QUIET");

        // Both cells hold, and the first read releases the cell that is active next.
        for (int side = 0; side < 2; side++) begin
            #20_000 deposit(side ? 5.0 : 8.0);
            await_edge(event_count - 1, first);
            place(side ? 8.0 : 5.0, first + 30, 1'b0);
            await_accept(accepted);
            place(6.0, accepted + RECOVER_CYCLES - 1 + side, 1'b0);
            drain(side ? "first cycle after RECOVER_CYCLES" : "last cycle of RECOVER_CYCLES");
        end

        // over reaching the logic in a cell's hold cycle, and one cycle later
        for (int side = 0; side < 2; side++) begin
            #20_000 deposit(side ? 6.0 : 10.0);
            await_edge(event_count - 1, first);
            place_overload(first + PEAK_CYCLES + side);
            drain(side ? "over after the hold cycle" : "over in the hold cycle");
        end

        // the last cycle of over's tail, and the first after it
        for (int side = 0; side < 2; side++) begin
            #20_000 deposit(100.0);
            await_over_fall(fall);
            place(side ? 12.0 : 8.0, fall + OVER_TAIL_CYCLES + side, 1'b0);
            drain(side ? "first cycle after the overload tail" : "last cycle of the overload tail");
        end

        // OVERLOAD
        // 100 fC, then an event 1 to 50 us later, each after its own 100 fC, then three events after one
        for (int index = 0; index < 6; index++) begin
            #30_000 deposit(100.0);
            #(overload_delays_us[index] * 1000.0 - 20.0) deposit(overload_charges_fc[index]);
            drain($sformatf("%0.1f fC %0.0f us after 100 fC", overload_charges_fc[index], overload_delays_us[index]));
        end
        #30_000 deposit(100.0);
        #99_980 deposit(15.0);
        #99_980 deposit(4.0);
        #199_980 deposit(20.0);
        drain("events 100, 200 and 400 us after 100 fC");

        // RANDOM STREAMS
        for (int seed = 1; seed <= 3; seed++) begin
            power_up(1'b0);
            random_stream(seed, 12);
            drain($sformatf("random stream, seed %0d", seed));
        end

        // RESETS IN MID-EVENT
        // The event is dropped, and nothing stale is read after it.
        power_up(1'b0);
        deposit(25.0);
        #1_500;
        power_up(1'b0);
        deposit(7.0);
        drain("reset during a peak");
        #20_000 deposit(25.0);
        #5_000;
        power_up(1'b0);
        deposit(9.0);
        drain("reset during a hold");

        // TEST MODE
        // Cell A alone, atest follows out, and the tester's steps through Cinj.
        power_up(1'b1);
        inject(2.0);
        #20_000 inject(15.0);
        #20_000 inject(30.0);
        #4_000 inject(10.0);
        drain("test mode");
        power_up(1'b1);
        for (int side = 0; side < 2; side++) begin
            #20_000 inject(side ? 5.0 : 8.0);
            await_accept(accepted);
            place(6.0, accepted + RECOVER_CYCLES - 1 + side, 1'b1);
            drain(side ? "test mode, first cycle after RECOVER_CYCLES" : "test mode, last cycle of RECOVER_CYCLES");
        end

        // COVERAGE
        check_cover("the peak window", cover_peak[0], cover_peak[1]);
        check_cover("HOLD_GUARD", cover_guard[0], cover_guard[1]);
        check_cover("QUIET", cover_quiet[0], cover_quiet[1]);
        check_cover("RECOVER_CYCLES", cover_recover[0], cover_recover[1]);
        check_cover("the overload tail", cover_tail[0], cover_tail[1]);
        check_cover("over at the hold cycle", cover_over_at_hold[0], cover_over_at_hold[1]);
        check_cover("RECOVER_CYCLES in test mode", cover_test_recover[0], cover_test_recover[1]);
        if (lost_p !== lost) fail("lost differs from the prediction at the end");

        if (verbose) print_events;
        summary;
        $display("failures = %0d", failures);
        $finish(0);
    end

`else
    // RECORDS
    // +stimulus=FILE holds one command a line: "reset", "wait US", "charge FC" or "drain". Each event is
    // printed at the end.
    initial begin
        string path, command;
        int file, count;
        real value;
        if (!$value$plusargs("stimulus=%s", path)) $fatal(1, "usage: +stimulus=FILE");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot read %s", path);
        wait (calibrated);
        $display("# gain %0.3f mV/fC from the reference channel", gain_mv_per_fc);
        while (!$feof(file)) begin
            count = $fscanf(file, "%s", command);
            if (count != 1) break;
            if (command == "reset") begin
                power_up(1'b0);
            end else if (command == "drain") begin
                drain("record");
            end else if (command == "wait" || command == "charge") begin
                if ($fscanf(file, "%f", value) != 1) $fatal(1, "%s needs a number in %s", command, path);
                if (command == "wait") #($floor(value * 1000.0));
                else deposit(value);
            end else begin
                $fatal(1, "unknown command '%s' in %s", command, path);
            end
        end
        $fclose(file);
        drain("record");
        print_events;
        summary;
        $display("failures = %0d", failures);
        $finish(0);
    end
`endif

    initial begin
`ifdef RECORD
        #10s;
`else
        #40ms;
`endif
        fail("time-out");
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
