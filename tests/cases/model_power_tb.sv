// Checks the model's power-down, wake-up and unknown-trim behaviour.
`timescale 1ns / 1ps

module model_power_tb;

  logic bias_en = 1'b0;
  logic [4:0] trim = 5'd3;
  real rf_in = 0.01;
  real rf_out, gain_db, idd;

  scila_lna_model dut (.*);

  initial begin
    #50;
    $display("off_gain_db = %.4f", gain_db);
    $display("off_idd = %.4e", idd);
    $display("off_out = %.4e", rf_out);

    bias_en = 1'b1;
    #800 $display("wake_gain_db = %.6f", gain_db);
    #5000 $display("final_gain_db = %.6f", gain_db);
    $display("final_idd = %.6e", idd);
    $display("final_out = %.6e", rf_out);

    trim = 5'bx0101;
    #1 $display("unknown_gain_db = %.4f", gain_db);

    trim = 5'd3;
    bias_en = 1'b0;
    #1 $display("down_gain_db = %.4f", gain_db);
    bias_en = 1'b1;
    #100.5 $display("rewake_gain_db = %.6f", gain_db);
    $finish;
  end

endmodule
