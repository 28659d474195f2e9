`timescale 1ps/1fs

module stub_vco (
  input  real        vdd,
  input  real        vtune,
  input  real        temp_c,
  input  logic       en,
  input  logic [3:0] band,
  input  logic [2:0] var_code,
  input  logic [2:0] icur,
  output logic       ip,
  output logic       in,
  output logic       qp,
  output logic       qn,
  output real        freq_hz,
  output real        amp_v,
  output logic       input_error
);

  real f0_hz = 2.75e9;
  real band_step_hz = 40.0e6;
  real kvco_hz_v [0:7] = '{120.0e6, 170.0e6, 220.0e6, 280.0e6, 340.0e6, 400.0e6, 460.0e6, 520.0e6};
  real temp_coeff = -30.0e-6;
  real vdd_coeff = 0.01;
  real kvco_temp_coeff = 1.0e-3;
  bit clock_missing = 1'b0;
  bit clock_unknown = 1'b0;

  // parameters
  // The stub takes plusargs, not keys, because the parameter file must stay valid for the model.
  initial begin
    string text;
    real slope;
    void'($value$plusargs("stub_f0_hz=%f", f0_hz));
    void'($value$plusargs("stub_band_step_hz=%f", band_step_hz));
    void'($value$plusargs("stub_temp_coeff=%f", temp_coeff));
    void'($value$plusargs("stub_vdd_coeff=%f", vdd_coeff));
    void'($value$plusargs("stub_kvco_temp_coeff=%f", kvco_temp_coeff));
    if ($value$plusargs("stub_kvco_hz_v=%f", slope))
      for (int code = 0; code < 8; code++)
        kvco_hz_v[code] = slope;
    if ($value$plusargs("stub_clock=%s", text)) begin
      clock_missing = text == "missing";
      clock_unknown = text == "unknown";
    end
  end

  // frequency
  // The tuning slope falls with the cube of the band frequency, as a varactor's share of a
  // larger tank capacitance does.
  real band_hz, slope_hz_v;
  assign input_error = (^{en, band, var_code, icur} === 1'bx) || vdd < 0.9 || vdd > 1.5
                       || vtune < 0.0 || vtune > 1.3 || temp_c < -50.0 || temp_c > 150.0;
  assign band_hz = f0_hz - band_step_hz * band;
  assign slope_hz_v = kvco_hz_v[var_code] * (band_hz / f0_hz) ** 3
                      * (1.0 + kvco_temp_coeff * (temp_c - 27.0));
  assign freq_hz = (input_error || en !== 1'b1) ? 0.0
                   : (band_hz + slope_hz_v * (vtune - 0.6)) * (1.0 + temp_coeff * (temp_c - 27.0))
                     * (1.0 + vdd_coeff * (vdd - 1.2));
  assign amp_v = (input_error || en !== 1'b1) ? 0.0 : 0.45 + 0.03 * icur;

  // outputs
  // Every cycle ends on its exact time, because a rounded quarter period would drift.
  logic i_phase, q_phase;
  realtime quarter, cycle_end;
  initial begin
    {i_phase, q_phase} = 2'b00;
    forever begin
      if (freq_hz <= 0.0) begin
        {i_phase, q_phase} = input_error ? 2'bxx : 2'b00;
        @(freq_hz or input_error);
        cycle_end = $realtime;
      end else begin
        quarter = 0.25e12 / freq_hz;
        if (cycle_end < $realtime)
          cycle_end = $realtime;
        cycle_end = cycle_end + 4.0 * quarter;
        #(quarter) i_phase = 1'b1;
        #(quarter) q_phase = 1'b1;
        #(quarter) i_phase = 1'b0;
        #(cycle_end - $realtime) q_phase = 1'b0;
      end
    end
  end

  // test faults on IP and IN
  assign ip = clock_missing ? 1'b0 : clock_unknown ? 1'bx : i_phase;
  assign in = clock_missing ? 1'b0 : clock_unknown ? 1'bx : ~i_phase;
  assign qp = q_phase;
  assign qn = ~q_phase;

endmodule

// the stub under the model's name, for testbenches compiled with -DQVCO_STUB
`ifdef QVCO_STUB
module qvco_model (
  input  real        vdd,
  input  real        vtune,
  input  real        temp_c,
  input  logic       en,
  input  logic [3:0] band,
  input  logic [2:0] var_code,
  input  logic [2:0] icur,
  output logic       ip,
  output logic       in,
  output logic       qp,
  output logic       qn,
  output real        freq_hz,
  output real        amp_v,
  output logic       input_error
);

  stub_vco stub (.vdd, .vtune, .temp_c, .en, .band, .var_code, .icur, .ip, .in, .qp, .qn,
                 .freq_hz, .amp_v, .input_error);

endmodule
`endif
