// Five-step trim search on the LNA model: a bit stays while the weighted net DC gm3 is below the offset.
`timescale 1ns / 1ps

module trim_search;

  logic bias_en = 1'b0;
  logic [4:0] trim = '0;
  real rf_in = 0.0;
  real rf_out, gain_db, idd;

  scila_lna_model dut (.*);

  initial begin : search
    logic [4:0] code, trial;
    real offset, net;

    if (!$value$plusargs("offset=%f", offset))
      $fatal(1, "trim_search: no +offset=VALUE given (A/V^3)");

    #100 bias_en = 1'b1;
    #(40.0 * dut.settle_tau * 1e9);

    // BIT BY BIT FROM THE TOP
    code = '0;
    for (int bit_index = 4; bit_index >= 0; bit_index--) begin
      trial = code | (5'd1 << bit_index);
      trim = trial;
      #1 net = dut.net_gm3[trim];
      if (net < offset)
        code = trial;
      $display("# trial %0d: net gm3 %+.4e A/V^3, bit %0d %s", trial, net, bit_index, net < offset ? "kept" : "cleared");
    end
    $display("code = %0d", code);
    $finish;
  end

endmodule
