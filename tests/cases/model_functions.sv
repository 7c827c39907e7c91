// Prints the settling functions of dsm_model for test_model.py to compare with dsm.stepfit.
module model_functions;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic dout;

  dsm_model dut (.clk(clk), .rst_n(rst_n), .dout(dout));

  initial begin
    $display("pole %.9e", dut.pole_left(0.96, 3.2, 0.036, 40.0));
    $display("pole %.9e", dut.pole_left(-0.96, 3.2, 0.036, 20.0));
    $display("pole %.9e", dut.pole_left(0.05, 3.2, 0.036, 10.0));
    $display("tail %.9e", dut.tail_left(0.96, -0.004, 18.0, 71.0));
    $finish;
  end
endmodule
