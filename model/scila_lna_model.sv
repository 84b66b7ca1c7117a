// Real-number model of the Scila LNA: a memoryless cubic per trim code and gain mode, with bias settling and power-down.
`timescale 1ns / 1ps

module scila_lna_model (
    input  logic       bias_en,
    input  logic [4:0] trim,
    input  logic       low_gain = 1'b0,  // high gain where left unconnected, as in the trim search
    input  real        rf_in,    // port voltage, V
    output real        rf_out,   // voltage into the mixer load, V
    output real        gain_db,  // present small-signal gain, dB
    output real        idd       // supply current, A
);

  localparam int CODES = 32;
  localparam int MODES = 2;             // 0 high gain, 1 low gain
  localparam real OFF_DB = -200.0;
  localparam real TICK_NS = 1.0;
  localparam real SETTLED_TAUS = 30.0;  // exp(-30) is far below any gain figure
  localparam int MAX_TICKS = 1000000;

  real a1[MODES][CODES];           // V/V
  real a3[MODES][CODES];           // 1/V^2
  real idd_enabled[MODES][CODES];  // A
  real net_gm3[CODES];             // A/V^3, weighted net DC gm3 in high gain that the trim search reads
  real idd_leakage;                // A
  real settle_tau;                 // s

  real enable_time = 0.0;   // ns
  real settle = 0.0;
  logic enabled = 1'b0;
  logic tick = 1'b0;

  // PARAMETER FILE
  // Each value is read as its own word, so "3.5" is no code and "1.5x" no number.
  function automatic bit whole_word(input string word);
    int number;
    string rest;
    return $sscanf(word, "%d%s", number, rest) == 1 && $sformatf("%0d", number) == word;
  endfunction

  function automatic bit real_word(input string word);
    real number;
    string rest;
    return $sscanf(word, "%f%s", number, rest) == 1;
  endfunction

  initial begin : load
    string path, line, key, mode_word, code_word, value_word, rest;
    int fd, count, mode, code, number;
    real value;
    int seen_a1[MODES][CODES], seen_a3[MODES][CODES], seen_idd[MODES][CODES], seen_net[CODES];
    int seen_leakage, seen_tau;

    if (!$value$plusargs("scila_params=%s", path))
      $fatal(1, "scila_lna_model: no +scila_params=FILE given");
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "scila_lna_model: cannot open %s", path);

    for (code = 0; code < CODES; code++) begin
      for (mode = 0; mode < MODES; mode++) begin
        seen_a1[mode][code] = 0;
        seen_a3[mode][code] = 0;
        seen_idd[mode][code] = 0;
      end
      seen_net[code] = 0;
    end
    seen_leakage = 0;
    seen_tau = 0;
    number = 0;

    while ($fgets(line, fd) > 0) begin
      number++;
      key = "";
      rest = "";
      if ($sscanf(line, "%s", key) < 1 || key.substr(0, 0) == "#")
        continue;

      if (key == "a1" || key == "a3" || key == "idd") begin
        count = $sscanf(line, "%s %s %s %s %s", key, mode_word, code_word, value_word, rest);
        mode = mode_word == "high" ? 0 : mode_word == "low" ? 1 : -1;
        code = code_word.atoi();
        value = value_word.atoreal();
        if (count != 4 || mode < 0 || !whole_word(code_word) || code < 0 || code >= CODES || !real_word(value_word))
          $fatal(1, "scila_lna_model: %s line %0d: expected '%s MODE CODE VALUE' with MODE high or low and CODE 0 to 31",
                 path, number, key);
        if (key == "a1") begin
          a1[mode][code] = value;
          seen_a1[mode][code]++;
        end else if (key == "a3") begin
          a3[mode][code] = value;
          seen_a3[mode][code]++;
        end else begin
          idd_enabled[mode][code] = value;
          seen_idd[mode][code]++;
        end
      end else if (key == "net_gm3") begin
        count = $sscanf(line, "%s %s %s %s", key, code_word, value_word, rest);
        code = code_word.atoi();
        value = value_word.atoreal();
        if (count != 3 || !whole_word(code_word) || code < 0 || code >= CODES || !real_word(value_word))
          $fatal(1, "scila_lna_model: %s line %0d: expected '%s CODE VALUE' with CODE 0 to 31", path, number, key);
        net_gm3[code] = value;
        seen_net[code]++;
      end else if (key == "idd_leakage" || key == "settle_tau") begin
        count = $sscanf(line, "%s %s %s", key, value_word, rest);
        value = value_word.atoreal();
        if (count != 2 || !real_word(value_word))
          $fatal(1, "scila_lna_model: %s line %0d: expected '%s VALUE'", path, number, key);
        if (key == "idd_leakage") begin
          idd_leakage = value;
          seen_leakage++;
        end else begin
          settle_tau = value;
          seen_tau++;
        end
      end else begin
        $fatal(1, "scila_lna_model: %s line %0d: unknown parameter '%s'", path, number, key);
      end
    end
    $fclose(fd);

    // every parameter exactly once
    if (seen_leakage != 1 || seen_tau != 1)
      $fatal(1, "scila_lna_model: %s must give idd_leakage and settle_tau once each", path);
    for (code = 0; code < CODES; code++) begin
      for (mode = 0; mode < MODES; mode++)
        if (seen_a1[mode][code] != 1 || seen_a3[mode][code] != 1 || seen_idd[mode][code] != 1)
          $fatal(1, "scila_lna_model: %s must give a1, a3 and idd once each for code %0d in %0s gain",
                 path, code, mode ? "low" : "high");
      if (seen_net[code] != 1)
        $fatal(1, "scila_lna_model: %s must give net_gm3 once for code %0d", path, code);
    end
    if (!(settle_tau > 0.0))
      $fatal(1, "scila_lna_model: %s: settle_tau must be positive", path);

    // first evaluation, in case no input moves
    tick = !tick;
  end

  // BIAS SETTLING
  // A first-order rise from the moment bias_en goes high. The tick keeps gain_db and idd moving
  // while rf_in is still, and stops once the rise is complete so that an idle bench runs out of events.
  always begin : settling
    wait (bias_en === 1'b1);
    for (int count = 0; count < MAX_TICKS; count++) begin
      #(TICK_NS);
      tick = !tick;
      if (bias_en !== 1'b1 || ($realtime - enable_time) * 1e-9 > SETTLED_TAUS * settle_tau)
        break;
    end
    wait (bias_en !== 1'b1);
  end

  // TRANSFER
  // A change of mode takes effect at once, because the switched cascode gates settle in about 30 ns,
  // short beside the two clocks that the mode spends in the sequencer's synchroniser.
  always @(rf_in or bias_en or trim or low_gain or tick) begin : transfer
    int code, mode;
    real gain;

    if (bias_en === 1'b1 && !enabled)
      enable_time = $realtime;
    enabled = (bias_en === 1'b1);

    if (!enabled || $isunknown(trim) || $isunknown(low_gain)) begin
      settle = 0.0;
      rf_out = 0.0;
      gain_db = OFF_DB;
      idd = idd_leakage;
    end else begin
      code = trim;
      mode = low_gain;
      settle = 1.0 - $exp(-($realtime - enable_time) * 1e-9 / settle_tau);
      gain = settle * a1[mode][code];
      rf_out = settle * (a1[mode][code] * rf_in + a3[mode][code] * rf_in ** 3);
      gain_db = gain > 0.0 ? 20.0 * $log10(gain) : OFF_DB;
      if (gain_db < OFF_DB)
        gain_db = OFF_DB;
      idd = idd_leakage + settle * (idd_enabled[mode][code] - idd_leakage);
    end
  end

endmodule
