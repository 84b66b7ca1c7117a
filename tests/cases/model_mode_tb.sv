// Checks that the model's gain mode picks its tables.
`timescale 1ns / 1ps

module model_mode_tb;

  logic bias_en = 1'b0;
  logic [4:0] trim = 5'd3;
  logic low_gain = 1'b0;
  real rf_in = 0.01;
  real rf_out, gain_db, idd;

  scila_lna_model dut (.*);

  initial begin
    bias_en = 1'b1;
    #5000 $display("high_gain_db = %.9f", gain_db);
    $display("high_idd = %.6e", idd);

    low_gain = 1'b1;
    #1 $display("low_gain_db = %.9f", gain_db);
    $display("low_idd = %.6e", idd);
    $display("low_out = %.9e", rf_out);

    low_gain = 1'b0;
    #1 $display("back_gain_db = %.9f", gain_db);

    low_gain = 1'bx;
    #1 $display("unknown_gain_db = %.4f", gain_db);
    $finish;
  end

endmodule
