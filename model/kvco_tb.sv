`timescale 1ps/1fs

module kvco_tb;

  localparam int BANDS = 16;
  localparam int LINKS = 7;
  localparam int EXTREMES = 4;

  real vdd = 1.2;
  real vtune = 0.6;
  real temp_c = 27.0;
  logic en = 1'b0;
  logic [3:0] band = '0;
  logic [2:0] var_code = 3'd4;
  logic [2:0] icur = '0;
  logic ip, in, qp, qn, input_error;
  real freq_hz, amp_v;

  qvco_model dut (.vdd, .vtune, .temp_c, .en, .band, .var_code, .icur, .ip, .in, .qp, .qn,
                  .freq_hz, .amp_v, .input_error);

  real extreme_temp_c [0:EXTREMES-1] = '{0.0, 0.0, 105.0, 105.0};
  real extreme_vdd [0:EXTREMES-1] = '{1.08, 1.32, 1.08, 1.32};

  realtime settle_ps = 200.0e3;
  integer icur_table [0:BANDS-1];
  integer band_var [0:BANDS-1];
  integer band_icur [0:BANDS-1];
  integer link_band [0:LINKS-1];

  // icur table from the parameter file
  `include "icur_table.svh"

  // frozen codes
  // Blank lines are passed over, and every other line must be a band or a link line.
  task automatic read_codes();
    string path, line, key, extra;
    integer fd, items, b, v, i, index;
    real kvco, f_low, f_high, link_hz, estimate;
    for (int n = 0; n < BANDS; n++)
      band_var[n] = -1;
    for (int n = 0; n < LINKS; n++)
      link_band[n] = -1;
    if (!$value$plusargs("trim_codes=%s", path))
      $fatal(1, "kvco_tb: no +trim_codes=PATH given");
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "kvco_tb: cannot open codes file %s", path);
    while ($fgets(line, fd) > 0) begin
      key = "";
      extra = "";
      items = $sscanf(line, "%s", key);
      if (items <= 0)
        continue;
      if (key == "band") begin
        items = $sscanf(line, "band %d var %d icur %d kvco_mhz_v %f f03_hz %f f09_hz %f %s", b,
                        v, i, kvco, f_low, f_high, extra);
        if (items != 6 || $isunknown(b) || $isunknown(v) || $isunknown(i))
          $fatal(1, "kvco_tb: unparsed line in %s: %s", path, line);
        if (b < 0 || b >= BANDS || v < 0 || v > 7)
          $fatal(1, "kvco_tb: band or VAR code out of range in %s: %s", path, line);
        if (band_var[b] >= 0)
          $fatal(1, "kvco_tb: band %0d appears twice in %s", b, path);
        band_var[b] = v;
        band_icur[b] = i;
      end else if (key == "link") begin
        items = $sscanf(line, "link %f band %d vtune_est %f %s", link_hz, b, estimate, extra);
        if (items != 3 || $isunknown(b))
          $fatal(1, "kvco_tb: unparsed line in %s: %s", path, line);
        index = $rtoi((link_hz - 2.30e9) / 50.0e6 + 0.5);
        if (index < 0 || index >= LINKS || link_hz < 2.30e9 + 50.0e6 * index - 1.0e3
            || link_hz > 2.30e9 + 50.0e6 * index + 1.0e3)
          $fatal(1, "kvco_tb: link frequency not one of 2.30 to 2.60 GHz in 50 MHz steps: %s",
                 line);
        if (b < 0 || b >= BANDS)
          $fatal(1, "kvco_tb: link band out of range in %s: %s", path, line);
        if (link_band[index] >= 0)
          $fatal(1, "kvco_tb: link %.0f Hz appears twice in %s", link_hz, path);
        link_band[index] = b;
      end else begin
        $fatal(1, "kvco_tb: unparsed line in %s: %s", path, line);
      end
    end
    $fclose(fd);

    for (int n = 0; n < BANDS; n++) begin
      if (band_var[n] < 0)
        $fatal(1, "kvco_tb: band %0d has no code in %s", n, path);
      if (band_icur[n] != icur_table[n])
        $fatal(1, "kvco_tb: band %0d has ICUR %0d in %s but %0d in the icur table", n, band_icur[n],
               path, icur_table[n]);
    end
    for (int n = 0; n < LINKS; n++)
      if (link_band[n] < 0)
        $fatal(1, "kvco_tb: no band for the link at %.0f Hz in %s", 2.30e9 + 50.0e6 * n, path);
  endtask

  task automatic read_frequency(input int b, input int extreme, input real volts,
                                output real result_hz);
    band = b;
    var_code = band_var[b];
    icur = icur_table[b];
    temp_c = extreme_temp_c[extreme];
    vdd = extreme_vdd[extreme];
    vtune = volts;
    #(settle_ps);
    if (input_error !== 1'b0)
      $fatal(1, "kvco_tb: the model flags an input error at band %0d, %.0f C, %.2f V, vtune %.2f V",
             b, temp_c, vdd, volts);
    result_hz = freq_hz;
    if (!(result_hz > 0.0))
      $fatal(1, "kvco_tb: no frequency at band %0d, %.0f C, %.2f V, vtune %.2f V", b, temp_c, vdd,
             volts);
  endtask

  initial begin
    real settle_ns, f_low, f_high, lowest, highest, margin, worst, link_hz;
    real kvco [0:EXTREMES-1];
    real reach_low [0:EXTREMES-1];
    real reach_high [0:EXTREMES-1];
    int b;

    if ($value$plusargs("settle_ns=%f", settle_ns))
      settle_ps = settle_ns * 1.0e3;
    read_icur_table();
    read_codes();
    en = 1'b1;

    // kvco over the extremes
    for (b = 0; b < BANDS; b++) begin
      for (int e = 0; e < EXTREMES; e++) begin
        read_frequency(b, e, 0.3, f_low);
        read_frequency(b, e, 0.9, f_high);
        kvco[e] = (f_high - f_low) / 0.6 / 1.0e6;
      end
      lowest = kvco[0];
      highest = kvco[0];
      for (int e = 1; e < EXTREMES; e++) begin
        if (kvco[e] < lowest)
          lowest = kvco[e];
        if (kvco[e] > highest)
          highest = kvco[e];
      end
      $display({"kvco_tb: band %0d VAR %0d ICUR %0d KVCO %.1f, %.1f, %.1f, %.1f MHz/V ",
                "at 0 C 1.08 V, 0 C 1.32 V, 105 C 1.08 V, 105 C 1.32 V"},
               b, band_var[b], icur_table[b], kvco[0], kvco[1], kvco[2], kvco[3]);
      $display("kvco_mhz_v = %.3f", lowest);
      $display("kvco_mhz_v = %.3f", highest);
    end

    // reach of each link frequency
    for (int link = 0; link < LINKS; link++) begin
      link_hz = 2.30e9 + 50.0e6 * link;
      b = link_band[link];
      worst = 0.0;
      for (int e = 0; e < EXTREMES; e++) begin
        read_frequency(b, e, 0.2, reach_low[e]);
        read_frequency(b, e, 1.0, reach_high[e]);
        margin = reach_high[e] - link_hz;
        if (link_hz - reach_low[e] < margin)
          margin = link_hz - reach_low[e];
        if (e == 0 || margin < worst)
          worst = margin;
      end
      $display({"kvco_tb: link %.2f GHz BAND %0d VAR %0d reaches %.4f to %.4f, %.4f to %.4f, ",
                "%.4f to %.4f, %.4f to %.4f GHz at the four extremes"},
               link_hz / 1.0e9, b, band_var[b], reach_low[0] / 1.0e9, reach_high[0] / 1.0e9,
               reach_low[1] / 1.0e9, reach_high[1] / 1.0e9, reach_low[2] / 1.0e9,
               reach_high[2] / 1.0e9, reach_low[3] / 1.0e9, reach_high[3] / 1.0e9);
      $display("link_margin_mhz = %.3f", worst / 1.0e6);
    end

    $finish;
  end

endmodule
