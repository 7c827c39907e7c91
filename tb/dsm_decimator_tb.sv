`timescale 1ns / 1ps

module dsm_decimator_tb;

    localparam real HIGH_NS  = 81.25;
    localparam real LOW_NS   = 75.0;
    localparam real DOUT_NS  = 2.0;   // DOUT changes this long after CLK falls
    localparam int  RATE     = 32;
    localparam int  TAPS     = 3 * (RATE - 1) + 1;
    localparam int  LATENCY  = 3;     // samples from the newest in a word's window to the edge that loads it

    logic               clk = 1'b1;
    logic               rst_n = 1'b0;
    logic               dout;
    logic signed [15:0] data;
    logic               valid;

    // BIT SOURCES
    typedef enum {PLANTED, MODEL_POS, MODEL_NEG, MODEL_TONE} source_t;
    source_t source = PLANTED;
    logic    planted = 1'b0;
    logic    model_rst_n = 1'b0;
    logic    model_pos, model_neg, model_tone;

    // The model has no default block parameters. The decimator's checks hold for any loop
    // that the model runs, so every source takes one fixed set of tt figures of the model bench.
    `define TT_BLOCKS .OTA_GAIN_DB(55.2), .INTEGRATOR1_GAIN(0.249), .WINDOW_NS(72.4), \
        .KICK_POS(1.61), .SLEW_POS_V_PER_US(36.0), .TAU_POS_NS(3.19), .TAIL_POS(-0.0033), \
        .TAIL_TAU_POS_NS(19.3), .KICK_NEG(1.56), .SLEW_NEG_V_PER_US(36.4), .TAU_NEG_NS(3.19), \
        .TAIL_NEG(-0.0002), .TAIL_TAU_NEG_NS(31.4), .OFFSET_MV(-11.7), .NOISE_V2(1.04e-9)

    dsm_model #(`TT_BLOCKS, .INPUT_DC(0.5), .SEED(11)) model_pos_run (
        .clk(clk), .rst_n(model_rst_n), .dout(model_pos));
    dsm_model #(`TT_BLOCKS, .INPUT_DC(-0.5), .SEED(12)) model_neg_run (
        .clk(clk), .rst_n(model_rst_n), .dout(model_neg));
    dsm_model #(`TT_BLOCKS, .INPUT_AMPLITUDE(0.5), .INPUT_FREQ_HZ(12500.0), .SEED(13)) model_tone_run (
        .clk(clk), .rst_n(model_rst_n), .dout(model_tone));

    always_comb
        case (source)
            MODEL_POS:  dout = model_pos;
            MODEL_NEG:  dout = model_neg;
            MODEL_TONE: dout = model_tone;
            default:    dout = planted;
        endcase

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

    // REFERENCE
    int kernel [TAPS];
    int samples [$];      // +1 or -1 as the decimator sampled them since the last reset
    int failures = 0;
    int words = 0;
    int largest = 0;
    int smallest = 0;
    int total = 0;
    int counted = 0;
    bit was_reset = 1'b1;
    bit started = 1'b0;

    function automatic int saturate(int value);
        if (value > 32767) return 32767;
        if (value < -32768) return -32768;
        return value;
    endfunction

    function automatic int expected_word();
        int sum = 0;
        int newest = samples.size() - 1 - LATENCY;
        for (int k = 0; k < TAPS; k++)
            if (newest - k >= 0) sum += kernel[k] * samples[newest - k];
        return saturate(sum);
    endfunction

    initial begin
        int kernel_sum;

        // (1 + z^-1 + ... + z^-31)^3: ways to split each delay among three boxes
        for (int k = 0; k < TAPS; k++) begin
            kernel[k] = 0;
            for (int a = 0; a < RATE; a++)
                for (int b = 0; b < RATE; b++)
                    if (k - a - b >= 0 && k - a - b < RATE) kernel[k]++;
        end

        kernel_sum = 0;
        for (int k = 0; k < TAPS; k++) kernel_sum += kernel[k];
        if (kernel_sum != RATE * RATE * RATE || kernel[0] != 1 || kernel[TAPS - 1] != 1
            || kernel[(TAPS - 1) / 2] != 768)
            $fatal(1, "sinc^3 kernel is wrong: sum %0d, centre %0d", kernel_sum, kernel[(TAPS - 1) / 2]);
    end

    // CHECKS
    // Samples are taken on the rising edge, and outputs are read at the falling edge.
    always @(posedge clk) begin
        started = 1'b1;
        was_reset = !rst_n;
        if (!rst_n) samples.delete();
        else samples.push_back(dout ? 1 : -1);
    end

    task automatic check_outputs();
        int edge_index;
        int expected;

        edge_index = samples.size() - 1;
        if (was_reset) begin
            if (valid !== 1'b0 || data !== 16'sd0) begin
                failures++;
                $display("reset not cleared at %0t: valid %b data %0d", $time, valid, data);
            end
        end else if (edge_index % RATE != RATE - 1) begin
            if (valid !== 1'b0) begin
                failures++;
                $display("valid out of turn at %0t, edge %0d", $time, edge_index);
            end
        end else begin
            expected = expected_word();
            words++;
            total += expected;
            counted++;
            if (expected > largest) largest = expected;
            if (expected < smallest) smallest = expected;
            if (valid !== 1'b1 || data !== 16'(expected)) begin
                failures++;
                $display("word %0d at %0t: valid %b data %0d, expected %0d", words, $time, valid, data, expected);
            end
        end
    endtask

    always @(negedge clk)
        if (started) check_outputs();

    // STIMULUS
    // Every planted bit goes out on the falling edge, as the comparator's flip-flop sends DOUT.
    // The model changes its own DOUT on the falling edge too.
    task automatic send(input logic bit_value);
        @(negedge clk);
        planted <= #DOUT_NS bit_value;
    endtask

    task automatic send_run(input logic bit_value, input int count);
        repeat (count) send(bit_value);
    endtask

    task automatic send_alternating(input int count);
        for (int k = 0; k < count; k++) send(k[0]);
    endtask

    logic [15:0] lfsr = 16'hACE1;

    task automatic send_random(input int count);
        repeat (count) begin
            lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
            send(lfsr[0]);
        end
    endtask

    // The model's words must stand where its input puts them, so a stuck or inverted
    // stream cannot pass for a checked one.
    task automatic run_model(input source_t from, input int count, input real mean_fs,
                             input real peak_fs);
        @(negedge clk);
        source <= #DOUT_NS from;
        repeat (3 * RATE) @(negedge clk);
        total = 0;
        counted = 0;
        largest = -32768;
        smallest = 32767;
        repeat (count * RATE) @(negedge clk);
        if (counted != count || total / real'(counted) < 32768.0 * (mean_fs - 0.02)
            || total / real'(counted) > 32768.0 * (mean_fs + 0.02)
            || largest < 32768.0 * (mean_fs + peak_fs) - 1000.0
            || smallest > 32768.0 * (mean_fs - peak_fs) + 1000.0) begin
            failures++;
            $display("%s: %0d words, mean %0.1f, from %0d to %0d", from.name(), counted,
                     total / real'(counted), smallest, largest);
        end
        @(negedge clk);
        source <= #DOUT_NS PLANTED;
    endtask

    task automatic hold_reset(input int cycles);
        @(negedge clk);
        rst_n <= #DOUT_NS 1'b0;
        repeat (cycles) @(negedge clk);
        rst_n <= #DOUT_NS 1'b1;
    endtask

    initial begin
        repeat (3) @(negedge clk);
        rst_n <= #DOUT_NS 1'b1;
        model_rst_n <= #DOUT_NS 1'b1;

        // ALTERNATING BITS
        send_alternating(20 * RATE);

        // OVERLOAD
        // A run of 94 ones or more would read -32768 if the output wrapped.
        largest = 0;
        smallest = 0;
        send_run(1'b1, 300);
        send_run(1'b0, 300);
        send_alternating(4 * RATE);
        if (largest != 32767 || smallest != -32768) begin
            failures++;
            $display("overload case reached %0d and %0d, not both limits", largest, smallest);
        end

        // RANDOM BITS, RESET IN MID-STREAM
        send_random(40 * RATE + 13);
        hold_reset(5);
        send_random(40 * RATE);

        // MODEL AT +-0.5 OF FULL SCALE AND A TONE AT -6 DBFS
        run_model(MODEL_POS, 64, 0.5, 0.0);
        run_model(MODEL_NEG, 64, -0.5, 0.0);
        run_model(MODEL_TONE, 64, 0.0, 0.49);

        @(negedge clk);
        @(negedge clk);
        if (words < 320) begin
            failures++;
            $display("only %0d words checked", words);
        end
        $display("failures = %0d", failures);
        $display("words = %0d", words);
        $finish;
    end

endmodule
