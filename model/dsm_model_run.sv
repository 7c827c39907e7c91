// Free-running clock around dsm_model that writes its output bits, one a line.
`timescale 1ns / 1ps

module dsm_model_run #(
  parameter integer WARMUP = 96,           // clock cycles before the first written bit
  parameter integer BITS = 65536,
  parameter real INPUT_DC = 0.0,
  parameter real INPUT_AMPLITUDE = 0.0,
  parameter real INPUT_FREQ_HZ = 0.0,
  parameter integer SEED = 1,
  parameter real OTA_GAIN_DB = `DSM_NO_VALUE,
  parameter real INTEGRATOR1_GAIN = `DSM_NO_VALUE,
  parameter real WINDOW_NS = `DSM_NO_VALUE,
  parameter real KICK_POS = `DSM_NO_VALUE,
  parameter real SLEW_POS_V_PER_US = `DSM_NO_VALUE,
  parameter real TAU_POS_NS = `DSM_NO_VALUE,
  parameter real TAIL_POS = `DSM_NO_VALUE,
  parameter real TAIL_TAU_POS_NS = `DSM_NO_VALUE,
  parameter real KICK_NEG = `DSM_NO_VALUE,
  parameter real SLEW_NEG_V_PER_US = `DSM_NO_VALUE,
  parameter real TAU_NEG_NS = `DSM_NO_VALUE,
  parameter real TAIL_NEG = `DSM_NO_VALUE,
  parameter real TAIL_TAU_NEG_NS = `DSM_NO_VALUE,
  parameter real OFFSET_MV = `DSM_NO_VALUE,
  parameter real NOISE_V2 = `DSM_NO_VALUE
);

  localparam real PERIOD_NS = 156.25;      // 6.4 MHz
  localparam real LOW_NS = 75.0;           // phase 2 gets the short half

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic dout;
  integer file;
  integer cycle;
  string name;

  dsm_model #(
    .INPUT_DC(INPUT_DC), .INPUT_AMPLITUDE(INPUT_AMPLITUDE), .INPUT_FREQ_HZ(INPUT_FREQ_HZ),
    .SEED(SEED), .OTA_GAIN_DB(OTA_GAIN_DB), .INTEGRATOR1_GAIN(INTEGRATOR1_GAIN),
    .WINDOW_NS(WINDOW_NS),
    .KICK_POS(KICK_POS), .SLEW_POS_V_PER_US(SLEW_POS_V_PER_US), .TAU_POS_NS(TAU_POS_NS),
    .TAIL_POS(TAIL_POS), .TAIL_TAU_POS_NS(TAIL_TAU_POS_NS),
    .KICK_NEG(KICK_NEG), .SLEW_NEG_V_PER_US(SLEW_NEG_V_PER_US), .TAU_NEG_NS(TAU_NEG_NS),
    .TAIL_NEG(TAIL_NEG), .TAIL_TAU_NEG_NS(TAIL_TAU_NEG_NS),
    .OFFSET_MV(OFFSET_MV), .NOISE_V2(NOISE_V2)
  ) dut (.clk(clk), .rst_n(rst_n), .dout(dout));

  // CLOCK AND RESET
  // Reset is released in phase 2, so the first rising edge is cycle 0 of the count.
  initial begin
    #(PERIOD_NS - LOW_NS / 2.0) rst_n = 1'b1;
    forever begin
      #(LOW_NS / 2.0) clk = 1'b1;
      #(PERIOD_NS - LOW_NS) clk = 1'b0;
      #(LOW_NS / 2.0);
    end
  end

  // PARAMETERS AS RUN
  // iverilog exits 0 when it cannot read a -P value and keeps the default, so every value is
  // printed for the caller to compare with what it asked for.
  initial begin
    $display("parameter WARMUP %0d", WARMUP);
    $display("parameter BITS %0d", BITS);
    $display("parameter INPUT_DC %.17g", INPUT_DC);
    $display("parameter INPUT_AMPLITUDE %.17g", INPUT_AMPLITUDE);
    $display("parameter INPUT_FREQ_HZ %.17g", INPUT_FREQ_HZ);
    $display("parameter SEED %0d", SEED);
    $display("parameter OTA_GAIN_DB %.17g", OTA_GAIN_DB);
    $display("parameter INTEGRATOR1_GAIN %.17g", INTEGRATOR1_GAIN);
    $display("parameter WINDOW_NS %.17g", WINDOW_NS);
    $display("parameter KICK_POS %.17g", KICK_POS);
    $display("parameter SLEW_POS_V_PER_US %.17g", SLEW_POS_V_PER_US);
    $display("parameter TAU_POS_NS %.17g", TAU_POS_NS);
    $display("parameter TAIL_POS %.17g", TAIL_POS);
    $display("parameter TAIL_TAU_POS_NS %.17g", TAIL_TAU_POS_NS);
    $display("parameter KICK_NEG %.17g", KICK_NEG);
    $display("parameter SLEW_NEG_V_PER_US %.17g", SLEW_NEG_V_PER_US);
    $display("parameter TAU_NEG_NS %.17g", TAU_NEG_NS);
    $display("parameter TAIL_NEG %.17g", TAIL_NEG);
    $display("parameter TAIL_TAU_NEG_NS %.17g", TAIL_TAU_NEG_NS);
    $display("parameter OFFSET_MV %.17g", OFFSET_MV);
    $display("parameter NOISE_V2 %.17g", NOISE_V2);
  end

  // BIT RECORD
  // Each bit is read on CLK rising, as the decimator reads DOUT.
  initial begin
    if (!$value$plusargs("bits=%s", name)) begin
      $display("dsm_model_run: no +bits=FILE given");
      $fatal(1);
    end
    file = $fopen(name, "w");
    if (file == 0) begin
      $display("dsm_model_run: cannot open %s", name);
      $fatal(1);
    end
    for (cycle = 0; cycle < WARMUP + BITS; cycle = cycle + 1) begin
      @(posedge clk);
      if (cycle >= WARMUP) $fdisplay(file, "%0d", dout);
    end
    $fclose(file);
    $finish;
  end

endmodule
