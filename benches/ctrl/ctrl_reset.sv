// Reset test of bhima_ctrl, for the RTL and the gate-level netlist: outputs must be known once rst_n is asserted.
`timescale 1ns / 1ps

module ctrl_reset;

    localparam real CLOCK_NS   = 100.0;  // SAR clock, 10 MHz
    localparam int  WAIT_LIMIT = 20000;  // clocks: far beyond any wait the controller may be given

    logic clk      = 1'b0;
    logic rst_n    = 1'b1;
    logic fast_req = 1'b0;
    logic running  = 1'b0;
    logic checking = 1'b0;
    wire  fast;
    wire  ready;

    bhima_ctrl dut (.clk(clk), .rst_n(rst_n), .fast_req(fast_req), .fast(fast), .ready(ready));

    always #(CLOCK_NS / 2) if (running) clk = ~clk;

    // UNKNOWN OUTPUTS
    integer unknown = 0;
    integer samples = 0;
    bit     unable  = 0;

    task automatic sample(input string when);
        samples = samples + 1;
        if ($isunknown(fast)) begin
            unknown = unknown + 1;
            $display("FAIL %t: fast is %b %s", $realtime, fast, when);
        end
        if ($isunknown(ready)) begin
            unknown = unknown + 1;
            $display("FAIL %t: ready is %b %s", $realtime, ready, when);
        end
    endtask

    always @(negedge clk) if (checking) sample("at a falling clock edge");
    always @(fast or ready) if (checking) sample("as it changed");

    task automatic until_ready(input string what);
        integer waited;
        waited = 0;
        repeat (4) @(posedge clk);
        while (ready !== 1'b1 && waited < WAIT_LIMIT) begin
            @(posedge clk);
            waited = waited + 1;
        end
        if (ready !== 1'b1) begin
            $display("FAIL %t: ready did not rise within %0d clocks %s", $realtime, WAIT_LIMIT, what);
            unable = 1;
        end else begin
            $display("ok   %t: ready high %s", $realtime, what);
        end
    endtask

    // CASES
    initial begin
        $timeformat(-9, 0, " ns", 12);

        // power-up with the clock stopped: rst_n alone must clear the outputs
        #10 rst_n = 1'b0;
        #5 checking = 1'b1;
        sample("with rst_n asserted and no clock");
        #20 running = 1'b1;
        #(3.3 * CLOCK_NS) rst_n = 1'b1;
        until_ready("after the power-up reset");

        // a mode change each way
        #(0.3 * CLOCK_NS) fast_req = 1'b1;
        until_ready("after the change to fast mode");
        #(0.3 * CLOCK_NS) fast_req = 1'b0;
        until_ready("after the change to low-power mode");

        // reset asserted in fast mode with the clock running, and a reset shorter than a clock
        #(0.3 * CLOCK_NS) fast_req = 1'b1;
        until_ready("in fast mode");
        #(0.4 * CLOCK_NS) rst_n = 1'b0;
        #1 sample("1 ns after rst_n was asserted in fast mode");
        #(2.5 * CLOCK_NS) rst_n = 1'b1;
        until_ready("after a reset in fast mode, request held");
        @(posedge clk);
        #(0.2 * CLOCK_NS) rst_n = 1'b0;
        #1 sample("1 ns after a short rst_n pulse began");
        #(0.3 * CLOCK_NS) rst_n = 1'b1;
        until_ready("after a reset of 30 ns");

        checking = 1'b0;
        $display("samples: %0d of each output", samples);
        $display("unknown_outputs = %0d", unknown);
        if (unable) $fatal(1, "a check could not run");
        $finish;
    end

endmodule
