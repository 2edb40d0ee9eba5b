// Sinc3 decimator self-check

`timescale 1ns / 1ps

module sinc3_decimator_tb;

    localparam int RATIO = 128;
    localparam int MAX_WORDS = 256;

    logic clk = 1'b0;
    logic rst = 1'b1;
    logic din = 1'b0;
    logic signed [22:0] dout;
    logic valid;

    logic bits [0:RATIO*MAX_WORDS-1];
    logic [22:0] expected [0:MAX_WORDS-1];
    string folder;
    int failures = 0;

    sinc3_decimator dut (.clk(clk), .rst(rst), .din(din), .dout(dout), .valid(valid));

    always #1953.125 clk = ~clk;

    // Load one case, failing the run when a file is missing
    task automatic load(input string name, input int count);
        int handle;
        foreach (bits[index]) bits[index] = 1'bx;
        foreach (expected[index]) expected[index] = 'x;
        handle = $fopen({folder, "/", name, "_bits.hex"}, "r");
        if (handle == 0) $fatal(1, "missing %s/%s_bits.hex", folder, name);
        $fclose(handle);
        handle = $fopen({folder, "/", name, "_words.hex"}, "r");
        if (handle == 0) $fatal(1, "missing %s/%s_words.hex", folder, name);
        $fclose(handle);
        $readmemh({folder, "/", name, "_bits.hex"}, bits, 0, RATIO * count - 1);
        $readmemh({folder, "/", name, "_words.hex"}, expected, 0, count - 1);
    endtask

    // Stream one case from reset and compare every word
    task automatic run_case(input string name, input int count);
        int received = 0;
        int missed = 0;
        load(name, count);

        @(negedge clk) rst = 1'b1;
        @(negedge clk);
        @(negedge clk) rst = 1'b0;

        for (int index = 0; index <= RATIO * count; index++) begin
            if (valid === 1'b1) begin
                if (received >= count || dout !== $signed(expected[received])) begin
                    missed++;
                    if (missed <= 4)
                        $display("decimator: %s word %0d reads %0d, expected %0d",
                                 name, received, dout, $signed(expected[received]));
                end
                received++;
            end else if (valid !== 1'b0) begin
                missed++;
            end
            if (index < RATIO * count) din = bits[index];
            @(negedge clk);
        end

        if (received != count) begin
            $display("decimator: %s gave %0d words, expected %0d", name, received, count);
            missed += (count > received) ? count - received : received - count;
        end
        $display("decimator: %s, %0d words, %0d failures", name, count, missed);
        failures += missed;
    endtask

    initial begin
        int handle, cases, count;
        string name;
        if (!$value$plusargs("vectors=%s", folder)) folder = "build/decimator";

        // Run every case of the list, one name and word count a line
        handle = $fopen({folder, "/cases.txt"}, "r");
        if (handle == 0) $fatal(1, "missing %s/cases.txt", folder);
        cases = 0;
        while ($fscanf(handle, "%s %d\n", name, count) == 2) begin
            if (count < 1 || count > MAX_WORDS) $fatal(1, "case %s of %0d words, outside 1 to %0d", name, count, MAX_WORDS);
            run_case(name, count);
            cases++;
        end
        if (!$feof(handle)) $fatal(1, "unreadable line in %s/cases.txt after %0d cases", folder, cases);
        $fclose(handle);
        if (cases == 0) $fatal(1, "no case in %s/cases.txt", folder);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
