// Four-phase master that powers up with PD high, releases PD and accesses across power-down.
`timescale 1ps / 1ps

module startup_master #(
    parameter int TICK_PS    = 4,        // bench clock period
    parameter int RELEASE_PS = 40000,    // start to PD fall, supplies up at 20 ns
    parameter int WAKE_PS    = 500,      // PD fall to the first REQ, before the macro is ready
    parameter int ANSWER_PS  = 100,      // ACK edge to next master edge, pin to pin
    parameter int DELAY_PS   = 1050,     // d_cosim output delay in the deck
    parameter int PATH_PS    = 140,      // bridges and driver, ACK pin to master to pin
    parameter int SETUP_PS   = 500,      // A, D, RW before REQ
    parameter int TIMEOUT_PS = 50000,    // wait for an ACK edge
    parameter int PULSE_PS   = 300,      // REQ rise to PD rise in the pulsed read
    parameter int WIDTH_PS   = 20000,    // PD pulse in the pulsed read
    parameter int SLEEP_PS   = 1000000,  // PD high before the woken read
    parameter int EARLY_PS   = 1000,     // REQ rise to PD fall in the woken read
    parameter int TAIL_PS    = 2000      // last ACK fall to DONE
) (
    input  logic        ack,
    output logic [23:0] drive          // REQ RW A3..A0 D15..D0 PD DONE, first bit first
);

    // TIMES IN TICKS
    // The answer is counted from the tick that samples ACK, so the d_cosim delay,
    // the bridges, the driver and that sampling are taken off it. It is one tick
    // at least, so with a long d_cosim delay the master answers as soon as it can.
    // PD and REQ take the same path, so times between them need no such care.
    localparam int RELEASE = RELEASE_PS / TICK_PS;
    localparam int WAKE    = WAKE_PS / TICK_PS;
    localparam int LEFT    = (ANSWER_PS - DELAY_PS - PATH_PS) / TICK_PS - 1;
    localparam int ANSWER  = LEFT > 1 ? LEFT : 1;
    localparam int SETUP   = SETUP_PS / TICK_PS;
    localparam int TIMEOUT = TIMEOUT_PS / TICK_PS;
    localparam int PULSE   = PULSE_PS / TICK_PS;
    localparam int WIDTH   = WIDTH_PS / TICK_PS;
    localparam int SLEEP   = SLEEP_PS / TICK_PS;
    localparam int EARLY   = EARLY_PS / TICK_PS;
    localparam int TAIL    = TAIL_PS / TICK_PS;
    localparam int LAST    = 7;        // eight handshakes

    // BENCH CLOCK
    // Free-running and internal, so the deck needs no clock source.
    logic clock = 1'b0;
    always #(TICK_PS / 2) clock = ~clock;

    // SEQUENCE
    // PULSED raises PD for a while during the read, WOKEN sleeps with PD high
    // and releases it after REQ has risen.
    typedef enum logic [1:0] {PLAIN, PULSED, WOKEN} kind_t;

    function automatic logic [22:0] access(input logic [2:0] number);
        // read, address, word, kind
        case (number)
            3'd0:    access = {1'b1, 4'd5, 16'h0000, PLAIN};   // first access after power-up
            3'd1:    access = {1'b0, 4'd5, 16'h1234, PLAIN};
            3'd2:    access = {1'b1, 4'd5, 16'h1234, PLAIN};
            3'd3:    access = {1'b1, 4'd5, 16'h1234, PULSED};
            3'd4:    access = {1'b0, 4'd9, 16'hC3A5, PLAIN};
            3'd5:    access = {1'b1, 4'd9, 16'hC3A5, WOKEN};
            3'd6:    access = {1'b0, 4'd9, 16'h5A5A, PLAIN};
            default: access = {1'b1, 4'd9, 16'h5A5A, PLAIN};
        endcase
    endfunction

    // STATE
    typedef enum logic [3:0] {
        POWERING, WAKING, SETTING, SLEEPING, WAIT_RISE, ANSWER_RISE, WAIT_FALL, ANSWER_FALL,
        ENDING, FINISHED
    } state_t;

    state_t       state = POWERING;
    logic [23:0]  count = '0;          // ticks in this state
    logic [23:0]  since = '0;          // ticks since REQ rose, while PD is still to move
    logic         timing = 1'b0;
    logic [2:0]   step = '0;
    logic         request = 1'b0;
    logic         read = 1'b0;
    logic [3:0]   address = '0;
    logic [15:0]  data = '0;
    kind_t        kind = PLAIN;
    logic         power_down = 1'b0;
    logic         done = 1'b0;

    logic [22:0]  first;
    logic [22:0]  next;
    assign first = access(3'd0);
    assign next = access(step + 3'd1);

    // SEQUENCER
    always_ff @(posedge clock) begin
        count <= count + 24'd1;

        // PD TIMER
        if (timing) begin
            since <= since + 24'd1;
            if (kind == PULSED && since == PULSE - 1)
                power_down <= 1'b1;
            if ((kind == PULSED && since == PULSE + WIDTH - 1)
                    || (kind == WOKEN && since == EARLY - 1)) begin
                power_down <= 1'b0;
                timing <= 1'b0;
            end
        end

        case (state)
            POWERING:
                // d_cosim starts every output low and ivlng passes on changes alone, so
                // the outputs start low and take their first values on the first tick.
                if (count == 0) begin
                    power_down <= 1'b1;
                    read <= first[22];
                    address <= first[21:18];
                    data <= first[17:2];
                    kind <= kind_t'(first[1:0]);
                end else if (count == RELEASE - 1) begin
                    power_down <= 1'b0;
                    count <= '0;
                    state <= WAKING;
                end
            WAKING, SETTING, SLEEPING:
                if ((state == WAKING && count == WAKE - 1)
                        || (state == SETTING && count == SETUP - 1)
                        || (state == SLEEPING && count == SLEEP - EARLY - 1)) begin
                    request <= 1'b1;
                    count <= '0;
                    since <= '0;
                    timing <= (kind != PLAIN);
                    state <= WAIT_RISE;
                end
            WAIT_RISE:
                if (ack) begin
                    count <= '0;
                    state <= ANSWER_RISE;
                end else if (count == TIMEOUT - 1) begin
                    request <= 1'b0;   // abandoned
                    count <= '0;
                    state <= WAIT_FALL;
                end
            ANSWER_RISE:
                if (count == ANSWER - 1) begin
                    request <= 1'b0;
                    count <= '0;
                    state <= WAIT_FALL;
                end
            WAIT_FALL:
                if (!ack || count == TIMEOUT - 1) begin
                    count <= '0;
                    state <= ANSWER_FALL;
                end
            ANSWER_FALL:
                if (count == ANSWER - 1) begin
                    count <= '0;
                    if (step == LAST) begin
                        state <= ENDING;
                    end else begin
                        // Reads hold the last written D.
                        step <= step + 3'd1;
                        read <= next[22];
                        address <= next[21:18];
                        if (!next[22])
                            data <= next[17:2];
                        kind <= kind_t'(next[1:0]);
                        if (kind_t'(next[1:0]) == WOKEN) begin
                            power_down <= 1'b1;
                            state <= SLEEPING;
                        end else begin
                            state <= SETTING;
                        end
                    end
                end
            ENDING:
                if (count == TAIL - 1) begin
                    done <= 1'b1;
                    state <= FINISHED;
                end
            default:
                count <= count;
        endcase
    end

    // OUTPUTS
    assign drive = {request, read, address, data, power_down, done};

endmodule
