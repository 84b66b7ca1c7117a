// Reset test of wake_seq from unknown registers with en held low.
`timescale 1ns / 1ps

module reset_tb;

  localparam real CLK_PERIOD = 50.0;

  // Nothing here or in the DUT is initialised, so every register starts at X.
  logic       clk;
  logic       en;
  logic [4:0] fuse;
  logic       gain_low;
  wire        bias_en;
  wire  [4:0] trim;
  wire        ready;
  wire        low_gain;

  wake_seq dut (
      .clk(clk),
      .en(en),
      .fuse(fuse),
      .gain_low(gain_low),
      .bias_en(bias_en),
      .trim(trim),
      .ready(ready),
      .low_gain(low_gain)
  );

  // UNKNOWN BITS
  // A bit counts once if it is X or Z at any read after the clear.
  logic       bias_en_bad = 1'b0;
  logic [4:0] trim_bad = '0;
  logic       ready_bad = 1'b0;
  logic       low_gain_bad = 1'b0;

  task automatic read_outputs;
    if ($isunknown(bias_en)) bias_en_bad = 1'b1;
    for (int i = 0; i < $bits(trim); i++) if ($isunknown(trim[i])) trim_bad[i] = 1'b1;
    if ($isunknown(ready)) ready_bad = 1'b1;
    if ($isunknown(low_gain)) low_gain_bad = 1'b1;
  endtask

  function automatic int ones(input logic [31:0] bits);
    int total = 0;
    for (int i = 0; i < 32; i++) if (bits[i] === 1'b1) total++;
    return total;
  endfunction

  // SEQUENCE
  // clk and en start unknown, as while vdd ramps. en then goes low and stays low, the fuse
  // and gain_low pins stay unknown, and clk runs. gain_low then toggles.
  initial begin
    #2 en = 1'b0;
    #1 clk = 1'b0;
    repeat (2) #(CLK_PERIOD / 2) clk = ~clk;
    read_outputs();
    repeat (20) #(CLK_PERIOD / 2) clk = ~clk;
    read_outputs();
    fuse = 5'b10110;
    repeat (20) #(CLK_PERIOD / 2) clk = ~clk;
    read_outputs();
    for (int i = 0; i < 6; i++) begin
      gain_low = i[0] ? 1'b0 : 1'b1;
      repeat (3) #(CLK_PERIOD / 2) clk = ~clk;
      read_outputs();
    end

    $display("reset_tb: output bias_en bits %0d unknown %0d", $bits(bias_en), ones(32'(bias_en_bad)));
    $display("reset_tb: output trim bits %0d unknown %0d", $bits(trim), ones(32'(trim_bad)));
    $display("reset_tb: output ready bits %0d unknown %0d", $bits(ready), ones(32'(ready_bad)));
    $display("reset_tb: output low_gain bits %0d unknown %0d", $bits(low_gain), ones(32'(low_gain_bad)));
    $finish;
  end

endmodule
