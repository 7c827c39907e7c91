// Sinc^3 decimator by 32 for the modulator's bit stream.
module dsm_decimator (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               dout,
    output logic signed [15:0] data,
    output logic               valid
);

    localparam int WIDTH = 17;  // gain 32^3 = 2^15 with a +-1 input

    logic signed [WIDTH-1:0] integrator1, integrator2, integrator3;
    logic signed [WIDTH-1:0] comb1_delay, comb2_delay, comb3_delay;
    logic signed [WIDTH-1:0] comb1, comb2, comb3;
    logic signed [WIDTH-1:0] sample;
    logic [4:0]              phase;

    assign sample = dout ? WIDTH'(1) : -WIDTH'(1);

    // COMBS AT THE OUTPUT RATE
    assign comb1 = integrator3 - comb1_delay;
    assign comb2 = comb1 - comb2_delay;
    assign comb3 = comb2 - comb3_delay;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            integrator1 <= '0;
            integrator2 <= '0;
            integrator3 <= '0;
            comb1_delay <= '0;
            comb2_delay <= '0;
            comb3_delay <= '0;
            phase       <= '0;
            data        <= '0;
            valid       <= 1'b0;
        end else begin
            // INTEGRATORS
            // The sums wrap by design: the comb output fits the register, so the wrap cancels.
            integrator1 <= integrator1 + sample;
            integrator2 <= integrator2 + integrator1;
            integrator3 <= integrator3 + integrator2;

            // DECIMATION
            phase <= phase + 5'd1;
            valid <= 1'b0;
            if (phase == 5'd31) begin
                comb1_delay <= integrator3;
                comb2_delay <= comb1;
                comb3_delay <= comb2;
                valid       <= 1'b1;

                // Only +32768 (a full-scale run of ones) lies outside the word.
                if (comb3 > WIDTH'(32767))
                    data <= 16'sd32767;
                else if (comb3 < -WIDTH'(32768))
                    data <= -16'sd32768;
                else
                    data <= comb3[15:0];
            end
        end
    end

endmodule
