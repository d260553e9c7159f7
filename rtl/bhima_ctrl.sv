// Mode controller of bhima-buffer: drives the mode pin and tells the SAR when vout may be sampled.
module bhima_ctrl #(
    parameter int unsigned RESET_WAIT   = 2200,  // clocks: start-up limit 200 us + low-power settling 8 us, at 10 MHz
    parameter int unsigned TO_FAST_WAIT = 20,    // clocks: short of vout's recovery at some corners (the acquisition covers the tail)
    parameter int unsigned TO_LP_WAIT   = 75     // clocks: recovery after a change to low-power mode, 5.16 us at worst
) (
    input  logic clk,
    input  logic rst_n,     // asynchronous assert, synchronised release
    input  logic fast_req,  // asynchronous level: 1 asks for fast mode
    output logic fast,      // mode pin of bhima_buffer
    output logic ready      // vout valid for an acquisition
);

    localparam int unsigned LONGEST_WAIT = (RESET_WAIT > TO_FAST_WAIT)
        ? ((RESET_WAIT > TO_LP_WAIT) ? RESET_WAIT : TO_LP_WAIT)
        : ((TO_FAST_WAIT > TO_LP_WAIT) ? TO_FAST_WAIT : TO_LP_WAIT);
    localparam int unsigned COUNT_BITS = $clog2(LONGEST_WAIT + 1);

    typedef enum logic [1:0] {
        WAITING,  // a wait runs, ready low
        DROPPED,  // ready low for one clock, fast about to change
        READY     // ready high
    } state_t;

    // RESET SYNCHRONISER
    logic [1:0] reset_sync;
    logic rst_sync_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign rst_sync_n = reset_sync[1];

    // REQUEST SYNCHRONISER
    logic [1:0] request_sync;
    logic request;

    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) request_sync <= 2'b00;
        else             request_sync <= {request_sync[0], fast_req};
    end

    assign request = request_sync[1];

    // SEQUENCER
    state_t state;
    logic [COUNT_BITS-1:0] count;
    logic pending;  // the request differed from fast at some clock of the running wait

    // A wait of N clocks loads N - 1, so ready rises exactly N clocks after fast changes.
    function automatic logic [COUNT_BITS-1:0] wait_after(input logic to_fast);
        return to_fast ? COUNT_BITS'(TO_FAST_WAIT - 1) : COUNT_BITS'(TO_LP_WAIT - 1);
    endfunction

    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            state   <= WAITING;
            count   <= COUNT_BITS'(RESET_WAIT - 1);
            pending <= 1'b0;
            fast    <= 1'b0;
            ready   <= 1'b0;
        end else begin
            case (state)
                WAITING:
                    if (count != '0) begin
                        count <= count - 1'b1;
                        if (request != fast) pending <= 1'b1;
                    end else if (request != fast || pending) begin
                        // A request seen during the wait, even one withdrawn since, is applied now with
                        // its own wait; ready is already low, so fast may change at once.
                        fast    <= ~fast;
                        count   <= wait_after(~fast);
                        pending <= (request == fast);
                    end else begin
                        ready <= 1'b1;
                        state <= READY;
                    end
                READY:
                    if (request != fast) begin
                        ready <= 1'b0;
                        state <= DROPPED;
                    end
                DROPPED: begin
                    // The request is taken as it stood when ready fell, so a short pulse is still applied.
                    fast    <= ~fast;
                    count   <= wait_after(~fast);
                    pending <= (request == fast);
                    state   <= WAITING;
                end
                default: state <= WAITING;
            endcase
        end
    end

endmodule
