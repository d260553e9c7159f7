// Self-checking testbench of bhima_ctrl with the buffer's model and a SAR that acquires on ready.
`timescale 1ns / 1ps

module ctrl_bench;

    localparam real CLOCK_NS     = 100.0;  // SAR clock, 10 MHz
    localparam int  FAST_ACQUIRE = 10;     // clocks: 1 us acquisition in fast mode
    localparam int  LP_ACQUIRE   = 80;     // clocks: 8 us in low-power mode
    localparam real TOLERANCE    = 4e-3;   // V: largest |vout - 2 vin| of a kept sample
    localparam real WATCHDOG_NS  = 50e6;

    // DEVICE AND MODEL
    logic clk      = 1'b0;
    logic rst_n    = 1'b0;
    logic fast_req = 1'b0;
    logic fast;
    logic ready;
    logic step     = 1'b0;
    real  vin      = 0.4;
    real  vout;

    bhima_ctrl dut (.clk, .rst_n, .fast_req, .fast, .ready);
    bhima_model model (.step, .vin, .fast, .vout);

    // The waits are read from the controller, so the bench follows any setting of its parameters.
    int  reset_wait;
    int  to_fast_wait;
    int  to_lp_wait;
    real step_ns;

    always #(CLOCK_NS / 2) clk = ~clk;

    initial begin
        reset_wait   = dut.RESET_WAIT;
        to_fast_wait = dut.TO_FAST_WAIT;
        to_lp_wait   = dut.TO_LP_WAIT;
        step_ns      = model.DT * 1e9;
        forever #(step_ns / 2) step = ~step;
    end

    // FAILURES
    int failures = 0;
    bit unable   = 0;  // a check could not run

    task automatic fail(input string what);
        failures++;
        $display("FAIL %t, clock %0d: %s", $realtime, edges, what);
    endtask

    // CLOCK COUNT AND THE REQUEST AS THE SEQUENCER SEES IT
    int   edges          = 0;
    int   released_edges = 0;     // rising edges since rst_n went high
    logic sync_first     = 1'b0;
    logic sync_second    = 1'b0;
    logic request_used   = 1'b0;  // synchronised request at the last edge
    bit   asked[2];               // request levels seen at the edges of the running wait
    int   wait_end       = -1;    // edge at which the running wait ends
    int   dropped_at     = -1;    // edge at which ready last fell
    string changes       = "";    // F, L: fast changed to 1, 0; R: reset asserted

    always @(posedge clk) begin
        edges++;
        released_edges = rst_n ? released_edges + 1 : 0;
        if (released_edges == 2) wait_end = edges + reset_wait;
        if (released_edges >= 3) begin
            request_used = sync_second;
            asked[sync_second] = 1;
            sync_second = sync_first;
            sync_first  = fast_req;
        end
    end

    always @(negedge rst_n) begin
        released_edges = 0;
        sync_first     = 1'b0;
        sync_second    = 1'b0;
        asked          = '{0, 0};
        wait_end       = -1;
        dropped_at     = -1;
        changes        = {changes, "R"};
        #1;
        if (fast !== 1'b0 || ready !== 1'b0) fail("fast or ready not low 1 ns after rst_n was asserted");
    end

    // RULES, CHECKED AT EVERY CLOCK
    logic fast_before  = 1'b0;
    logic ready_before = 1'b0;

    always @(negedge clk) begin
        if ($isunknown({fast, ready})) fail("fast or ready unknown");
        if (!rst_n || released_edges < 2) begin
            if (fast !== 1'b0 || ready !== 1'b0) fail("fast or ready not low before the reset's synchronised release");
        end else begin
            check_clock();
        end
        fast_before  = fast;
        ready_before = ready;
    end

    task automatic check_clock();
        bit fast_changed = fast != fast_before;
        bit ready_rose   = ready && !ready_before;
        bit ready_fell   = !ready && ready_before;
        bit to_apply;

        if (wait_end >= 0 && edges < wait_end) begin
            if (fast_changed) fail($sformatf("fast changed %0d clocks before the end of a wait", wait_end - edges));
            if (ready) fail($sformatf("ready high %0d clocks before the end of a wait", wait_end - edges));
        end else if (wait_end >= 0 && edges == wait_end) begin
            to_apply = asked[!fast_before];
            if (to_apply && !fast_changed) fail("a request seen during the wait was not applied at its end");
            if (!to_apply && fast_changed) fail("fast changed at the end of a wait with no request");
            if (!to_apply && !ready_rose) fail("ready did not rise at the end of the wait");
            if (fast_changed && ready) fail("ready rose as fast changed");
            wait_end = -1;
        end else if (dropped_at >= 0 && edges == dropped_at + 1) begin
            if (!fast_changed) fail("fast did not change one clock after ready fell");
            if (ready) fail("ready rose one clock after it fell");
        end else begin
            if (fast_changed) fail("fast changed with no wait ending and no drop of ready one clock before");
            if (!ready_before) fail("ready low with no wait running");
            else if (request_used != fast_before && !ready_fell) fail("ready stayed high with a request standing");
            else if (request_used == fast_before && ready_fell) fail("ready fell with no request");
        end

        if (ready_fell) dropped_at = edges;
        if (fast_changed) begin
            if (ready_before) fail("ready was high in the clock before fast changed");
            wait_end = edges + (fast ? to_fast_wait : to_lp_wait);
            asked = '{0, 0};
            asked[request_used] = 1;
            changes = {changes, fast ? "F" : "L"};
        end
    endtask

    // SAR: ACQUIRES ON READY, KEEPS A SAMPLE ONLY IF READY STAYED HIGH THROUGH IT
    int   kept_fast = 0;
    int   kept_lp   = 0;
    int   repeated  = 0;
    bit   acquiring = 0;
    bit   intact    = 0;
    bit   mode_held = 0;
    logic acquire_mode;
    int   acquire_left;
    real  worst_error = 0.0;
    event acquisition_started;

    always @(negedge ready) intact = 0;
    always @(fast) mode_held = 0;

    always @(posedge clk) begin
        if (acquiring) acquire_left--;
        if (acquiring && acquire_left == 0) begin
            acquiring = 0;
            if (intact) begin
                if (!mode_held) fail("fast changed during an acquisition that ready kept valid");
                if (magnitude(vout - 2.0 * vin) > worst_error) worst_error = magnitude(vout - 2.0 * vin);
                if (magnitude(vout - 2.0 * vin) > TOLERANCE)
                    fail($sformatf("kept sample off by %.2f mV (vin %.4f V, vout %.4f V, %s mode)",
                                   1e3 * (vout - 2.0 * vin), vin, vout, acquire_mode ? "fast" : "low-power"));
                if (acquire_mode) kept_fast++;
                else kept_lp++;
            end else begin
                repeated++;
            end
        end
        if (!acquiring && ready) begin
            acquiring    = 1;
            intact       = 1;
            mode_held    = 1;
            acquire_mode = fast;
            acquire_left = fast ? FAST_ACQUIRE : LP_ACQUIRE;
            vin          = next_input(vin);
            -> acquisition_started;
        end
    end

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // Input steps of at most 0.2 V inside 0.2..0.6 V keep each output step within the 0.4 V that the
    // settling limits are given for.
    function automatic real next_input(input real now);
        real low  = (now - 0.2 > 0.2) ? now - 0.2 : 0.2;
        real high = (now + 0.2 < 0.6) ? now + 0.2 : 0.6;
        return low + (high - low) * $urandom_range(1000) / 1000.0;
    endfunction

    // STIMULUS HELPERS
    task automatic clocks(input int count);
        repeat (count) @(posedge clk);
    endtask

    // Waits for the next rising edge, then for a share of the period, so stimulus stays off the edges.
    task automatic at_phase(input real share);
        @(posedge clk);
        #(share * CLOCK_NS);
    endtask

    task automatic pulse(input logic level, input real start_share, input real width_ns);
        at_phase(start_share);
        fast_req = level;
        #(width_ns);
        fast_req = !level;
    endtask

    task automatic reset_pulse(input real start_share, input real width_ns);
        at_phase(start_share);
        rst_n = 1'b0;
        #(width_ns);
        rst_n = 1'b1;
    endtask

    task automatic after_change(input int count);
        @(fast);
        clocks(count);
    endtask

    task automatic kept_samples(input int count);
        int goal  = kept_fast + kept_lp + count;
        int limit = reset_wait + count * (LP_ACQUIRE + 10) + 4 * (to_fast_wait + to_lp_wait);
        for (int waited = 0; kept_fast + kept_lp < goal; waited++) begin
            if (waited > limit) begin
                fail($sformatf("no %0d kept samples within %0d clocks", count, limit));
                unable = 1;
                return;
            end
            @(posedge clk);
        end
    endtask

    // Waits out a request's three clocks to the drop of ready, then until ready has stayed high for
    // three clocks, and checks the changes of fast since the last case.
    task automatic settle(input string name, input string expected);
        int high  = 0;
        int limit = reset_wait + 4 * (to_fast_wait + to_lp_wait) + 100;
        clocks(4);
        for (int waited = 0; high < 3; waited++) begin
            if (waited > limit) begin
                fail($sformatf("%s: ready not high within %0d clocks", name, limit));
                unable = 1;
                break;
            end
            @(negedge clk);
            high = ready ? high + 1 : 0;
        end
        if (fast !== fast_req) fail($sformatf("%s: fast %b does not follow fast_req %b", name, fast, fast_req));
        if (expected != "*" && changes != expected)
            fail($sformatf("%s: changes '%s', expected '%s'", name, changes, expected));
        else
            $display("ok   %-58s changes '%s'", name, changes);
        changes = "";
    endtask

    // CASES
    initial begin
        $timeformat(-9, 0, " ns", 12);

        // power-up reset, released between edges
        #(3.3 * CLOCK_NS) rst_n = 1'b1;
        settle("power-up reset wait", "");
        kept_samples(3);

        // level requests inside acquisitions, both directions
        @(acquisition_started);
        clocks(5);
        at_phase(0.3);
        fast_req = 1'b1;
        settle("to fast, early in a low-power acquisition", "F");
        kept_samples(5);
        @(acquisition_started);
        clocks(8);
        at_phase(0.6);
        fast_req = 1'b0;
        settle("to low power, late in a fast acquisition", "L");
        kept_samples(2);

        // requests during a mode-change wait
        at_phase(0.2);
        fast_req = 1'b1;
        after_change(20);
        at_phase(0.7);
        fast_req = 1'b0;
        settle("to fast, withdrawn during its wait", "FL");
        at_phase(0.2);
        fast_req = 1'b1;
        settle("to fast", "F");
        at_phase(0.2);
        fast_req = 1'b0;
        after_change(to_lp_wait / 2);
        at_phase(0.45);
        fast_req = 1'b1;
        settle("to low power, withdrawn during its wait", "LF");
        at_phase(0.2);
        fast_req = 1'b0;
        settle("to low power", "L");
        kept_samples(1);

        // Short pulses: the first synchroniser stage samples fast_req at each rising edge, so a pulse
        // with no edge inside it is never seen, and every other pulse is applied. In silicon a pulse
        // that meets one edge inside that flop's setup or hold window can still be lost, which the
        // two-clock rule allows.
        pulse(1'b1, 0.2, 30.0);
        settle("30 ns high pulse between edges (lost)", "");
        pulse(1'b1, 0.85, 30.0);
        settle("30 ns high pulse across an edge (applied)", "FL");
        pulse(1'b1, 0.4, CLOCK_NS);
        settle("one-clock high pulse (applied)", "FL");
        pulse(1'b1, 0.4, 1.5 * CLOCK_NS);
        settle("1.5-clock high pulse (applied)", "FL");
        pulse(1'b1, 0.4, 2.5 * CLOCK_NS);
        settle("2.5-clock high pulse (applied)", "FL");
        at_phase(0.5);
        fast_req = 1'b1;
        settle("to fast", "F");
        kept_samples(2);
        pulse(1'b0, 0.2, 30.0);
        settle("30 ns low pulse between edges (lost)", "");
        pulse(1'b0, 0.85, 30.0);
        settle("30 ns low pulse across an edge (applied)", "LF");
        pulse(1'b0, 0.4, CLOCK_NS);
        settle("one-clock low pulse (applied)", "LF");
        pulse(1'b0, 0.4, 1.5 * CLOCK_NS);
        settle("1.5-clock low pulse (applied)", "LF");
        pulse(1'b0, 0.4, 2.5 * CLOCK_NS);
        settle("2.5-clock low pulse (applied)", "LF");

        // pulses during a mode-change wait
        at_phase(0.5);
        fast_req = 1'b0;
        after_change(10);
        pulse(1'b1, 0.2, 30.0);
        settle("30 ns high pulse between edges in the wait (lost)", "L");
        at_phase(0.5);
        fast_req = 1'b1;
        after_change(10);
        pulse(1'b0, 0.85, 30.0);
        settle("30 ns low pulse across an edge in the wait", "FLF");
        at_phase(0.5);
        fast_req = 1'b0;
        after_change(10);
        pulse(1'b1, 0.4, 2.5 * CLOCK_NS);
        settle("2.5-clock high pulse in the wait", "LFL");

        // one-edge pulses seen by the sequencer exactly in the drop clock and at the end of a wait
        at_phase(0.5);
        fast_req = 1'b1;
        pulse(1'b0, 0.85, 30.0);
        settle("30 ns low pulse seen in the clock after ready fell", "FLF");
        at_phase(0.5);
        fast_req = 1'b0;
        after_change(10);
        at_phase(0.5);
        fast_req = 1'b1;
        clocks(to_lp_wait - 15);
        pulse(1'b0, 0.85, 30.0);
        settle("30 ns low pulse seen at the end of a wait", "LFLF");

        // rst_n asserted mid-operation, and requests during the reset wait
        kept_samples(2);
        @(acquisition_started);
        clocks(4);
        reset_pulse(0.37, 3.2 * CLOCK_NS);
        settle("reset in a fast acquisition, request held through it", "RF");
        kept_samples(3);
        at_phase(0.5);
        fast_req = 1'b0;
        settle("to low power", "L");
        @(acquisition_started);
        clocks(30);
        reset_pulse(0.61, 0.3 * CLOCK_NS);
        clocks(reset_wait / 4);
        pulse(1'b1, 0.3, 10 * CLOCK_NS);
        settle("30 ns reset, 10-clock request pulse in the reset wait", "RFL");
        reset_pulse(0.15, 5 * CLOCK_NS);
        clocks(reset_wait / 2);
        at_phase(0.9);
        fast_req = 1'b1;
        settle("reset, request raised in the reset wait", "RF");
        at_phase(0.5);
        fast_req = 1'b0;
        after_change(to_lp_wait / 3);
        reset_pulse(0.5, 2 * CLOCK_NS);
        settle("reset in a mode-change wait", "LR");
        at_phase(0.5);
        fast_req = 1'b1;
        @(negedge ready);
        #(0.5 * CLOCK_NS) rst_n = 1'b0;
        #(0.3 * CLOCK_NS) rst_n = 1'b1;
        settle("reset in the clock between ready falling and fast changing", "RF");
        kept_samples(2);

        // random requests at random phases
        for (int event_index = 0; event_index < 60; event_index++) begin
            clocks($urandom_range(to_lp_wait * 2));
            at_phase((1 + $urandom_range(98)) / 100.0);
            if ($urandom_range(1) != 0) fast_req = !fast_req;
            else pulse(!fast_req, (1 + $urandom_range(98)) / 100.0, 10.0 + $urandom_range(400));
        end
        settle("60 random requests and pulses", "*");
        kept_samples(3);

        report_and_finish();
    end

    initial begin
        #(WATCHDOG_NS);
        fail("the cases did not finish within the watchdog time");
        unable = 1;
        report_and_finish();
    end

    // SUMMARY
    task automatic report_and_finish();
        if (kept_fast == 0 || kept_lp == 0) begin
            fail("no kept sample in one of the modes, so sample values went unchecked");
            unable = 1;
        end
        $display("waits read from the controller: reset %0d, to fast %0d, to low power %0d clocks",
                 reset_wait, to_fast_wait, to_lp_wait);
        $display("kept samples: %0d fast, %0d low power; repeated: %0d; worst error %.3f mV (tolerance %.1f mV)",
                 kept_fast, kept_lp, repeated, 1e3 * worst_error, 1e3 * TOLERANCE);
        $display("failures = %0d", failures);
        if (unable) $fatal(1, "a check could not run");
        $finish;
    endtask

endmodule
