// Event sequencer for the two hold cells of one channel.
module sequencer #(
    parameter int PEAK_CYCLES       = 20,
    parameter int HOLD_GUARD_CYCLES = 5,
    parameter int QUIET_CYCLES      = 40,
    parameter int RECOVER_CYCLES    = 25,
    parameter int OVER_TAIL_CYCLES  = 100,
    // Start-up windows, counted from rst_n: csa_reset, then csa_fast, then the
    // first event taken. The CSA keeps its fast integrator on for about 130 us
    // after csa_fast falls, and events in that time read low, so triggers are
    // ignored until 250 us after rst_n. Each must exceed SYNC_CYCLES, they must
    // rise in this order, and ARM_CYCLES must fit the 12-bit start-up counter.
    parameter int RESET_CYCLES      = 100,
    parameter int FAST_CYCLES       = 500,
    parameter int ARM_CYCLES        = 2500
) (
    input  logic clk,
    input  logic rst_n,
    input  logic trigger,
    input  logic over,             // overload comparator, asynchronous
    input  logic read_done,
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
    output logic csa_fast
);

    // Cell modes, coded as {sample, bleed} so the controls come straight from flops
    localparam logic [1:0] TRACK = 2'b11;
    localparam logic [1:0] PEAK  = 2'b10;
    localparam logic [1:0] HOLD  = 2'b00;

    // The reset synchroniser takes two cycles after rst_n rises, so the start-up
    // counter stops that much earlier to keep both windows referred to rst_n.
    localparam int SYNC_CYCLES    = 2;

    // Counter widths follow the windows
    localparam int PEAK_BITS    = $clog2(PEAK_CYCLES + 1);
    localparam int GUARD_BITS   = $clog2(HOLD_GUARD_CYCLES + 1);
    localparam int QUIET_BITS   = $clog2(QUIET_CYCLES + 1);
    localparam int RECOVER_BITS = $clog2(RECOVER_CYCLES + 1);
    localparam int TAIL_BITS    = $clog2(OVER_TAIL_CYCLES + 1);

    // RESET SYNCHRONISER
    logic [1:0] reset_pipe;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_pipe <= 2'b00;
        else        reset_pipe <= {reset_pipe[0], 1'b1};

    assign reset_n = reset_pipe[1];

    // INPUT SYNCHRONISERS
    // These flops have no reset, so they follow the pins through reset and the
    // edge history starts from the synchronised level. A comparator that is
    // already high at reset release then gives no edge.
    logic [1:0] trigger_pipe;     // [0] metastable, [1] synchronised
    logic       trigger_last;
    logic [1:0] over_pipe;        // [0] metastable, [1] synchronised
    logic [2:0] read_pipe;        // [0] metastable, [1] synchronised, [2] one cycle later
    logic       read_last;

    always_ff @(posedge clk) begin
        trigger_pipe <= {trigger_pipe[0], trigger};
        trigger_last <= trigger_pipe[1];
        over_pipe    <= {over_pipe[0], over};
        read_pipe    <= {read_pipe[1:0], read_done};
        read_last    <= read_pipe[2];
    end

    // START-UP WINDOWS
    logic [11:0] startup_count;
    logic        armed;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            startup_count <= '0;
            csa_reset     <= 1'b1;
            csa_fast      <= 1'b1;
            armed         <= 1'b0;
        end else begin
            if (!armed)
                startup_count <= startup_count + 1'b1;
            if (startup_count == 12'(RESET_CYCLES - SYNC_CYCLES - 1))
                csa_reset <= 1'b0;
            if (startup_count == 12'(FAST_CYCLES - SYNC_CYCLES - 1))
                csa_fast <= 1'b0;
            if (startup_count == 12'(ARM_CYCLES - SYNC_CYCLES - 1))
                armed <= 1'b1;
        end

    // EVENTS
    logic trigger_edge;
    logic read_accept;

    assign trigger_edge = armed && trigger_pipe[1] && !trigger_last;

    // A read counts once the synchronised pin has been high for two cycles.
    assign read_accept = valid && read_pipe[2] && read_pipe[1] && !read_last;

    // OVERLOAD HISTORY
    // The shaper's baseline still moves for a few microseconds after the CSA
    // returns into its linear range, so over_recent outlasts the comparator.
    logic [TAIL_BITS-1:0] tail_left;    // cycles left of over_recent after over falls
    logic                 over_recent;

    assign over_recent = over_pipe[1] || tail_left != '0;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            tail_left <= '0;
        else if (over_pipe[1])
            tail_left <= TAIL_BITS'(OVER_TAIL_CYCLES);
        else if (tail_left != '0)
            tail_left <= tail_left - 1'b1;

    // CELL STATE
    logic [1:0][1:0]              mode;        // per cell, index 0 is cell A
    logic [1:0][RECOVER_BITS-1:0] recover;     // tracking cycles left after a release
    logic [1:0]                   piled;       // per cell, the held level may carry another event
    logic [1:0]                   overloaded;  // per cell, the CSA left its linear range
    logic [PEAK_BITS-1:0]         peak_count;
    logic [GUARD_BITS-1:0]        guard_left;  // cycles left of the guard after a hold
    logic [QUIET_BITS-1:0]        quiet_left;  // cycles left in which an edge follows the last too closely
    logic                         guard_cell;  // the cell that went to hold last
    logic                         active;
    logic                         shown;

    logic [1:0][1:0]              mode_next;
    logic [1:0][RECOVER_BITS-1:0] recover_next;
    logic [1:0]                   piled_next;
    logic [1:0]                   overloaded_next;
    logic [PEAK_BITS-1:0]         peak_count_next;
    logic [GUARD_BITS-1:0]        guard_left_next;
    logic                         guard_cell_next;
    logic                         guard_open;
    logic [QUIET_BITS-1:0]        quiet_left_next;
    logic                         quiet_recent;
    logic                         active_next;
    logic                         shown_next;
    logic                         lost_next;
    logic                         valid_next;

    always_comb begin
        mode_next       = mode;
        recover_next    = recover;
        piled_next      = piled;
        overloaded_next = overloaded;
        peak_count_next = peak_count;
        guard_left_next = guard_left;
        guard_cell_next = guard_cell;
        guard_open      = guard_left != '0;
        quiet_left_next = quiet_left;
        quiet_recent    = quiet_left != '0;
        active_next     = active;
        shown_next      = shown;
        lost_next       = lost;

        for (int i = 0; i < 2; i++) begin
            if (recover[i] != '0)
                recover_next[i] = recover[i] - 1'b1;
            if (mode[i] == PEAK && over_recent)
                overloaded_next[i] = 1'b1;
        end

        if (guard_open)
            guard_left_next = guard_left - 1'b1;
        if (quiet_recent)
            quiet_left_next = quiet_left - 1'b1;

        // End of the peak window
        if (mode[active] == PEAK) begin
            if (peak_count == PEAK_BITS'(PEAK_CYCLES - 1)) begin
                mode_next[active] = HOLD;
                active_next       = test_mode ? 1'b0 : !active;
                guard_cell_next   = active;
                guard_left_next   = GUARD_BITS'(HOLD_GUARD_CYCLES - 1);
                guard_open        = 1'b1;
            end else begin
                peak_count_next = peak_count + 1'b1;
            end
        end

        // Readout of the oldest held cell
        // A read clears lost, so lost covers the events since the previous read. An
        // event in the same cycle as the read sets it again. The flags belong to the
        // cell, and leave with the level that they mark.
        if (read_accept) begin
            mode_next[shown]       = TRACK;
            recover_next[shown]    = RECOVER_BITS'(RECOVER_CYCLES);
            piled_next[shown]      = 1'b0;
            overloaded_next[shown] = 1'b0;
            lost_next              = 1'b0;
        end

        // The mux moves on only when its cell stops holding, so it always shows the oldest
        if (mode_next[shown] != HOLD && mode_next[!shown] == HOLD)
            shown_next = !shown;

        // Trigger, seen against the cell that is active after this cycle's hold
        if (trigger_edge) begin
            quiet_left_next = QUIET_BITS'(QUIET_CYCLES - 1);

            if (mode_next[active_next] == TRACK && recover_next[active_next] == '0) begin
                mode_next[active_next]       = PEAK;
                piled_next[active_next]      = quiet_recent;
                overloaded_next[active_next] = over_recent;
                peak_count_next              = '0;
            end else if (mode_next[active_next] == PEAK) begin
                piled_next[active_next] = 1'b1;
            end else begin
                lost_next = 1'b1;
            end

            // The edge reaches the logic after the charge, so a cell that held just
            // before it may already carry the start of the new pulse.
            if (guard_open && mode_next[guard_cell_next] == HOLD)
                piled_next[guard_cell_next] = 1'b1;
        end
    end

    assign valid_next = mode_next[0] == HOLD || mode_next[1] == HOLD;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            mode       <= {TRACK, TRACK};
            recover    <= '0;
            piled      <= '0;
            overloaded <= '0;
            peak_count <= '0;
            guard_left <= '0;
            guard_cell <= 1'b0;
            quiet_left <= '0;
            active     <= 1'b0;
            shown      <= 1'b0;
            valid      <= 1'b0;
            lost       <= 1'b0;
        end else begin
            mode       <= mode_next;
            recover    <= recover_next;
            piled      <= piled_next;
            overloaded <= overloaded_next;
            peak_count <= peak_count_next;
            guard_left <= guard_left_next;
            guard_cell <= guard_cell_next;
            quiet_left <= quiet_left_next;
            active     <= active_next;
            shown      <= shown_next;
            valid      <= valid_next;
            lost       <= lost_next;
        end

    // OUTPUTS
    assign sample_a  = mode[0][1];
    assign bleed_a   = mode[0][0];
    assign sample_b  = mode[1][1];
    assign bleed_b   = mode[1][0];
    assign pileup    = piled[shown];
    assign overload  = overloaded[shown];
    assign select_b  = shown;
    assign read_cell = shown;
    assign atest_en  = test_mode;

endmodule
