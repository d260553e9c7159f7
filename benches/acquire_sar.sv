// SAR sequencer and mode requests around bhima_ctrl, the digital side of the acquire testbench.
`timescale 1ns / 1ps

module acquire_sar #(
    parameter int unsigned LEAD_CLOCKS     = 12,   // conversion before each acquisition, 1.2 us
    parameter int unsigned ACQUIRE_FAST    = 10,   // acquisition, 1 us
    parameter int unsigned ACQUIRE_LP      = 80,   // acquisition, 8 us
    parameter int unsigned RESET_OPEN      = 2,    // reset switch opens this long before the sample switch closes
    parameter int unsigned RESET_REQUEST   = 100,  // fast mode asked for 10 us into the reset wait
    parameter int unsigned STEPS           = 16    // steps in the program
) (
    input  logic [1:0]  in,   // {clk, rst_n}
    output logic [13:0] out   // {fast_n, ready, valid, phs, phs_n, phr, select[3:0], select_n[3:0]}
);

    logic clk, rst_n;
    assign {clk, rst_n} = in;

    // CONTROLLER
    logic fast_req, fast, ready;

    bhima_ctrl controller (
        .clk     (clk),
        .rst_n   (rst_n),
        .fast_req(fast_req),
        .fast    (fast),
        .ready   (ready)
    );

    // PROGRAM
    // Each step samples one channel (0.2, 0.3, 0.45, 0.6 V). A step with a stay selects its channel and
    // idles first, so its mode change follows a long stay at an output extreme. fast_req changes on the
    // falling clock edge after the named acquisition clock, half a clock away from the controller's
    // edges. A request on clock ACQUIRE - 4 still drops ready inside the acquisition, which is repeated.
    // On ACQUIRE - 3 ready drops as the switch opens, so the sample is kept and fast changes a clock
    // later. Every step after a change samples the channel of the step before it, so vout moves only
    // with the mode until the next acquisition.
    typedef enum logic [1:0] {NONE, TO_LP, TO_FAST} request_t;

    logic [4:0] step;
    logic [1:0] step_channel;
    logic [15:0] step_stay;
    request_t step_request;
    logic [7:0] step_request_clock;

    always_comb begin
        step_stay          = '0;
        step_request       = NONE;
        step_request_clock = '0;
        case (step)
            5'd0:  step_channel = 2'd0;
            5'd1:  step_channel = 2'd3;
            5'd2:  step_channel = 2'd2;
            5'd3:  step_channel = 2'd1;
            5'd4: begin  // fast -> low power, early
                step_channel       = 2'd3;
                step_stay          = 16'd200;
                step_request       = TO_LP;
                step_request_clock = 8'd2;
            end
            5'd5:  step_channel = 2'd1;
            5'd6:  step_channel = 2'd2;
            5'd7: begin  // low power -> fast, early
                step_channel       = 2'd0;
                step_stay          = 16'd300;
                step_request       = TO_FAST;
                step_request_clock = 8'd2;
            end
            5'd8:  step_channel = 2'd2;
            5'd9:  step_channel = 2'd1;
            5'd10: begin  // fast -> low power, late, repeated
                step_channel       = 2'd3;
                step_stay          = 16'd200;
                step_request       = TO_LP;
                step_request_clock = 8'(ACQUIRE_FAST - 4);
            end
            5'd11: step_channel = 2'd1;
            5'd12: begin  // low power -> fast, late, kept
                step_channel       = 2'd0;
                step_stay          = 16'd300;
                step_request       = TO_FAST;
                step_request_clock = 8'(ACQUIRE_LP - 3);
            end
            5'd13: step_channel = 2'd0;
            5'd14: step_channel = 2'd3;
            default: step_channel = 2'd2;
        endcase
    end

    // SEQUENCER
    typedef enum logic [2:0] {IDLE, STAY, LEAD, ACQUIRE, DONE} phase_t;

    phase_t phase;
    logic [15:0] count;
    logic [7:0] clock_in_acquisition;
    logic stayed, valid, phs, ending;
    logic [1:0] channel;

    assign ending = phase == ACQUIRE && (count == '0 || !ready);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase                <= IDLE;
            count                <= '0;
            clock_in_acquisition <= '0;
            step                 <= '0;
            stayed               <= 1'b0;
            valid                <= 1'b0;
            phs                  <= 1'b0;
            channel              <= 2'd0;
        end else begin
            case (phase)
                IDLE:
                    if (step == 5'(STEPS)) begin
                        phase <= DONE;
                    end else if (ready) begin
                        channel <= step_channel;
                        if (step_stay != '0 && !stayed) begin
                            count <= step_stay - 1'b1;
                            phase <= STAY;
                        end else begin
                            count <= 16'(LEAD_CLOCKS - 1);
                            phase <= LEAD;
                        end
                    end
                STAY:
                    if (count != '0) begin
                        count <= count - 1'b1;
                    end else begin
                        stayed <= 1'b1;
                        phase  <= IDLE;
                    end
                LEAD:
                    if (count != '0) begin
                        count <= count - 1'b1;
                    end else if (ready) begin
                        // The acquisition time follows the mode at its start.
                        count                <= fast ? 16'(ACQUIRE_FAST - 1) : 16'(ACQUIRE_LP - 1);
                        clock_in_acquisition <= '0;
                        phs                  <= 1'b1;
                        phase                <= ACQUIRE;
                    end else begin
                        phase <= IDLE;
                    end
                ACQUIRE: begin
                    clock_in_acquisition <= clock_in_acquisition + 1'b1;
                    if (ending) begin
                        // A drop of ready voids the sample: the switch opens at once and the step is repeated.
                        phs   <= 1'b0;
                        valid <= ready;
                        if (ready) begin
                            step   <= step + 1'b1;
                            stayed <= 1'b0;
                        end
                        phase <= IDLE;
                    end else begin
                        count <= count - 1'b1;
                    end
                end
                default: phase <= DONE;
            endcase
        end
    end

    // RESET SWITCH
    // Open from RESET_OPEN clocks before the sample switch closes to RESET_OPEN clocks after it opens.
    logic phr;
    logic [3:0] reset_hold;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phr        <= 1'b1;
            reset_hold <= '0;
        end else if (phase == LEAD && count == 16'(RESET_OPEN)) begin
            phr <= 1'b0;
        end else if (ending || phase == LEAD && count == '0 && !ready) begin
            reset_hold <= 4'(RESET_OPEN);
        end else if (reset_hold != '0) begin
            reset_hold <= reset_hold - 1'b1;
            if (reset_hold == 4'd1) phr <= 1'b1;
        end
    end

    // REQUESTS
    logic [7:0] since_reset;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fast_req    <= 1'b0;
            since_reset <= '0;
        end else begin
            if (since_reset != 8'hff) since_reset <= since_reset + 1'b1;
            if (since_reset == 8'(RESET_REQUEST)) fast_req <= 1'b1;
            if (phase == ACQUIRE && step_request != NONE && clock_in_acquisition == step_request_clock)
                fast_req <= (step_request == TO_FAST);
        end
    end

    // OUTPUTS
    logic [3:0] select;
    assign select = 4'b0001 << channel;
    assign out = {~fast, ready, valid, phs, ~phs, phr, select, ~select};

endmodule
