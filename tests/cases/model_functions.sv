// Prints the settling functions of dsm_model for test_model.py to compare with dsm.stepfit.
module model_functions;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic dout;

  // Any complete parameter set serves, since only the functions are called.
  dsm_model #(
    .OTA_GAIN_DB(60.0), .INTEGRATOR1_GAIN(0.25), .WINDOW_NS(72.0),
    .KICK_POS(1.6), .SLEW_POS_V_PER_US(36.0), .TAU_POS_NS(3.2), .TAIL_POS(-0.004), .TAIL_TAU_POS_NS(18.0),
    .KICK_NEG(1.6), .SLEW_NEG_V_PER_US(36.0), .TAU_NEG_NS(3.2), .TAIL_NEG(-0.004), .TAIL_TAU_NEG_NS(18.0),
    .OFFSET_MV(0.0), .NOISE_V2(0.0)
  ) dut (.clk(clk), .rst_n(rst_n), .dout(dout));

  initial begin
    $display("pole %.9e", dut.pole_left(0.96, 3.2, 0.036, 40.0));
    $display("pole %.9e", dut.pole_left(-0.96, 3.2, 0.036, 20.0));
    $display("pole %.9e", dut.pole_left(0.05, 3.2, 0.036, 10.0));
    $display("tail %.9e", dut.tail_left(0.96, -0.004, 18.0, 71.0));
    $finish;
  end
endmodule
