// Drives the LNA model with one or two tones after a wake-up and writes rf_in and rf_out.
`timescale 1ns / 1ps

module model_tb;

  localparam real F1_GHZ = 5.45;
  localparam real F2_GHZ = 5.55;
  localparam real STEP_NS = 0.001;
  localparam int STEPS = 23000;  // settling and window of the transistor two-tone run
  localparam real WAKE_NS = 800.0;

  logic bias_en = 1'b0;
  logic [4:0] trim = '0;
  logic low_gain = 1'b0;
  real rf_in = 0.0;
  real rf_out, gain_db, idd;

  scila_lna_model dut (.*);

  initial begin : drive
    int code, mode, fd;
    real low, high, time_ns, wake_gain;
    string wave;

    if (!$value$plusargs("code=%d", code) || !$value$plusargs("low_gain=%d", mode) ||
        !$value$plusargs("low=%f", low) || !$value$plusargs("high=%f", high) || !$value$plusargs("wave=%s", wave))
      $fatal(1, "model_tb: +code, +low_gain, +low, +high and +wave are needed");
    fd = $fopen(wave, "w");
    if (fd == 0)
      $fatal(1, "model_tb: cannot write %s", wave);

    // WAKE-UP
    trim = code[4:0];
    low_gain = mode[0];
    #100 bias_en = 1'b1;
    #(WAKE_NS) wake_gain = gain_db;
    #(40.0 * dut.settle_tau * 1e9);
    $display("wake_gain_db = %.6f", wake_gain);
    $display("final_gain_db = %.6f", gain_db);

    // TONES
    for (int step = 0; step <= STEPS; step++) begin
      time_ns = step * STEP_NS;
      rf_in = low * $cos(2.0 * 3.14159265358979 * F1_GHZ * time_ns) +
              high * $cos(2.0 * 3.14159265358979 * F2_GHZ * time_ns);
      #(STEP_NS);
      $fdisplay(fd, "%.6e %.10e %.10e", time_ns * 1e-9, rf_in, rf_out);
    end
    $fclose(fd);
    $finish;
  end

endmodule
