// Track-and-hold clock bench
`timescale 1ns/1ps

module tah_clock_tb;

    // Master clock period in ns
    localparam real TICK = 6.25;

    // Ticks of the phases
    localparam HOLD_TICKS   = 6;
    localparam GAP_TICKS    = 1;
    localparam TRACK_TICKS  = 8;
    localparam SAMPLE_TICKS = 16;

    // Ticks from a ben rise to the first hld, and that hld's length
    // The bootstrap's kick node falls when ben rises and rises with the first
    // hld, so the first sample after every start has one hld tick fewer.
    localparam HOLD_DELAY_TICKS = 1;
    localparam FIRST_HOLD_TICKS = HOLD_TICKS - HOLD_DELAY_TICKS;

    // Limit of every wait in ticks
    localparam TIMEOUT_TICKS = 64;

    // Phase codes as {trk, hld}
    localparam [1:0] NONE  = 2'b00;
    localparam [1:0] HOLD  = 2'b01;
    localparam [1:0] TRACK = 2'b10;

    // States for reset and run low, the start tick first
    localparam START_STATE = 0;
    localparam STATES      = 5;

    // Ports of the clock generator
    reg         mclk  = 1'b0;
    reg         rst_n = 1'b0;
    reg         run   = 1'b0;
    wire        trk;
    wire        hld;
    wire        ben;
    wire [11:0] count;

    // Tally and text of the checks
    integer passed = 0;
    integer failed = 0;
    reg [8*100-1:0] message;

    // Clock generator under test
    tah_clock dut (
        .mclk  (mclk),
        .rst_n (rst_n),
        .run   (run),
        .trk   (trk),
        .hld   (hld),
        .ben   (ben),
        .count (count)
    );

    // Drive the master clock
    always #(TICK / 2.0) mclk = ~mclk;

    // Count edges since reset release
    // Edge 16 after the release starts the first sample, so edges modulo 16
    // is the tick in which the outputs are sampled at the falling edge.
    integer edges = 0;
    always @(posedge mclk or negedge rst_n) begin
        if (!rst_n)
            edges <= 0;
        else
            edges <= edges + 1;
    end

    // Sample run at each rising edge for the watch
    reg run_sampled = 1'b0;
    always @(posedge mclk)
        run_sampled <= run;

    // Watch every tick for overlaps, missing gaps and the first hld
    // A ben rise followed by an edge that saw run low needs no hld, since the
    // phases stay low from that edge.
    reg     trk_last = 1'b0;
    reg     hld_last = 1'b0;
    reg     ben_last = 1'b0;
    reg     ben_rose = 1'b0;
    integer watched_ticks     = 0;
    integer overlaps          = 0;
    integer phase_rises       = 0;
    integer gap_misses        = 0;
    integer idle_misses       = 0;
    integer ben_rises         = 0;
    integer ben_misses        = 0;
    integer first_hold_misses = 0;
    always @(negedge mclk) begin
        if (rst_n) begin
            watched_ticks = watched_ticks + 1;
            if (trk && hld)
                overlaps = overlaps + 1;
            if (!ben && (trk || hld))
                idle_misses = idle_misses + 1;
            if (trk && !trk_last) begin
                phase_rises = phase_rises + 1;
                if (hld || hld_last)
                    gap_misses = gap_misses + 1;
            end
            if (hld && !hld_last) begin
                phase_rises = phase_rises + 1;
                if (trk || trk_last)
                    gap_misses = gap_misses + 1;
            end
            if (ben_rose && run_sampled && !(ben && hld && !hld_last && !trk))
                first_hold_misses = first_hold_misses + 1;
            if (ben && !ben_last) begin
                ben_rises = ben_rises + 1;
                if (hld || trk || edges % SAMPLE_TICKS != 0)
                    ben_misses = ben_misses + 1;
                if (hld && !hld_last)
                    first_hold_misses = first_hold_misses + 1;
            end
        end
        ben_rose = rst_n && ben && !ben_last;
        trk_last = trk;
        hld_last = hld;
        ben_last = ben;
    end

    // Count one check
    task check(input condition, input [8*100-1:0] what);
        begin
            if (condition) begin
                passed = passed + 1;
            end else begin
                failed = failed + 1;
                $display("FAIL at %0t: %0s", $realtime, what);
            end
        end
    endtask

    // Wait whole ticks
    // Every check samples the outputs at the falling edge of mclk, in the
    // middle of a tick, and changes run there, away from the rising edges.
    task wait_ticks(input integer ticks);
        begin
            repeat (ticks) @(negedge mclk);
        end
    endtask

    // Wait for ben to rise with both phases low
    task find_ben_rise;
        integer waited;
        reg     before;
        begin
            waited = 0;
            before = ben;
            @(negedge mclk);
            while (!(ben && !before) && waited < TIMEOUT_TICKS) begin
                before = ben;
                waited = waited + 1;
                @(negedge mclk);
            end
            check(ben && !before, "ben rises");
            $sformat(message, "ben rises at the next sample boundary, tick %0d after %0d ticks",
                     edges % SAMPLE_TICKS, waited);
            check(edges % SAMPLE_TICKS == 0 && waited < SAMPLE_TICKS, message);
            check({trk, hld} == NONE, "trk and hld low when ben rises");
        end
    endtask

    // Wait for ben to rise and then the first hld
    task wait_ben_rise;
        reg [1:0] phases_at_rise;
        begin
            find_ben_rise;
            phases_at_rise = {trk, hld};
            wait_ticks(HOLD_DELAY_TICKS);
            $sformat(message, "hld rises %0d tick after ben, trk and hld went from %b to %b, ben %0d",
                     HOLD_DELAY_TICKS, phases_at_rise, {trk, hld}, ben);
            check(phases_at_rise == NONE && {trk, hld} == HOLD && ben, message);
        end
    endtask

    // Measure one phase in ticks
    task measure(input [1:0] phases, output integer length);
        begin
            length = 0;
            while ({trk, hld} == phases && ben && length < TIMEOUT_TICKS) begin
                length = length + 1;
                @(negedge mclk);
            end
        end
    endtask

    // Check one phase length
    task check_length(input integer length, input integer expected,
                      input [8*20-1:0] phase);
        begin
            $sformat(message, "%0s lasts %0d ticks, expected %0d", phase, length, expected);
            check(length == expected, message);
        end
    endtask

    // Check one sample from its first hld tick
    task check_sample(input integer hold_ticks);
        integer    length;
        reg [11:0] first_count;
        begin
            first_count = count;
            measure(HOLD, length);
            check_length(length, hold_ticks, "hld");
            measure(NONE, length);
            check_length(length, GAP_TICKS, "first gap");
            measure(TRACK, length);
            check_length(length, TRACK_TICKS, "trk");
            measure(NONE, length);
            check_length(length, GAP_TICKS, "second gap");
            $sformat(message, "count steps from %0d to %0d", first_count, count);
            check(count == first_count + 12'd1, message);
        end
    endtask

    // Reset and release with run high
    task release_reset;
        begin
            @(negedge mclk);
            rst_n = 1'b0;
            run   = 1'b0;
            wait_ticks(2);
            rst_n = 1'b1;
            run   = 1'b1;
        end
    endtask

    // Reset and start up to the first hld
    task start;
        begin
            release_reset;
            wait_ben_rise;
        end
    endtask

    // Name a state
    function [8*10-1:0] state_name(input integer state);
        case (state)
            0:       state_name = "start tick";
            1:       state_name = "hld";
            2:       state_name = "first gap";
            3:       state_name = "trk";
            default: state_name = "second gap";
        endcase
    endfunction

    // Place a state in ticks after the sample boundary
    function integer state_tick(input integer state);
        case (state)
            1:       state_tick = 2;
            2:       state_tick = HOLD_TICKS;
            3:       state_tick = HOLD_TICKS + GAP_TICKS + 3;
            default: state_tick = SAMPLE_TICKS - 1;
        endcase
    endfunction

    // Give the phases of a state
    function [1:0] state_phases(input integer state);
        case (state)
            1:       state_phases = HOLD;
            3:       state_phases = TRACK;
            default: state_phases = NONE;
        endcase
    endfunction

    // Stop in a state
    // The start tick is the one between the ben rise and the first hld.
    // Every other state is entered after three samples, counting from the
    // first hld, which comes one tick after the boundary.
    task enter_state(input integer state);
        reg [11:0] expected_count;
        begin
            if (state == START_STATE) begin
                release_reset;
                find_ben_rise;
                expected_count = 12'd0;
            end else begin
                start;
                wait_ticks(3 * SAMPLE_TICKS + state_tick(state) - HOLD_DELAY_TICKS);
                expected_count = 12'd3;
            end
            $sformat(message, "outputs in %0s before the change", state_name(state));
            check(ben && {trk, hld} == state_phases(state) && count == expected_count, message);
        end
    endtask

    // Check reset in one state
    task check_reset_in(input integer state);
        begin
            $display("checking reset in %0s", state_name(state));
            enter_state(state);

            // Assert reset between edges
            // Checking before the next rising edge proves the reset asynchronous.
            #(TICK / 4.0) rst_n = 1'b0;
            #(TICK / 8.0);
            check(!trk && !hld && !ben && count == 12'd0,
                  "trk, hld, ben low and count 0 at once after reset");

            // Hold reset with the clock running
            wait_ticks(4);
            check(!trk && !hld && !ben && count == 12'd0,
                  "outputs stay low while in reset");
        end
    endtask

    // Check run falling in one state
    task check_run_low_in(input integer state);
        integer    active;
        reg [11:0] held_count;
        begin
            $display("checking run low in %0s", state_name(state));
            enter_state(state);

            // Drop run between edges
            run = 1'b0;
            wait_ticks(1);
            check({trk, hld} == NONE && ben, "phases low one tick after run falls, ben high");
            wait_ticks(1);
            check({trk, hld} == NONE && !ben, "ben low one tick after the phases");

            // Hold run low
            held_count = count;
            active = 0;
            repeat (3 * SAMPLE_TICKS) begin
                @(negedge mclk);
                if (trk || hld || ben)
                    active = active + 1;
            end
            check(active == 0, "phases and ben stay low while run is low");
            check(count == held_count, "count holds while ben is low");

            // Restart with hld first
            run = 1'b1;
            wait_ben_rise;
            check_sample(FIRST_HOLD_TICKS);
            check_sample(HOLD_TICKS);
        end
    endtask

    integer state;

    initial begin
        $timeformat(-9, 3, " ns", 0);
        $display("tah_clock_tb: 160 MHz master clock, %0d ticks a sample", SAMPLE_TICKS);

        // Check the reset state
        $display("checking reset state");
        run = 1'b1;
        wait_ticks(4);
        check(!trk && !hld && !ben && count == 12'd0, "outputs low in reset");

        // Check run low after reset
        $display("checking run low after reset");
        run = 1'b0;
        rst_n = 1'b1;
        wait_ticks(3 * SAMPLE_TICKS);
        check(!trk && !hld && !ben && count == 12'd0, "outputs stay low while run is low");

        // Check the phase order and lengths
        $display("checking phase order and ticks");
        run = 1'b1;
        wait_ben_rise;
        check(count == 12'd0, "count 0 at the first hld");
        check_sample(FIRST_HOLD_TICKS);
        repeat (7) check_sample(HOLD_TICKS);

        // Check the counter wrap
        $display("checking counter wrap");
        wait_ticks((4095 - 8) * SAMPLE_TICKS);
        $sformat(message, "count 4095 before the wrap, read %0d", count);
        check(count == 12'd4095, message);
        check_sample(HOLD_TICKS);
        check(count == 12'd0, "count wraps to 0");

        // Check reset in every state
        for (state = 0; state < STATES; state = state + 1)
            check_reset_in(state);

        // Check run low in every state
        for (state = 0; state < STATES; state = state + 1)
            check_run_low_in(state);

        // Check what the watch saw
        $display("checking watch over %0d ticks", watched_ticks);
        $sformat(message, "trk and hld high together in %0d ticks", overlaps);
        check(overlaps == 0, message);
        $sformat(message, "gap missing before %0d of %0d phase rises", gap_misses, phase_rises);
        check(gap_misses == 0 && phase_rises > 0, message);
        $sformat(message, "phase high with ben low in %0d ticks", idle_misses);
        check(idle_misses == 0, message);
        $sformat(message, "%0d of %0d ben rises off a boundary or with a phase high",
                 ben_misses, ben_rises);
        check(ben_misses == 0 && ben_rises > 0, message);
        $sformat(message, "%0d hld rises with a ben rise or missing one tick after it, %0d ben rises",
                 first_hold_misses, ben_rises);
        check(first_hold_misses == 0, message);

        $display("tah_clock_tb: %0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "tah_clock_tb: failed");
        $finish(0);
    end

endmodule
