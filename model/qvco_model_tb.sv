`timescale 1ps/1fs

module qvco_model_tb;

  localparam int QUIET = 0;
  localparam int STOPPED = 1;
  localparam int RUNNING = 2;
  localparam int BAD_CASES = 10;

  real vdd = 1.2;
  real vtune = 0.6;
  real temp_c = 27.0;
  logic en = 1'b0;
  logic [3:0] band = 4'd8;
  logic [2:0] var_code = 3'd4;
  logic [2:0] icur = 3'd3;
  logic ip, in, qp, qn, input_error;
  real freq_hz, amp_v;

  qvco_model dut (.vdd, .vtune, .temp_c, .en, .band, .var_code, .icur, .ip, .in, .qp, .qn,
                  .freq_hz, .amp_v, .input_error);

  int errors = 0;
  int ip_rises = 0;
  bit track = 1'b0;
  realtime last_ip_edge = 0.0;
  real shortest_half, longest_half;

  task automatic fail(input string text);
    if (errors < 20)
      $display("FAIL at %.3f ps: %s", $realtime, text);
    errors++;
  endtask

  function automatic string outputs_text();
    return $sformatf("ip %b in %b qp %b qn %b input_error %b freq_hz %g amp_v %g", ip, in, qp,
                     qn, input_error, freq_hz, amp_v);
  endfunction

  // Icarus 13 returns 1 from $isunknown of a concatenation, so the bits are reduced instead
  function automatic bit unknown_outputs();
    return ^{ip, in, qp, qn, input_error} === 1'bx || freq_hz != freq_hz || amp_v != amp_v;
  endfunction

  // every output event
  always @(ip, in, qp, qn, input_error, freq_hz, amp_v)
    if (unknown_outputs())
      fail({"unknown output: ", outputs_text()});

  always @(posedge ip)
    ip_rises++;

  always @(ip) begin
    if (track) begin
      if ($realtime - last_ip_edge < shortest_half)
        shortest_half = $realtime - last_ip_edge;
      if ($realtime - last_ip_edge > longest_half)
        longest_half = $realtime - last_ip_edge;
    end
    last_ip_edge = $realtime;
  end

  task automatic check_state(input int state);
    if (unknown_outputs())
      return;
    case (state)
      QUIET:
        if ({ip, in, qp, qn, input_error} !== 5'b0 || freq_hz != 0.0 || amp_v != 0.0)
          fail({"not quiet with EN low: ", outputs_text()});
      STOPPED:
        if ({ip, in, qp, qn} !== 4'b0 || input_error !== 1'b1 || freq_hz != 0.0 || amp_v != 0.0)
          fail({"not stopped on a bad input: ", outputs_text()});
      default:
        if (input_error !== 1'b0 || !(freq_hz > 0.0) || !(amp_v > 0.0) || in !== ~ip
            || qn !== ~qp)
          fail({"not running: ", outputs_text()});
    endcase
  endtask

  // one check a picosecond
  task automatic sample(input int span_ps, input int state);
    repeat (span_ps) begin
      #1;
      check_state(state);
    end
  endtask

  task automatic expect_rises(input int earlier, input string what);
    if (ip_rises == earlier)
      fail({"no IP edge ", what});
  endtask

  task automatic reset_bench();
    int rises;
    sample(2000, QUIET);
    en = 1'b1;
    rises = ip_rises;
    sample(5000, RUNNING);
    expect_rises(rises, "after EN rose");
    en = 1'b0;
    sample(1000, QUIET);
    en = 1'b1;
    rises = ip_rises;
    sample(2000, RUNNING);
    expect_rises(rises, "after EN rose again");
    $write("icur_table");
    for (int b = 0; b < 16; b++)
      $write(" %0d", dut.icur_table[b]);
    $write("\nicur_of_band");
    for (int b = 0; b < 16; b++)
      $write(" %0d", dut.icur_of_band(b));
    $display("\ncorner %s", dut.corner);
  endtask

  // period from IP rises, lag from each IP rise to the next QP rise
  task automatic measure(input int cycles);
    realtime first, rise;
    real period, measured, lag, least_lag, most_lag;
    least_lag = 1.0e30;
    most_lag = 0.0;
    @(posedge ip);
    first = $realtime;
    rise = first;
    for (int k = 0; k < cycles; k++) begin
      @(posedge qp);
      lag = $realtime - rise;
      if (lag < least_lag)
        least_lag = lag;
      if (lag > most_lag)
        most_lag = lag;
      @(posedge ip);
      rise = $realtime;
    end
    period = (rise - first) / cycles;
    measured = 1.0e12 / period;
    $display("clocks band %0d var_code %0d vtune %g: ip %.9e Hz, freq_hz %.9e Hz, %s", band,
             var_code, vtune, measured, freq_hz,
             $sformatf("qp lag %.6f to %.6f", least_lag / period, most_lag / period));
    if (measured / freq_hz - 1.0 > 1.0e-3 || 1.0 - measured / freq_hz > 1.0e-3)
      fail($sformatf("ip runs at %.9e Hz, freq_hz is %.9e Hz", measured, freq_hz));
    if (most_lag > 1.01 * period / 4.0 || least_lag < 0.99 * period / 4.0)
      fail($sformatf("qp lags ip by %.3f to %.3f ps, the period is %.3f ps", least_lag, most_lag,
                     period));
  endtask

  task automatic clocks_bench();
    real old_hz, new_hz, half_low, half_high;
    en = 1'b1;
    #1000;
    measure(200);
    band = 4'd0;
    var_code = 3'd7;
    vtune = 0.05;
    temp_c = 105.0;
    vdd = 1.32;
    #1000;
    measure(200);
    band = 4'd15;
    var_code = 3'd0;
    vtune = 1.2;
    temp_c = 0.0;
    vdd = 1.08;
    #1000;
    measure(200);
    sample(2000, RUNNING);

    // A tuning step mid-quarter must move freq_hz at the next tick without a short half period.
    // Each tick is rounded to 1 fs, hence the 2 fs allowance on the half periods.
    band = 4'd8;
    var_code = 3'd4;
    vtune = 0.6;
    temp_c = 27.0;
    vdd = 1.2;
    #1000;
    old_hz = freq_hz;
    @(posedge qp);
    #37;
    shortest_half = 1.0e30;
    longest_half = 0.0;
    track = 1'b1;
    vtune = 0.2;
    #(0.25e12 / old_hz + 0.01);
    new_hz = freq_hz;
    #1000;
    track = 1'b0;
    if (new_hz == old_hz || freq_hz != new_hz)
      fail($sformatf("freq_hz %.9e Hz one quarter after the step, %.9e Hz later, %.9e Hz before",
                     new_hz, freq_hz, old_hz));
    half_low = 0.5e12 / (old_hz > new_hz ? old_hz : new_hz);
    half_high = 0.5e12 / (old_hz > new_hz ? new_hz : old_hz);
    if (shortest_half < half_low - 0.002 || longest_half > half_high + 0.002)
      fail($sformatf("ip half periods %.3f to %.3f ps across the step, expected %.3f to %.3f ps",
                     shortest_half, longest_half, half_low, half_high));
  endtask

  task automatic apply(input int index, input bit bad);
    case (index)
      0: vtune = bad ? -0.1 : 0.6;
      1: vtune = bad ? 1.3 : 0.6;
      2: vdd = bad ? 1.0 : 1.2;
      3: vdd = bad ? 1.4 : 1.2;
      4: temp_c = bad ? -5.0 : 27.0;
      5: temp_c = bad ? 110.0 : 27.0;
      6: en = bad ? 1'bx : 1'b1;
      7: band = bad ? 4'b10z0 : 4'd8;
      8: var_code = bad ? 3'b1x0 : 3'd4;
      default: icur = bad ? 3'bx11 : 3'd3;
    endcase
  endtask

  task automatic inputs_bench();
    int rises;
    en = 1'b1;
    sample(1000, RUNNING);
    for (int index = 0; index < BAD_CASES; index++) begin
      apply(index, 1'b1);
      sample(1000, STOPPED);

      // the held bad value must not be reported again
      if (index == 1) begin
        band = 4'd9;
        sample(200, STOPPED);
        band = 4'd8;
        sample(200, STOPPED);
      end

      apply(index, 1'b0);
      rises = ip_rises;
      sample(1000, RUNNING);
      expect_rises(rises, $sformatf("after bad case %0d was cleared", index));
    end

    // the analog ranges are not checked with EN low
    en = 1'b0;
    vtune = 1.5;
    sample(500, QUIET);
    vtune = 0.6;
    en = 1'b1;
    rises = ip_rises;
    sample(1000, RUNNING);
    expect_rises(rises, "after the quiet case");
  endtask

  // one line a point: band var_code icur vtune temp_c vdd
  task automatic points_bench();
    string path;
    int file, fields, index, band_code, var_value, icur_value;
    real vtune_value, temp_value, vdd_value;
    if (!$value$plusargs("qvco_points=%s", path))
      $fatal(1, "qvco_model_tb: +qvco_points=PATH is missing");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "qvco_model_tb: cannot open %s", path);
    index = 0;
    while (!$feof(file)) begin
      fields = $fscanf(file, "%d %d %d %f %f %f\n", band_code, var_value, icur_value,
                       vtune_value, temp_value, vdd_value);
      if (fields != 6)
        break;
      band = 4'(band_code);
      var_code = 3'(var_value);
      icur = 3'(icur_value);
      vtune = vtune_value;
      temp_c = temp_value;
      vdd = vdd_value;
      en = 1'b1;
      #500;
      $display("point %0d freq_hz %.17e amp_v %.17e input_error %b", index, freq_hz, amp_v,
               input_error);
      index++;
    end
    $fclose(file);
  endtask

  initial begin
    string bench;
    if (!$value$plusargs("bench=%s", bench))
      bench = "reset";
    if (bench == "reset")
      reset_bench();
    else if (bench == "clocks")
      clocks_bench();
    else if (bench == "inputs")
      inputs_bench();
    else if (bench == "points")
      points_bench();
    else
      $fatal(1, "qvco_model_tb: unknown bench %s", bench);
    if (errors > 0)
      $fatal(1, "qvco_model_tb: %s bench FAIL, %0d errors", bench, errors);
    $display("qvco_model_tb: %s bench PASS, 0 errors", bench);
    $finish;
  end

endmodule
