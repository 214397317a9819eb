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
    parameter int LAST       = 63      // last step played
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

    // STATE
    typedef enum logic [2:0] {
        STARTING, SETTING, WAIT_RISE, ANSWER_RISE, WAIT_FALL, ANSWER_FALL, ENDING, FINISHED
    } state_t;

    state_t       state;
    logic [15:0]  count;
    logic [5:0]   step;                // pass, read, address
    logic         request;
    logic         read;
    logic [3:0]   address;
    logic [15:0]  data;
    logic         done;
    logic         ack_last;            // ACK at the previous tick

    // STEPS
    // Step bits are pass, read and address. Passes can be played as separate runs, each from its own step.
    localparam logic [5:0] START_STEP = 6'(FIRST);

    // NEXT STEP
    // Checkerboard word 0x5555 at even rows and 0xAAAA at odd ones, inverted in the second pass.
    // Reads hold the last written D, so no input toggles during reads.
    logic [5:0]   next_step;
    logic [15:0]  next_word;
    assign next_step = step + 6'd1;
    assign next_word = (next_step[0] ^ next_step[5]) ? 16'hAAAA : 16'h5555;

    // SEQUENCER
    // A handshake takes a rising ACK edge, not a level left high by the last one.
    always_ff @(posedge clock) begin
        count <= count + 16'd1;
        ack_last <= ack;
        if (reset) begin
            state <= STARTING;
            count <= '0;
            step <= 6'(FIRST);
            request <= 1'b0;
            read <= START_STEP[4];
            address <= START_STEP[3:0];
            data <= START_STEP[5] ? 16'hAAAA : 16'h5555;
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
                    if (step == 6'(LAST)) begin
                        state <= ENDING;
                    end else begin
                        step <= next_step;
                        read <= next_step[4];
                        address <= next_step[3:0];
                        if (!next_step[4])
                            data <= next_word;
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
