// Real-number model of the Scila LNA: a memoryless cubic per trim code, with bias settling and power-down.
`timescale 1ns / 1ps

module scila_lna_model (
    input  logic       bias_en,
    input  logic [4:0] trim,
    input  real        rf_in,    // port voltage, V
    output real        rf_out,   // voltage into the mixer load, V
    output real        gain_db,  // present small-signal gain, dB
    output real        idd       // supply current, A
);

  localparam int CODES = 32;
  localparam real OFF_DB = -200.0;
  localparam real TICK_NS = 1.0;
  localparam real SETTLED_TAUS = 30.0;  // exp(-30) is far below any gain figure
  localparam int MAX_TICKS = 1000000;

  real a1[CODES];           // V/V
  real a3[CODES];           // 1/V^2
  real idd_enabled[CODES];  // A
  real net_gm3[CODES];      // A/V^3, weighted net DC gm3 that the trim search reads
  real idd_leakage;         // A
  real settle_tau;          // s

  real enable_time = 0.0;   // ns
  real settle = 0.0;
  logic enabled = 1'b0;
  logic tick = 1'b0;

  // PARAMETER FILE
  initial begin : load
    string path, line, key, rest;
    int fd, count, code, number, loaded;
    real value;
    int seen_a1[CODES], seen_a3[CODES], seen_idd[CODES], seen_net[CODES];
    int seen_leakage, seen_tau;

    if (!$value$plusargs("scila_params=%s", path))
      $fatal(1, "scila_lna_model: no +scila_params=FILE given");
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "scila_lna_model: cannot open %s", path);

    foreach (seen_a1[i]) begin
      seen_a1[i] = 0;
      seen_a3[i] = 0;
      seen_idd[i] = 0;
      seen_net[i] = 0;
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

      if (key == "a1" || key == "a3" || key == "idd" || key == "net_gm3") begin
        count = $sscanf(line, "%s %d %f %s", key, code, value, rest);
        if (count != 3 || code < 0 || code >= CODES)
          $fatal(1, "scila_lna_model: %s line %0d: expected '%s CODE VALUE' with CODE 0 to 31", path, number, key);
        if (key == "a1") begin
          a1[code] = value;
          seen_a1[code]++;
        end else if (key == "a3") begin
          a3[code] = value;
          seen_a3[code]++;
        end else if (key == "idd") begin
          idd_enabled[code] = value;
          seen_idd[code]++;
        end else begin
          net_gm3[code] = value;
          seen_net[code]++;
        end
      end else if (key == "idd_leakage" || key == "settle_tau") begin
        count = $sscanf(line, "%s %f %s", key, value, rest);
        if (count != 2)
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
    for (code = 0; code < CODES; code++)
      if (seen_a1[code] != 1 || seen_a3[code] != 1 || seen_idd[code] != 1 || seen_net[code] != 1)
        $fatal(1, "scila_lna_model: %s must give a1, a3, idd and net_gm3 once each for code %0d", path, code);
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
  always @(rf_in or bias_en or trim or tick) begin : transfer
    int code;
    real gain;

    if (bias_en === 1'b1 && !enabled)
      enable_time = $realtime;
    enabled = (bias_en === 1'b1);

    if (!enabled || $isunknown(trim)) begin
      settle = 0.0;
      rf_out = 0.0;
      gain_db = OFF_DB;
      idd = idd_leakage;
    end else begin
      code = trim;
      settle = 1.0 - $exp(-($realtime - enable_time) * 1e-9 / settle_tau);
      gain = settle * a1[code];
      rf_out = settle * (a1[code] * rf_in + a3[code] * rf_in ** 3);
      gain_db = gain > 0.0 ? 20.0 * $log10(gain) : OFF_DB;
      if (gain_db < OFF_DB)
        gain_db = OFF_DB;
      idd = idd_leakage + settle * (idd_enabled[code] - idd_leakage);
    end
  end

endmodule
