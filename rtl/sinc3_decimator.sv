// Sinc3 decimator by 128

module sinc3_decimator (
    input  logic               clk,
    input  logic               rst,
    input  logic               din,
    output logic signed [22:0] dout,
    output logic               valid
);

    localparam int WIDTH = 23;

    logic signed [WIDTH-1:0] sample;
    logic signed [WIDTH-1:0] integrator1, integrator2, integrator3;
    logic signed [WIDTH-1:0] delay1, delay2, delay3;
    logic signed [WIDTH-1:0] difference1, difference2, difference3;
    logic [6:0] phase;

    // Code the bit as +1 or -1
    assign sample = din ? WIDTH'(1) : -WIDTH'(1);

    // Integrators wrap modulo 2^23, which the combs undo exactly
    always_ff @(posedge clk) begin
        if (rst) begin
            integrator1 <= '0;
            integrator2 <= '0;
            integrator3 <= '0;
            phase       <= '0;
        end else begin
            integrator1 <= integrator1 + sample;
            integrator2 <= integrator2 + integrator1;
            integrator3 <= integrator3 + integrator2;
            phase       <= phase + 7'd1;
        end
    end

    // Combs at the output rate
    assign difference1 = integrator3 - delay1;
    assign difference2 = difference1 - delay2;
    assign difference3 = difference2 - delay3;

    always_ff @(posedge clk) begin
        if (rst) begin
            delay1 <= '0;
            delay2 <= '0;
            delay3 <= '0;
            dout   <= '0;
            valid  <= 1'b0;
        end else begin
            valid <= (phase == 7'd127);
            if (phase == 7'd127) begin
                delay1 <= integrator3;
                delay2 <= difference1;
                delay3 <= difference2;
                dout   <= difference3;
            end
        end
    end

endmodule
