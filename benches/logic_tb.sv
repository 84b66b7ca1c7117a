// Self-checking testbench of wake_seq driving the LNA's real-number model.
`timescale 1ns / 1ps

module logic_tb;

  localparam real CLK_PERIOD = 50.0;  // 20 MHz
  localparam int SYNC_CLOCKS = 3;     // two synchroniser stages, then the first gated edge
  localparam int MODE_CLOCKS = 2;     // gain_low to low_gain in the RTL
  localparam int SETTLE_CLOCKS = 16;  // datasheet: ready 16 clocks after bias_en
  localparam real GAIN_WINDOW_DB = 1.0;
  localparam int FINAL_CLOCKS = 40;   // final gain read about 3 us after en
  localparam int WAIT_LIMIT = 64;
  localparam real MODE_READ_NS = 250.0;  // gain within 1 dB of the new mode's this long after gain_low moves
  localparam real MODE_STEP_DB = 3.0;    // least step from high to low gain, half the designed 6 dB

  // CASES
  // Each case wakes the macro with one fuse code and gain_low level, raising en at a phase after a clk
  // edge, and drops en in the middle of a clock period after abort_edge edges (0 runs to ready and beyond).
  // gain_low toggles a quarter period after switch_edge edges (0 keeps it), during the settle count.
  localparam int CASES = 10;
  logic [4:0] case_code[CASES] = '{0, 31, 21, 10, 5, 17, 26, 9, 14, 1};
  real case_phase[CASES] = '{12.5, 37.0, 3.0, 26.0, 44.0, 8.0, 31.0, 19.0, 47.5, 2.5};
  int case_abort[CASES] = '{0, 0, 10, 0, 1, 18, 0, 3, 0, 0};
  int case_sleep[CASES] = '{4, 3, 5, 2, 6, 3, 7, 4, 2, 3};
  logic case_mode[CASES] = '{0, 1, 1, 0, 1, 0, 1, 0, 1, 0};
  int case_switch[CASES] = '{0, 0, 6, 9, 0, 12, 17, 0, 4, 0};

  // DUT AND MODEL
  logic       clk = 1'b0;
  logic       en;
  logic [4:0] fuse = 5'd0;
  logic       gain_low = 1'b0;
  logic       bias_en;
  logic [4:0] trim;
  logic       ready;
  logic       low_gain;
  real        rf_in = 0.0;
  real        rf_out, gain_db, idd;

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

  scila_lna_model model (
      .bias_en(bias_en),
      .trim(trim),
      .low_gain(low_gain),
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
  // While en is low only the synchronisers may see clk, so any edge of the gated clock, any
  // change of a gated register after the clear, or any move of low_gain is counted.
  bit asleep = 1'b0;
  int sleep_moves = 0;
  int clk_edges = 0;

  always @(posedge clk) clk_edges++;
  always @(posedge dut.gated_clk) if (asleep) sleep_moves++;
  always @(bias_en or trim or ready or low_gain or dut.count) if (asleep) sleep_moves++;

  // MODE LATENCY
  // Every move of low_gain while en is high is timed from the last change of gain_low or rise of en.
  // The RTL takes a change on the second clk edge after it. On silicon a change inside the first flop's
  // setup and hold window can be taken one edge later, so the macro's bound is two to three edges
  // (50 to 150 ns at 20 MHz). The bench moves gain_low away from clk edges and expects two exactly.
  int mode_edge = 0;
  int mode_moves = 0;
  int expected_moves = 0;

  always @(gain_low or posedge en) mode_edge = clk_edges;
  always @(low_gain)
    if (en === 1'b1) begin
      mode_moves++;
      check(clk_edges - mode_edge == MODE_CLOCKS,
            $sformatf("low_gain moved to %b %0d clk edges after gain_low or en, expected %0d",
                      low_gain, clk_edges - mode_edge, MODE_CLOCKS));
    end

  // model gain once settled, from its own tables
  function automatic real table_gain_db(input logic [4:0] code, input logic mode);
    return 20.0 * $log10(model.a1[mode][code]);
  endfunction

  task automatic power_down(input string when);
    int edges_before;
    edges_before = clk_edges;
    en = 1'b0;
    #1;
    check(clk_edges == edges_before, $sformatf("%s: a clk edge fell inside the clear window", when));
    check(bias_en === 1'b0 && trim === 5'd0 && ready === 1'b0 && low_gain === 1'b0 && dut.count === '0,
          $sformatf("%s: 1 ns after en fell bias_en=%b trim=%b ready=%b low_gain=%b count=%b, all must be 0",
                    when, bias_en, trim, ready, low_gain, dut.count));
    asleep = 1'b1;
    sleep_moves = 0;
  endtask

  task automatic sleep(input int clocks, input logic [4:0] code);
    for (int i = 0; i < clocks; i++) begin
      @(posedge clk);
      #(CLK_PERIOD / 4) fuse = code + 5'(7 * (i + 1));
      gain_low = !i[0];
    end
    check(sleep_moves == 0, $sformatf("%0d gated edges or register changes while en was low", sleep_moves));
  endtask

  // MODE CHANGES WITH READY HIGH
  // Toggles gain_low at a few phases of the clock and reads the gain MODE_READ_NS after each change.
  task automatic change_modes(input string name, input logic [4:0] code);
    real change_time, gain_after;
    real gain_read[2];
    logic mode;

    for (int change = 0; change < 3; change++) begin
      @(posedge clk);
      #(CLK_PERIOD * (0.2 + 0.25 * change));
      gain_low = !gain_low;
      mode = gain_low;
      change_time = $realtime;
      expected_moves++;
      while ($realtime + CLK_PERIOD < change_time + MODE_READ_NS) begin
        @(posedge clk);
        #1;
        check(ready === 1'b1 && bias_en === 1'b1 && trim === code,
              $sformatf("%s: after gain_low went to %b ready=%b bias_en=%b trim=%0d", name, mode, ready, bias_en, trim));
      end
      #(change_time + MODE_READ_NS - $realtime);
      gain_after = gain_db;
      gain_read[mode] = gain_after;
      check(low_gain === mode, $sformatf("%s: low_gain %b %.0f ns after gain_low went to %b", name, low_gain,
                                         MODE_READ_NS, mode));
      check(gain_after - table_gain_db(code, mode) <= GAIN_WINDOW_DB &&
            table_gain_db(code, mode) - gain_after <= GAIN_WINDOW_DB,
            $sformatf("%s: gain %.3f dB %.0f ns after gain_low went to %b, %.3f dB in that mode", name, gain_after,
                      MODE_READ_NS, mode, table_gain_db(code, mode)));
    end
    check(gain_read[0] - gain_read[1] >= MODE_STEP_DB,
          $sformatf("%s: gain %.3f dB in high gain and %.3f dB in low gain", name, gain_read[0], gain_read[1]));

    // a pulse between two edges is missed whole or taken whole
    @(posedge clk);
    #(CLK_PERIOD / 5) gain_low = !gain_low;
    #(CLK_PERIOD / 2) gain_low = !gain_low;
    repeat (MODE_CLOCKS + 1) begin
      @(posedge clk);
      #1;
      check(ready === 1'b1 && bias_en === 1'b1 && trim === code,
            $sformatf("%s: after a gain_low pulse ready=%b bias_en=%b trim=%0d", name, ready, bias_en, trim));
    end
    check(low_gain === gain_low, $sformatf("%s: low_gain %b after a gain_low pulse back to %b", name, low_gain, gain_low));
  endtask

  // ONE WAKE-UP
  task automatic wake(input int number);
    int edges, bias_edge, ready_edge;
    bit aborted;
    real gain_ready, gain_final;
    logic [4:0] code;
    logic mode, expected_mode, last_mode;
    int abort_edge, switch_edge;
    string name;
    code = case_code[number];
    mode = case_mode[number];
    abort_edge = case_abort[number];
    switch_edge = case_switch[number];
    name = $sformatf("case %0d (fuse %0d, gain_low %b)", number, code, mode);

    @(posedge clk);
    #(case_phase[number]);
    fuse = code;
    gain_low = mode;
    asleep = 1'b0;
    en = 1'b1;

    edges = 0;
    bias_edge = 0;
    ready_edge = 0;
    aborted = 1'b0;
    last_mode = 1'b0;
    while (ready_edge == 0 && edges < WAIT_LIMIT && !aborted) begin
      @(posedge clk);
      edges++;
      #1;
      if (bias_en === 1'b1 && bias_edge == 0) bias_edge = edges;
      if (ready === 1'b1 && ready_edge == 0) ready_edge = edges;
      if (bias_edge != 0 && ready_edge == 0)
        check(bias_en === 1'b1, $sformatf("%s: bias_en fell during the count", name));

      // gain mode, then its change during the count
      expected_mode = edges >= MODE_CLOCKS ? mode : 1'b0;
      if (switch_edge != 0 && edges >= switch_edge + MODE_CLOCKS)
        expected_mode = !mode;
      check(low_gain === expected_mode,
            $sformatf("%s: low_gain %b %0d clocks after en, expected %b", name, low_gain, edges, expected_mode));
      if (expected_mode != last_mode) expected_moves++;
      last_mode = expected_mode;

      aborted = (abort_edge != 0 && edges == abort_edge && ready_edge == 0);
      if (!aborted && edges == switch_edge)
        #(CLK_PERIOD / 4 - 1.0) gain_low = !mode;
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
      check(trim === code && ready === 1'b1 && bias_en === 1'b1 && low_gain === gain_low,
            $sformatf("%s: after ready with fuse %0d, trim=%0d ready=%b bias_en=%b low_gain=%b", name, fuse, trim,
                      ready, bias_en, low_gain));
    end
    fuse = code;

    // GAIN AT READY AGAINST FINAL
    repeat (FINAL_CLOCKS) @(posedge clk);
    gain_final = gain_db;
    check(gain_final > 0.0, $sformatf("%s: final gain %.3f dB, the model is not amplifying", name, gain_final));
    check(gain_ready - gain_final <= GAIN_WINDOW_DB && gain_final - gain_ready <= GAIN_WINDOW_DB,
          $sformatf("%s: gain %.3f dB at ready, %.3f dB final", name, gain_ready, gain_final));
    check(gain_final - table_gain_db(code, low_gain) < 1e-3 && table_gain_db(code, low_gain) - gain_final < 1e-3,
          $sformatf("%s: final gain %.4f dB, the model's table gives %.4f dB with low_gain %b", name, gain_final,
                    table_gain_db(code, low_gain), low_gain));
    $display("%s: bias_en %0d and ready %0d clocks after en, gain %.3f dB at ready, %.3f dB final, low_gain %b",
             name, bias_edge, ready_edge, gain_ready, gain_final, low_gain);

    change_modes(name, code);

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
    check(bias_en === 1'b0 && trim === 5'd0 && ready === 1'b0 && low_gain === 1'b0, "outputs not cleared by en at start");
    asleep = 1'b1;
    sleep(4, 5'd0);

    for (int i = 0; i < CASES; i++) wake(i);

    // every change of gain_low while en was high reached low_gain
    check(mode_moves == expected_moves,
          $sformatf("low_gain moved %0d times with en high, %0d expected", mode_moves, expected_moves));

    $display("logic_tb: checks %0d failures %0d", checks, failures);
    $finish;
  end

  // Stops a hung run in simulated time.
  initial begin
    #200us;
    $fatal(1, "logic_tb: no end after 200 us of simulated time");
  end

endmodule
