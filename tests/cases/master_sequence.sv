// Answers every handshake of the pattern master and prints each access at its REQ rise.
`timescale 1ps / 1ps

module master_sequence #(
    parameter int FIRST = 0,
    parameter int LAST  = 67
);

    logic        ack = 1'b0;
    logic [23:0] drive;

    master #(.FIRST(FIRST), .LAST(LAST)) player (.ack(ack), .drive(drive));

    // HANDSHAKE
    always @(posedge drive[23]) begin
        $display("access %0d %0d %04h", drive[22], drive[21:18], drive[17:2]);
        #1000 ack = 1'b1;
    end

    always @(negedge drive[23]) #400 ack = 1'b0;

    // END
    initial begin
        @(posedge drive[0]);
        $display("done");
        $finish;
    end

    initial begin
        #10000000 $display("timeout");
        $finish;
    end

endmodule
