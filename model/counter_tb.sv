`timescale 1ps/1fs

module counter_tb;

  import trim_math::*;

  real vdd = 1.2;
  real vtune = VTUNE_MID;
  real temp_c = 27.0;
  logic en = 1'b1;
  logic [3:0] band = '0;
  logic [2:0] var_code = 3'd4;
  logic [2:0] icur = 3'd1;
  logic ip, in, qp, qn, input_error;
  real freq_hz, amp_v;

  stub_vco stub (.vdd, .vtune, .temp_c, .en, .band, .var_code, .icur, .ip, .in, .qp, .qn,
                 .freq_hz, .amp_v, .input_error);

  // clock under test
  // The meter counts the stub's IP, or probe where a broken clock is wanted.
  logic use_probe = 1'b0;
  logic probe = 1'b0;
  wire clock = use_probe ? probe : ip;

  frequency_meter meter (.clock);

  int failures = 0;
  real known_hz = 2.4e9;
  real kvco_hz_v = 300.0e6;

  task automatic check(input bit condition, input string what);
    if (condition) begin
      $display("counter_tb: pass, %s", what);
    end else begin
      $display("counter_tb: FAIL, %s", what);
      failures++;
    end
  endtask

  task automatic known_clock();
    real expected_hz, measured_hz, error_hz, resolution_hz;
    bit ok, unknown_clock;
    use_probe = 1'b0;
    resolution_hz = 1.0 / (meter.gate_ps * 1.0e-12);

    // a whole number of cycles in the gate, then a fraction of one
    for (int offset = 0; offset < 2; offset++) begin
      vtune = VTUNE_MID + 0.0015 * offset;
      expected_hz = known_hz + kvco_hz_v * 0.0015 * offset;
      #100000;
      if (freq_hz < expected_hz - 1.0 || freq_hz > expected_hz + 1.0)
        $fatal(1, "counter_tb: the stub runs at %.1f Hz, not at %.1f Hz", freq_hz, expected_hz);

      // several gate phases against the clock
      for (int start = 0; start < 5; start++) begin
        #(37.0 * start);
        meter.measure(measured_hz, ok, unknown_clock);
        error_hz = measured_hz - expected_hz;
        check(ok && !unknown_clock && error_hz <= resolution_hz && error_hz >= -resolution_hz,
              $sformatf("%.1f Hz counted for %.1f Hz, within one edge (%0d edges)", measured_hz,
                        expected_hz, meter.count));
      end
    end
  endtask

  task automatic tuning_law();
    real low_hz, high_hz, kvco, expected;
    bit ok_low, ok_high, unknown_clock;
    use_probe = 1'b0;
    expected = kvco_hz_v / 1.0e6;

    vtune = VTUNE_LOW;
    #100000;
    meter.measure(low_hz, ok_low, unknown_clock);
    vtune = VTUNE_HIGH;
    #100000;
    meter.measure(high_hz, ok_high, unknown_clock);
    check(ok_low && ok_high, "both tuning points counted");

    kvco = kvco_mhz_v(low_hz, high_hz, VTUNE_LOW, VTUNE_HIGH);
    $display("counter_tb: KVCO %.3f MHz/V from %.0f Hz and %.0f Hz for a law of %.1f MHz/V", kvco,
             low_hz, high_hz, expected);
    check(within_tolerance(kvco, expected, 0.02), "KVCO of the straight law within 2 %");

    // wrong computations must fall outside the tolerance
    kvco = kvco_mhz_v(low_hz, high_hz, VTUNE_LOW, VTUNE_LOW + 0.9);
    check(!within_tolerance(kvco, expected, 0.02),
          $sformatf("a 0.9 V step is rejected (%.1f MHz/V)", kvco));
    kvco = kvco_mhz_v(low_hz, high_hz, VTUNE_LOW, VTUNE_LOW + 0.3);
    check(!within_tolerance(kvco, expected, 0.02),
          $sformatf("a 0.3 V step is rejected (%.1f MHz/V)", kvco));
    kvco = kvco_mhz_v(high_hz, low_hz, VTUNE_LOW, VTUNE_HIGH);
    check(!within_tolerance(kvco, expected, 0.02),
          $sformatf("a swapped VTUNE pair is rejected (%.1f MHz/V)", kvco));
  endtask

  task automatic broken_clock(input logic level, input bit toggling, input string what);
    real measured_hz;
    bit ok, unknown_clock;

    // a good reading first, so that a stale count would show
    use_probe = 1'b0;
    meter.measure(measured_hz, ok, unknown_clock);
    check(ok, "good reading before the broken clock");

    probe = 1'b0;
    use_probe = 1'b1;
    if (!toggling) begin
      probe = level;
      meter.measure(measured_hz, ok, unknown_clock);
    end else begin
      fork
        meter.measure(measured_hz, ok, unknown_clock);
        begin
          repeat (400) #208 probe = !probe;
          probe = level;
          #1000;
          repeat (400) #208 probe = (probe === 1'b1) ? 1'b0 : 1'b1;
        end
      join
    end
    check(!ok, $sformatf("%s makes the count invalid (%0d edges, valid %b)", what, meter.count,
                         meter.valid));
    if (level !== 1'b0 && level !== 1'b1)
      check(unknown_clock, $sformatf("%s is flagged unknown", what));
    else
      check(!unknown_clock, $sformatf("%s is not flagged unknown", what));
    use_probe = 1'b0;
  endtask

  initial begin
    string name;
    if (!$value$plusargs("case=%s", name))
      name = "all";
    void'($value$plusargs("known_hz=%f", known_hz));
    void'($value$plusargs("kvco_hz_v=%f", kvco_hz_v));

    // stub setup
    #1;
    if (stub.f0_hz != known_hz || stub.kvco_hz_v[var_code] != kvco_hz_v)
      $fatal(1, "counter_tb: run with +stub_f0_hz=%g +stub_kvco_hz_v=%g to match the known answers",
             known_hz, kvco_hz_v);

    if (name == "all" || name == "known_clock")
      known_clock();
    if (name == "all" || name == "tuning_law")
      tuning_law();
    if (name == "all" || name == "missing_clock")
      broken_clock(1'b0, 1'b0, "a missing clock");
    if (name == "all" || name == "unknown_clock") begin
      broken_clock(1'bx, 1'b0, "a clock stuck at X");
      broken_clock(1'bz, 1'b0, "a clock stuck at Z");
      broken_clock(1'bx, 1'b1, "a clock with an X gap");
    end

    if (failures != 0)
      $fatal(1, "counter_tb: %0d checks failed", failures);
    $display("counter_tb: every check passed");
    $finish;
  end

endmodule
