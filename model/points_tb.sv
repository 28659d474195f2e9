`timescale 1ps/1fs

// the model's own frequency at listed operating points, one line a point
module points_tb;
  real vdd = 1.2;
  real vtune = 0.6;
  real temp_c = 27.0;
  logic en = 1'b0;
  logic [3:0] band = 4'd8;
  logic [2:0] var_code = 3'd4;
  logic [2:0] icur = 3'd3;
  logic ip, in, qp, qn, input_error;
  real freq_hz, amp_v;

  qvco_model dut (
    .vdd(vdd), .vtune(vtune), .temp_c(temp_c), .en(en), .band(band), .var_code(var_code),
    .icur(icur), .ip(ip), .in(in), .qp(qp), .qn(qn), .freq_hz(freq_hz), .amp_v(amp_v),
    .input_error(input_error)
  );

  string path;
  integer file, fields, index, band_value, var_value, icur_value;
  real vtune_value, vdd_value, temp_value;

  initial begin
    if (!$value$plusargs("points=%s", path))
      $fatal(1, "points_tb: no +points=FILE");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "points_tb: cannot open %s", path);

    index = 0;
    while (!$feof(file)) begin
      fields = $fscanf(file, "%d %d %d %f %f %f\n", band_value, var_value, icur_value,
                       vtune_value, vdd_value, temp_value);
      if (fields == 6) begin
        band = band_value;
        var_code = var_value;
        icur = icur_value;
        vtune = vtune_value;
        vdd = vdd_value;
        temp_c = temp_value;
        en = 1'b1;
        #2000;
        if (input_error || freq_hz <= 0.0)
          $fatal(1, "points_tb: point %0d gives no frequency", index);
        $display("point %0d freq_hz %.9e amp_v %.6f", index, freq_hz, amp_v);
        index = index + 1;
      end else if (fields != -1) begin
        $fatal(1, "points_tb: %s: unparsed line after point %0d", path, index);
      end
    end
    $fclose(file);
    if (index == 0)
      $fatal(1, "points_tb: %s holds no point", path);
    $finish;
  end
endmodule
