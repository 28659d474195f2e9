`timescale 1ps/1fs

package trim_math;

  localparam real VTUNE_LOW = 0.3;
  localparam real VTUNE_HIGH = 0.9;
  localparam real VTUNE_MID = 0.6;
  localparam real KVCO_TARGET = 300.0;
  localparam real KVCO_MIN = 200.0;
  localparam real KVCO_MAX = 400.0;

  function automatic real kvco_mhz_v(real f_low_hz, real f_high_hz, real v_low, real v_high);
    return (f_high_hz - f_low_hz) / (v_high - v_low) / 1.0e6;
  endfunction

  function automatic real vtune_estimate(real f_hz, real f_low_hz, real f_high_hz, real v_low,
                                         real v_high);
    return v_low + (f_hz - f_low_hz) * (v_high - v_low) / (f_high_hz - f_low_hz);
  endfunction

  function automatic bit within_tolerance(real value, real expected, real tolerance);
    return value >= expected * (1.0 - tolerance) && value <= expected * (1.0 + tolerance);
  endfunction

endpackage

// The gate is timed by the tester, so a frequency is count / gate time, good to one edge.
module frequency_meter (
  input logic clock
);

  // read in the initialiser, ahead of every initial block that uses it
  function automatic realtime gate_from_plusarg();
    real gate_ns;
    if ($value$plusargs("gate_ns=%f", gate_ns))
      return gate_ns * 1.0e3;
    return 1.0e6;
  endfunction

  realtime gate_ps = gate_from_plusarg();
  logic gate = 1'b0;
  logic clear = 1'b0;
  logic [19:0] count;
  logic done, valid, unknown;

  edge_counter #(.WIDTH(20)) counter (.clock, .gate, .clear, .count, .done, .valid, .unknown);

  task automatic measure(output real freq_hz, output bit ok, output bit unknown_clock);
    clear = 1'b1;
    #1;
    clear = 1'b0;
    #1;
    gate = 1'b1;
    #(gate_ps);
    gate = 1'b0;
    wait (done === 1'b1);
    #1;
    ok = valid;
    unknown_clock = unknown;
    freq_hz = ok ? count / (gate_ps * 1.0e-12) : 0.0;
  endtask

endmodule

module trim_tb;

  import trim_math::*;

  localparam int BANDS = 16;
  localparam int CODES = 8;
  localparam int LINKS = 7;

  real vdd = 1.2;
  real vtune = VTUNE_MID;
  real temp_c = 27.0;
  logic en = 1'b0;
  logic [3:0] band = '0;
  logic [2:0] var_code = 3'd4;
  logic [2:0] icur = '0;
  logic ip, in, qp, qn, input_error;
  real freq_hz, amp_v;

  qvco_model dut (.vdd, .vtune, .temp_c, .en, .band, .var_code, .icur, .ip, .in, .qp, .qn,
                  .freq_hz, .amp_v, .input_error);

  frequency_meter meter (.clock(ip));

  realtime settle_ps = 1.0e6;
  realtime band_settle_ps = 10.0e6;
  int icur_table [0:BANDS-1];
  real f_low [0:BANDS-1][0:CODES-1];
  real f_high [0:BANDS-1][0:CODES-1];
  real kvco [0:BANDS-1][0:CODES-1];
  int chosen [0:BANDS-1];
  int link_band [0:LINKS-1];
  real link_vtune [0:LINKS-1];

  // icur table from the parameter file
  `include "icur_table.svh"

  task automatic count_point(input int b, input int v, input real volts, output real result_hz);
    bit ok, unknown_clock;
    vtune = volts;
    #(settle_ps);
    if (input_error !== 1'b0)
      $fatal(1, "trim_tb: the model flags an input error at band %0d var %0d vtune %.2f V",
             b, v, volts);
    meter.measure(result_hz, ok, unknown_clock);
    if (unknown_clock)
      $fatal(1, {"trim_tb: IP unknown (X or Z) during the gate at band %0d var %0d ",
                 "vtune %.2f V, trim stopped"}, b, v, volts);
    if (!ok && meter.count == 0)
      $fatal(1, {"trim_tb: no edge on IP during the gate at band %0d var %0d ",
                 "vtune %.2f V, trim stopped"}, b, v, volts);
    if (!ok)
      $fatal(1, {"trim_tb: IP count overflow during the gate at band %0d var %0d ",
                 "vtune %.2f V, trim stopped"}, b, v, volts);
  endtask

  initial begin
    string codes_path;
    real settle_ns, distance, best_distance, link_hz, estimate;
    int best, fd;
    bit in_window;

    if (!$value$plusargs("trim_codes=%s", codes_path))
      $fatal(1, "trim_tb: no +trim_codes=PATH given");
    if ($value$plusargs("settle_ns=%f", settle_ns))
      settle_ps = settle_ns * 1.0e3;
    if ($value$plusargs("band_settle_ns=%f", settle_ns))
      band_settle_ps = settle_ns * 1.0e3;
    read_icur_table();

    $display({"trim_tb: test condition %.2f V, %.0f C, gate %.0f ns, settle %.0f ns, ",
              "band settle %.0f ns"}, vdd, temp_c, meter.gate_ps / 1.0e3, settle_ps / 1.0e3,
             band_settle_ps / 1.0e3);

    // kvco of every code
    en = 1'b1;
    for (int b = 0; b < BANDS; b++) begin
      band = b;
      icur = icur_table[b];
      var_code = '0;
      #(band_settle_ps);
      for (int v = 0; v < CODES; v++) begin
        var_code = v;
        count_point(b, v, VTUNE_LOW, f_low[b][v]);
        count_point(b, v, VTUNE_HIGH, f_high[b][v]);
        kvco[b][v] = kvco_mhz_v(f_low[b][v], f_high[b][v], VTUNE_LOW, VTUNE_HIGH);
      end
    end

    // var choice
    for (int b = 0; b < BANDS; b++) begin
      best = -1;
      best_distance = 0.0;
      for (int pass = 0; pass < 2 && best < 0; pass++)
        for (int v = 0; v < CODES; v++) begin
          in_window = kvco[b][v] >= KVCO_MIN && kvco[b][v] <= KVCO_MAX;
          distance = kvco[b][v] > KVCO_TARGET ? kvco[b][v] - KVCO_TARGET : KVCO_TARGET - kvco[b][v];
          if ((in_window || pass == 1) && (best < 0 || distance < best_distance)) begin
            best = v;
            best_distance = distance;
          end
        end
      chosen[b] = best;
      if (kvco[b][best] < KVCO_MIN || kvco[b][best] > KVCO_MAX)
        $display({"trim_tb: band %0d has no VAR code inside %.0f to %.0f MHz/V, ",
                  "VAR %0d is nearest at %.1f MHz/V"}, b, KVCO_MIN, KVCO_MAX, best, kvco[b][best]);
    end

    // band of each link frequency
    // A band whose counted slope is not positive cannot be placed on a line, so it is passed over.
    for (int link = 0; link < LINKS; link++) begin
      link_hz = 2.30e9 + 50.0e6 * link;
      link_band[link] = -1;
      best_distance = 0.0;
      for (int b = 0; b < BANDS; b++) begin
        if (f_high[b][chosen[b]] <= f_low[b][chosen[b]])
          continue;
        estimate = vtune_estimate(link_hz, f_low[b][chosen[b]], f_high[b][chosen[b]], VTUNE_LOW,
                                  VTUNE_HIGH);
        distance = estimate > VTUNE_MID ? estimate - VTUNE_MID : VTUNE_MID - estimate;
        if (link_band[link] < 0 || distance < best_distance) begin
          link_band[link] = b;
          link_vtune[link] = estimate;
          best_distance = distance;
        end
      end
      if (link_band[link] < 0)
        $fatal(1, "trim_tb: no band has a rising tuning slope for the link at %.0f Hz", link_hz);
    end

    // frozen codes
    fd = $fopen(codes_path, "w");
    if (fd == 0)
      $fatal(1, "trim_tb: cannot write %s", codes_path);
    for (int b = 0; b < BANDS; b++) begin
      $fdisplay(fd, "band %0d var %0d icur %0d kvco_mhz_v %.3f f03_hz %.0f f09_hz %.0f", b,
                chosen[b], icur_table[b], kvco[b][chosen[b]], f_low[b][chosen[b]],
                f_high[b][chosen[b]]);
      $display({"trim_tb: band %0d VAR %0d ICUR %0d KVCO %.1f MHz/V, ",
                "%.4f GHz at 0.3 V, %.4f GHz at 0.9 V"}, b, chosen[b], icur_table[b],
               kvco[b][chosen[b]], f_low[b][chosen[b]] / 1.0e9, f_high[b][chosen[b]] / 1.0e9);
    end
    for (int link = 0; link < LINKS; link++) begin
      link_hz = 2.30e9 + 50.0e6 * link;
      $fdisplay(fd, "link %.0f band %0d vtune_est %.4f", link_hz, link_band[link],
                link_vtune[link]);
      $display("trim_tb: link %.2f GHz on BAND %0d, VTUNE estimated at %.3f V", link_hz / 1.0e9,
               link_band[link], link_vtune[link]);
    end
    $fclose(fd);

    $display("trim_tb: codes frozen in %s", codes_path);
    $finish;
  end

endmodule
