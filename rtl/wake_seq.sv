// Wake-up sequencer for the Scila LNA.
`timescale 1ns / 1ps

module wake_seq (
    input  logic       clk,
    input  logic       en,       // active low clear, asynchronous to clk
    input  logic [4:0] fuse,
    input  logic       gain_low, // asynchronous to clk, may change at any time
    output logic       bias_en,
    output logic [4:0] trim,
    output logic       ready,
    output logic       low_gain
);

  localparam int SETTLE_CLOCKS = 16;

  logic       en_meta;
  logic       en_sync;
  logic       gain_meta;
  logic       gated_clk;
  logic [4:0] count;

  // ENABLE SYNCHRONISER
  always_ff @(posedge clk or negedge en)
    if (!en) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= 1'b1;
      en_sync <= en_meta;
    end

  // GAIN MODE SYNCHRONISER
  // On the free-running clk, so a change of mode reaches the core without waiting for the gated clock.
  always_ff @(posedge clk or negedge en)
    if (!en) begin
      gain_meta <= 1'b0;
      low_gain  <= 1'b0;
    end else begin
      gain_meta <= gain_low;
      low_gain  <= gain_meta;
    end

  // CLOCK GATE
  // Only the two synchronisers see clk while en is low, to keep the powered-down current to leakage.
  sg13g2_lgcp_1 clock_gate (
      .GCLK(gated_clk),
      .CLK (clk),
      .GATE(en_sync)
  );

  // BIAS, SETTLE COUNT AND TRIM
  always_ff @(posedge gated_clk or negedge en)
    if (!en) begin
      bias_en <= 1'b0;
      count   <= '0;
      trim    <= '0;
      ready   <= 1'b0;
    end else if (!bias_en) begin
      bias_en <= 1'b1;
    end else if (!ready) begin
      count <= count + 1'b1;
      trim  <= fuse;
      if (count == SETTLE_CLOCKS - 1) ready <= 1'b1;
    end

endmodule
