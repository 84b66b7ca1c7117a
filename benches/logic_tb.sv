// Self-checking testbench of wake_seq driving the LNA's real-number model.
`timescale 1ns / 1ps

module logic_tb;

  localparam real CLK_PERIOD = 50.0;  // 20 MHz
  localparam int SYNC_CLOCKS = 3;     // two synchroniser stages, then the first gated edge
  localparam int SETTLE_CLOCKS = 16;  // datasheet: ready 16 clocks after bias_en
  localparam real GAIN_WINDOW_DB = 1.0;
  localparam int FINAL_CLOCKS = 40;   // final gain read about 3 us after en
  localparam int WAIT_LIMIT = 64;

  // CASES
  // Each case wakes the macro with one fuse code, raising en at a phase after a clk edge, and
  // drops en in the middle of a clock period after abort_edge edges (0 runs to ready and beyond).
  localparam int CASES = 10;
  logic [4:0] case_code[CASES] = '{0, 31, 21, 10, 5, 17, 26, 9, 14, 1};
  real case_phase[CASES] = '{12.5, 37.0, 3.0, 26.0, 44.0, 8.0, 31.0, 19.0, 47.5, 2.5};
  int case_abort[CASES] = '{0, 0, 10, 0, 1, 18, 0, 3, 0, 0};
  int case_sleep[CASES] = '{4, 3, 5, 2, 6, 3, 7, 4, 2, 3};

  // DUT AND MODEL
  logic       clk = 1'b0;
  logic       en;
  logic [4:0] fuse = 5'd0;
  logic       bias_en;
  logic [4:0] trim;
  logic       ready;
  real        rf_in = 0.0;
  real        rf_out, gain_db, idd;

  wake_seq dut (
      .clk(clk),
      .en(en),
      .fuse(fuse),
      .bias_en(bias_en),
      .trim(trim),
      .ready(ready)
  );

  scila_lna_model model (
      .bias_en(bias_en),
      .trim(trim),
      .rf_in(rf_in),
      .rf_out(rf_out),
      .gain_db(gain_db),
      .idd(idd)
  );

  always #(CLK_PERIOD / 2) clk = ~clk;

  // CHECKS
  int checks = 0;
  int failures = 0;

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at %0t: %s", $realtime, what);
    end
  endtask

  // SLEEP MONITOR
  // While en is low only the synchroniser may see clk, so any edge of the gated clock or any
  // change of a gated register after the clear is counted.
  bit asleep = 1'b0;
  int sleep_moves = 0;
  int clk_edges = 0;

  always @(posedge clk) clk_edges++;
  always @(posedge dut.gated_clk) if (asleep) sleep_moves++;
  always @(bias_en or trim or ready or dut.count) if (asleep) sleep_moves++;

  task automatic power_down(input string when);
    int edges_before;
    edges_before = clk_edges;
    en = 1'b0;
    #1;
    check(clk_edges == edges_before, $sformatf("%s: a clk edge fell inside the clear window", when));
    check(bias_en === 1'b0 && trim === 5'd0 && ready === 1'b0 && dut.count === '0,
          $sformatf("%s: 1 ns after en fell bias_en=%b trim=%b ready=%b count=%b, all must be 0",
                    when, bias_en, trim, ready, dut.count));
    asleep = 1'b1;
    sleep_moves = 0;
  endtask

  task automatic sleep(input int clocks, input logic [4:0] code);
    for (int i = 0; i < clocks; i++) begin
      @(posedge clk);
      #(CLK_PERIOD / 4) fuse = code + 5'(7 * (i + 1));
    end
    check(sleep_moves == 0, $sformatf("%0d gated edges or register changes while en was low", sleep_moves));
  endtask

  // ONE WAKE-UP
  task automatic wake(input int number);
    int edges, bias_edge, ready_edge;
    bit aborted;
    real gain_ready, gain_final;
    logic [4:0] code;
    int abort_edge;
    string name;
    code = case_code[number];
    abort_edge = case_abort[number];
    name = $sformatf("case %0d (fuse %0d)", number, code);

    @(posedge clk);
    #(case_phase[number]);
    fuse = code;
    asleep = 1'b0;
    en = 1'b1;

    edges = 0;
    bias_edge = 0;
    ready_edge = 0;
    aborted = 1'b0;
    while (ready_edge == 0 && edges < WAIT_LIMIT && !aborted) begin
      @(posedge clk);
      edges++;
      #1;
      if (bias_en === 1'b1 && bias_edge == 0) bias_edge = edges;
      if (ready === 1'b1 && ready_edge == 0) ready_edge = edges;
      if (bias_edge != 0 && ready_edge == 0)
        check(bias_en === 1'b1, $sformatf("%s: bias_en fell during the count", name));
      aborted = (abort_edge != 0 && edges == abort_edge && ready_edge == 0);
    end

    // SYNCHRONISER
    if (aborted && edges < SYNC_CLOCKS)
      check(bias_edge == 0, $sformatf("%s: bias_en rose %0d clocks after en, inside the synchroniser", name, bias_edge));
    else
      check(bias_edge == SYNC_CLOCKS,
            $sformatf("%s: bias_en rose %0d clocks after en, expected %0d", name, bias_edge, SYNC_CLOCKS));

    // ABORT IN THE MIDDLE OF THE WAKE-UP
    if (aborted) begin
      #(CLK_PERIOD / 2 - 1.0);
      power_down($sformatf("%s, en low after %0d clocks", name, edges));
      sleep(case_sleep[number], code);
      return;
    end

    // SETTLE COUNT
    check(ready_edge != 0, $sformatf("%s: ready did not rise within %0d clocks", name, WAIT_LIMIT));
    check(ready_edge - bias_edge == SETTLE_CLOCKS,
          $sformatf("%s: ready rose %0d clocks after bias_en, expected %0d", name, ready_edge - bias_edge, SETTLE_CLOCKS));
    check(trim === code, $sformatf("%s: trim %0d at ready", name, trim));
    gain_ready = gain_db;

    // TRIM HOLDS AFTER READY
    for (int step = 1; step <= 5; step++) begin
      #(CLK_PERIOD / 4) fuse = code ^ 5'(1 << (step - 1));
      @(posedge clk);
      #1;
      check(trim === code && ready === 1'b1 && bias_en === 1'b1,
            $sformatf("%s: after ready with fuse %0d, trim=%0d ready=%b bias_en=%b", name, fuse, trim, ready, bias_en));
    end
    fuse = code;

    // GAIN AT READY AGAINST FINAL
    repeat (FINAL_CLOCKS) @(posedge clk);
    gain_final = gain_db;
    check(gain_final > 0.0, $sformatf("%s: final gain %.3f dB, the model is not amplifying", name, gain_final));
    check(gain_ready - gain_final <= GAIN_WINDOW_DB && gain_final - gain_ready <= GAIN_WINDOW_DB,
          $sformatf("%s: gain %.3f dB at ready, %.3f dB final", name, gain_ready, gain_final));
    $display("%s: bias_en %0d and ready %0d clocks after en, gain %.3f dB at ready, %.3f dB final",
             name, bias_edge, ready_edge, gain_ready, gain_final);

    #(case_phase[number] / 2 + 1.0);
    power_down($sformatf("%s, en low after ready", name));
    sleep(case_sleep[number], code);
  endtask

  // SEQUENCE
  initial begin
    $timeformat(-9, 2, " ns", 10);

    // en goes from unknown to low, as while vdd ramps
    #5 en = 1'b0;
    #1;
    check(bias_en === 1'b0 && trim === 5'd0 && ready === 1'b0, "outputs not cleared by en at start");
    asleep = 1'b1;
    sleep(4, 5'd0);

    for (int i = 0; i < CASES; i++) wake(i);

    $display("logic_tb: checks %0d failures %0d", checks, failures);
    $finish;
  end

  // Stops a hung run in simulated time.
  initial begin
    #200us;
    $fatal(1, "logic_tb: no end after 200 us of simulated time");
  end

endmodule
