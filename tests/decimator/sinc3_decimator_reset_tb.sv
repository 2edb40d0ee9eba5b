// Sinc3 decimator reset test

`timescale 1ns / 1ps

module sinc3_decimator_reset_tb;

    localparam int RATIO = 128;
    localparam int FRAMES = 6;

    // Every register of the design starts unknown, and din is unknown while rst is asserted
    logic clk = 1'b0;
    logic rst = 1'b1;
    logic din = 1'bx;
    logic signed [22:0] dout;
    logic valid;

    int unknown = 0;
    int words = 0;
    int seed = 7;

    sinc3_decimator dut (.clk(clk), .rst(rst), .din(din), .dout(dout), .valid(valid));

    always #1953.125 clk = ~clk;

    initial begin
        // Hold reset for three edges
        repeat (3) @(negedge clk);
        rst = 1'b0;
        $display("reset: released at %0t", $time);

        // Sample the outputs on every cycle of six frames
        for (int cycle = 0; cycle < RATIO * FRAMES; cycle++) begin
            din = $urandom(seed) % 2;
            seed++;
            @(negedge clk);
            // Icarus 13 reads $isunknown of this concatenation as 1 even when every bit is known, so an XOR reduction is used
            if ((^{dout, valid}) === 1'bx) begin
                unknown++;
                if (unknown <= 4) $display("reset: cycle %0d dout %b valid %b", cycle, dout, valid);
            end
            if (valid === 1'b1) words++;
        end
        $display("reset: %0d cycles sampled, %0d words", RATIO * FRAMES, words);

        // A run that never produced a word has not tested the combs
        if (words == 0) $fatal(1, "reset: no valid word after reset");

        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
