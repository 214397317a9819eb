// Four-phase master that writes and reads back checkerboard and inverse on the pattern bench.
`timescale 1ps / 1ps

module master #(
    parameter int TICK_PS    = 4,      // bench clock period
    parameter int START_PS   = 5000,   // supplies up to first REQ
    parameter int ANSWER_PS  = 4,      // ACK sampled to next master edge
    parameter int SETUP_PS   = 500,    // A, D, RW before REQ
    parameter int TIMEOUT_PS = 30000,  // wait for an ACK edge
    parameter int TAIL_PS    = 2000,   // last ACK fall to DONE
    parameter int FIRST      = 0,      // first step played
    parameter int LAST       = 67      // last step played
) (
    input  logic        ack,
    output logic [23:0] drive          // REQ RW A3..A0 D15..D0 PD DONE, from d_cosim's first output
);

    // WAITS IN TICKS
    // Each is the count of the wait's last tick.
    // The bridges, the d_cosim delay and the pin drivers add about 0.1 ns,
    // so the pins answer an ACK edge about 0.1 ns later, as the interface asks.
    localparam logic [15:0] START   = 16'(START_PS / TICK_PS - 1);
    localparam logic [15:0] ANSWER  = 16'(ANSWER_PS / TICK_PS - 1);
    localparam logic [15:0] SETUP   = 16'(SETUP_PS / TICK_PS - 1);
    localparam logic [15:0] TIMEOUT = 16'(TIMEOUT_PS / TICK_PS - 1);
    localparam logic [15:0] TAIL    = 16'(TAIL_PS / TICK_PS - 1);

    // BENCH CLOCK AND RESET
    // Internal, so the deck needs no clock or reset source.
    logic clock;
    logic reset;
    initial begin
        clock = 1'b0;
        reset = 1'b1;
        #(TICK_PS) reset = 1'b0;
    end
    always #(TICK_PS / 2) clock = ~clock;

    // STEPS
    // Each pass takes 34 steps. Two at row 0 first write and read back the word that pulls every Q low
    // (0x0000, or 0xFFFF in the inverse pass), which is the costliest read because Q rests high.
    // Then rows 0 to 7 are written and read back, then rows 8 to 15, so a pass can be played as two
    // runs that each write and read back their own rows.
    // Checkerboard word 0x5555 at even rows and 0xAAAA at odd ones, inverted in the second pass.
    localparam logic [6:0] PASS_STEPS = 7'd34;
    localparam logic [6:0] PRELUDE = 7'd2;

    function automatic logic [20:0] decode(input logic [6:0] number);  // read, address, word
        logic       inverse;
        logic [6:0] position;
        logic [4:0] rest;
        logic [3:0] row;
        inverse = number >= PASS_STEPS;
        position = inverse ? number - PASS_STEPS : number;
        if (position < PRELUDE)
            return {position[0], 4'd0, inverse ? 16'hFFFF : 16'h0000};
        rest = 5'(position - PRELUDE);
        row = {rest[4], rest[2:0]};
        return {rest[3], row, (row[0] ^ inverse) ? 16'hAAAA : 16'h5555};
    endfunction

    localparam logic [20:0] START_STEP = decode(7'(FIRST));

    // STATE
    typedef enum logic [2:0] {
        STARTING, SETTING, WAIT_RISE, ANSWER_RISE, WAIT_FALL, ANSWER_FALL, ENDING, FINISHED
    } state_t;

    // The pins start at their reset values, because d_cosim can read them before Icarus has run time
    // zero, and the bridges would drive unknown pins at half supply into the operating point.
    state_t       state;
    logic [15:0]  count;
    logic [6:0]   step;
    logic         request = 1'b0;
    logic         read = START_STEP[20];
    logic [3:0]   address = START_STEP[19:16];
    logic [15:0]  data = START_STEP[15:0];
    logic         done = 1'b0;
    logic         ack_last;            // ACK at the previous tick

    // NEXT STEP
    // Reads hold the last written D, so no input toggles during reads.
    logic [6:0]   next_step;
    logic [20:0]  next_access;
    assign next_step = step + 7'd1;
    assign next_access = decode(next_step);

    // SEQUENCER
    // A handshake takes a rising ACK edge, not a level left high by the last one.
    always_ff @(posedge clock) begin
        count <= count + 16'd1;
        ack_last <= ack;
        if (reset) begin
            state <= STARTING;
            count <= '0;
            step <= 7'(FIRST);
            request <= 1'b0;
            read <= START_STEP[20];
            address <= START_STEP[19:16];
            data <= START_STEP[15:0];
            done <= 1'b0;
        end else case (state)
            STARTING:
                if (count == START) begin
                    request <= 1'b1;
                    count <= '0;
                    state <= WAIT_RISE;
                end
            SETTING:
                if (count == SETUP) begin
                    request <= 1'b1;
                    count <= '0;
                    state <= WAIT_RISE;
                end
            WAIT_RISE:
                if (ack && !ack_last) begin
                    count <= '0;
                    state <= ANSWER_RISE;
                end else if (count == TIMEOUT) begin
                    request <= 1'b0;   // abandoned
                    count <= '0;
                    state <= WAIT_FALL;
                end
            ANSWER_RISE:
                if (count == ANSWER) begin
                    request <= 1'b0;
                    count <= '0;
                    state <= WAIT_FALL;
                end
            WAIT_FALL:
                if (!ack || count == TIMEOUT) begin
                    count <= '0;
                    state <= ANSWER_FALL;
                end
            ANSWER_FALL:
                if (count == ANSWER) begin
                    count <= '0;
                    if (step == 7'(LAST)) begin
                        state <= ENDING;
                    end else begin
                        step <= next_step;
                        read <= next_access[20];
                        address <= next_access[19:16];
                        if (!next_access[20])
                            data <= next_access[15:0];
                        state <= SETTING;
                    end
                end
            ENDING:
                if (count == TAIL) begin
                    done <= 1'b1;
                    state <= FINISHED;
                end
            default:
                count <= count;
        endcase
    end

    // OUTPUTS
    assign drive = {request, read, address, data, 1'b0, done};

endmodule
