// Testbench of bhima_model: drives vin and the mode pin from plusargs and writes vout to a file.
module bhima_model_tb;

    localparam real DT = 0.5e-9;               // s, the model's step
    localparam real PI = 3.14159265358979;

    logic step = 1'b0;
    logic fast;
    real  vin, vout;

    bhima_model #(.DT(DT)) dut (.step(step), .vin(vin), .fast(fast), .vout(vout));

    // SETTINGS
    // +stimulus=step       vin +from -> +to at 1 us with a 5 ns edge (0.3 -> 0.5 V unless given);
    //                      every sample to +stop_us
    // +stimulus=staircase  vin from +from to +to in +points levels, +dwell_us each; vout at each end
    // +stimulus=sine       vin = +offset + +amplitude sin(2 pi +freq t); +settle_us, then +samples
    //                      samples at +sample_us
    // +stimulus=modes      vin at +from; fast toggles every +dwell_us, +points times; every sample
    string stimulus, out_path;
    real   stop_us = 5.0, from = 0.2, to = 0.6, dwell_us = 2.0, offset = 0.4, amplitude = 0.2;
    real   freq = 100.0e3, settle_us = 20.0, sample_us = 0.1;
    int    points = 401, samples = 4096, mode = 1;
    int    out;

    task automatic tick(int count);
        repeat (count) begin
            #1 step = 1'b1;
            #1 step = 1'b0;
        end
    endtask

    function automatic int steps(real microseconds);
        return int'(microseconds * 1.0e-6 / DT);
    endfunction

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus)) $fatal(1, "bhima_model_tb: no +stimulus");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "bhima_model_tb: no +out");
        void'($value$plusargs("stop_us=%f", stop_us));
        void'($value$plusargs("from=%f", from));
        void'($value$plusargs("to=%f", to));
        void'($value$plusargs("dwell_us=%f", dwell_us));
        void'($value$plusargs("offset=%f", offset));
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("freq=%f", freq));
        void'($value$plusargs("settle_us=%f", settle_us));
        void'($value$plusargs("sample_us=%f", sample_us));
        void'($value$plusargs("points=%d", points));
        void'($value$plusargs("samples=%d", samples));
        void'($value$plusargs("fast=%d", mode));
        out = $fopen(out_path, "w");
        if (out == 0) $fatal(1, "bhima_model_tb: cannot write %s", out_path);
        fast = mode != 0;

        case (stimulus)
            // STEP
            "step": begin
                automatic int edge_start = steps(1.0), edge_steps = steps(0.005);
                if (!$test$plusargs("from=")) from = 0.3;
                if (!$test$plusargs("to=")) to = 0.5;
                for (int n = 0; n < steps(stop_us); n++) begin
                    if (n < edge_start) vin = from;
                    else if (n < edge_start + edge_steps) vin = from + (to - from) * real'(n - edge_start) / real'(edge_steps);
                    else vin = to;
                    tick(1);
                    $fwrite(out, "%.6e %.9e %.9e\n", n * DT, vin, vout);
                end
            end

            // STAIRCASE
            "staircase": begin
                for (int k = 0; k < points; k++) begin
                    vin = from + (to - from) * real'(k) / real'(points - 1);
                    tick(steps(dwell_us));
                    $fwrite(out, "%.9e %.9e\n", vin, vout);
                end
            end

            // SINE
            "sine": begin
                automatic int settle_steps = steps(settle_us), every = steps(sample_us);
                for (int n = 0; n < settle_steps + samples * every; n++) begin
                    vin = offset + amplitude * $sin(2.0 * PI * freq * n * DT);
                    tick(1);
                    if (n >= settle_steps && (n - settle_steps) % every == 0)
                        $fwrite(out, "%.6e %.9e\n", n * DT, vout);
                end
            end

            // MODE CHANGES
            "modes": begin
                vin = from;
                for (int k = 0; k < points; k++) begin
                    for (int n = 0; n < steps(dwell_us); n++) begin
                        tick(1);
                        $fwrite(out, "%.6e %0d %.9e\n", (k * steps(dwell_us) + n) * DT, fast, vout);
                    end
                    fast = !fast;
                end
            end

            default: $fatal(1, "bhima_model_tb: unknown stimulus %s", stimulus);
        endcase
        $fclose(out);
        $finish;
    end

endmodule
