`timescale 1ns / 1ps

module dsm_decimator_reset_tb;

    localparam real HIGH_NS = 81.25;
    localparam real LOW_NS  = 75.0;
    localparam real DOUT_NS = 2.0;
    localparam int  LIMIT   = 100;  // clocks allowed for the first word

    logic               clk = 1'b1;
    logic               rst_n = 1'b0;
    logic               dout = 1'bx;
    logic signed [15:0] data;
    logic               valid;

    dsm_decimator dut (
        .clk  (clk),
        .rst_n(rst_n),
        .dout (dout),
        .data (data),
        .valid(valid)
    );

    always begin
        #HIGH_NS clk = 1'b0;
        #LOW_NS  clk = 1'b1;
    end

    logic [16:0] unknown = '0;  // output bits seen as X or Z, valid on top

    task automatic look();
        logic [16:0] outputs;
        outputs = {valid, data};
        for (int k = 0; k < 17; k++)
            if (outputs[k] === 1'bx || outputs[k] === 1'bz) unknown[k] = 1'b1;
    endtask

    initial begin
        int clocks;

        // RESET WITH UNKNOWN INPUTS
        repeat (4) @(negedge clk);
        look();

        // KNOWN BITS UNTIL THE FIRST WORD
        rst_n <= #DOUT_NS 1'b1;
        dout  <= #DOUT_NS 1'b1;
        clocks = 0;
        do begin
            @(negedge clk);
            dout <= #DOUT_NS ~dout;
            look();
            clocks++;
        end while (valid !== 1'b1 && clocks < LIMIT);

        $display("unknown_outputs = %0d", $countones(unknown));
        if (valid !== 1'b1)
            $fatal(1, "no output word within %0d clocks of reset", LIMIT);
        $finish;
    end

endmodule
