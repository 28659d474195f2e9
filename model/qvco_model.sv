`timescale 1ps/1fs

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

  localparam real PI = 3.14159265358979323846;
  localparam real VDD_LOW = 1.08;
  localparam real VDD_HIGH = 1.32;
  localparam real TEMP_LOW = 0.0;
  localparam real TEMP_HIGH = 105.0;
  localparam real TOLERANCE = 1.0e-9;
  localparam int GRID = 13;
  localparam int BANDS = 16;
  localparam int SETS = 5;
  localparam int SET_KEYS = 9;
  localparam int HEAD_KEYS = 4;
  localparam int KEYS = HEAD_KEYS + SETS * SET_KEYS;
  localparam int PINS = 7;

  // slots of one set
  localparam int FIXED = 0;
  localparam int BAND_OFF = 1;
  localparam int BAND_BIT = 2;
  localparam int UNIT_ON = 6;
  localparam int UNIT_PARK = UNIT_ON + GRID;
  localparam int OFFSET = UNIT_PARK + 1;
  localparam int AMP_VALUE = OFFSET + 1;
  localparam int AMP_UNITS = AMP_VALUE + 1;
  localparam int AMP_FREQ = AMP_UNITS + 1;
  localparam int SLOTS = AMP_FREQ + 1;

  string corner = "";
  real inductance = 0.0;
  real vtune_grid [GRID];
  logic [2:0] icur_table [BANDS];
  logic loaded = 1'b0;

  real set_temp [SETS];
  real set_vdd [SETS];
  int set_line [SETS];
  real set_value [SETS][SLOTS];
  int corner_set [2][2];
  int test_set = -1;

  logic running = 1'b0;
  logic error = 1'b0;
  bit changed = 1'b0;
  logic [1:0] phase = 2'd0;
  real frequency = 0.0;
  real amplitude = 0.0;

  assign ip = running & ~phase[1];
  assign in = running & phase[1];
  assign qp = running & (phase[1] ^ phase[0]);
  assign qn = running & ~(phase[1] ^ phase[0]);
  assign freq_hz = running ? frequency : 0.0;
  assign amp_v = running ? amplitude : 0.0;
  assign input_error = error;

  function automatic logic [2:0] icur_of_band(input int band_code);
    return icur_table[band_code];
  endfunction

  // parameter file
  string words [$];

  task automatic split_words(input string text);
    int start;
    byte letter;
    words.delete();
    start = -1;
    for (int i = 0; i <= text.len(); i++) begin
      letter = i < text.len() ? text[i] : " ";
      if (letter == " " || letter == 8'd9 || letter == 8'd10 || letter == 8'd13) begin
        if (start >= 0)
          words.push_back(text.substr(start, i - 1));
        start = -1;
      end else if (start < 0) begin
        if (letter == "#" && words.size() == 0)
          return;
        start = i;
      end
    end
  endtask

  task automatic read_number(input string word, output bit ok, output real value);
    string rest;
    value = 0.0;
    ok = $sscanf(word, "%g%s", value, rest) == 1 && value == value && value < 1.0e300
         && value > -1.0e300;
  endtask

  // keys in file order, the head and then one set
  localparam int CORNER_KEY = 0;
  localparam int INDUCTANCE_KEY = 1;
  localparam int GRID_KEY = 2;
  localparam int ICUR_KEY = 3;
  localparam int SET_KEY = 4;
  localparam int FIXED_KEY = 5;
  localparam int BAND_OFF_KEY = 6;
  localparam int BAND_BIT_KEY = 7;
  localparam int UNIT_ON_KEY = 8;
  localparam int UNIT_PARK_KEY = 9;
  localparam int OFFSET_KEY = 10;
  localparam int AMPLITUDE_KEY = 11;
  localparam int END_KEY = 12;

  function automatic int key_at(input int step);
    return step < HEAD_KEYS ? step : HEAD_KEYS + (step - HEAD_KEYS) % SET_KEYS;
  endfunction

  function automatic string name_of(input int key);
    case (key)
      CORNER_KEY: return "corner";
      INDUCTANCE_KEY: return "inductance_h";
      GRID_KEY: return "vtune_grid_v";
      ICUR_KEY: return "icur_table";
      SET_KEY: return "set";
      FIXED_KEY: return "capacitance_fixed_f";
      BAND_OFF_KEY: return "capacitance_band_off_f";
      BAND_BIT_KEY: return "capacitance_band_bit_f";
      UNIT_ON_KEY: return "capacitance_unit_on_f";
      UNIT_PARK_KEY: return "capacitance_unit_park_f";
      OFFSET_KEY: return "offset";
      AMPLITUDE_KEY: return "amplitude_v";
      default: return "end";
    endcase
  endfunction

  function automatic int width_of(input int key);
    case (key)
      GRID_KEY, UNIT_ON_KEY: return GRID;
      ICUR_KEY: return BANDS;
      SET_KEY: return 2;
      BAND_BIT_KEY: return 4;
      AMPLITUDE_KEY: return 3;
      END_KEY: return 0;
      default: return 1;
    endcase
  endfunction

  function automatic int slot_of(input int key);
    case (key)
      FIXED_KEY: return FIXED;
      BAND_OFF_KEY: return BAND_OFF;
      BAND_BIT_KEY: return BAND_BIT;
      UNIT_ON_KEY: return UNIT_ON;
      UNIT_PARK_KEY: return UNIT_PARK;
      OFFSET_KEY: return OFFSET;
      AMPLITUDE_KEY: return AMP_VALUE;
      default: return -1;
    endcase
  endfunction

  function automatic bit near(input real a, input real b);
    return a - b < TOLERANCE && b - a < TOLERANCE;
  endfunction

  initial begin : read_parameters
    string path, text, name;
    int file, line, step, key, set;
    real value;
    bit ok;
    real numbers [$];

    if (!$value$plusargs("qvco_params=%s", path))
      $fatal(1, "qvco_model: no parameter file, +qvco_params=PATH is missing");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "qvco_model: cannot open parameter file %s", path);

    line = 0;
    step = 0;
    while ($fgets(text, file) > 0) begin
      line++;
      split_words(text);
      if (words.size() == 0)
        continue;
      if (step == KEYS)
        $fatal(1, "qvco_model: %s line %0d: '%s' after the last set (%0d sets)", path, line,
               words[0], SETS);

      key = key_at(step);
      name = name_of(key);
      set = (step - HEAD_KEYS) / SET_KEYS;
      if (words[0] != name)
        $fatal(1, "qvco_model: %s line %0d: expected key %s, found '%s'", path, line, name,
               words[0]);
      if (words.size() - 1 != width_of(key))
        $fatal(1, "qvco_model: %s line %0d: %s: the line holds %0d values, not %0d", path, line,
               name, words.size() - 1, width_of(key));

      numbers.delete();
      if (key != CORNER_KEY)
        for (int i = 1; i < words.size(); i++) begin
          read_number(words[i], ok, value);
          if (!ok)
            $fatal(1, "qvco_model: %s line %0d: %s value '%s' is not a number", path, line, name,
                   words[i]);
          if ((slot_of(key) >= 0 || key == INDUCTANCE_KEY) && !(value > 0.0))
            $fatal(1, "qvco_model: %s line %0d: %s value '%s' must be positive", path, line, name,
                   words[i]);
          numbers.push_back(value);
        end

      case (key)
        CORNER_KEY: corner = words[1];
        INDUCTANCE_KEY: inductance = numbers[0];
        GRID_KEY:
          for (int k = 0; k < GRID; k++) begin
            if (k > 0 && !(numbers[k] > numbers[k - 1]))
              $fatal(1, "qvco_model: %s line %0d: vtune_grid_v must rise", path, line);
            vtune_grid[k] = numbers[k];
          end
        ICUR_KEY:
          for (int k = 0; k < BANDS; k++) begin
            if (numbers[k] != $floor(numbers[k]) || numbers[k] < 0.0 || numbers[k] > 7.0)
              $fatal(1, "qvco_model: %s line %0d: icur_table code '%s' of BAND %0d is not 0 to 7",
                     path, line, words[k + 1], k);
            icur_table[k] = 3'(int'(numbers[k]));
          end
        SET_KEY: begin
          set_temp[set] = numbers[0];
          set_vdd[set] = numbers[1];
          set_line[set] = line;
        end
        END_KEY: ;
        default:
          for (int k = 0; k < numbers.size(); k++)
            set_value[set][slot_of(key) + k] = numbers[k];
      endcase
      step++;
    end
    $fclose(file);

    if (step < KEYS)
      $fatal(1, "qvco_model: %s line %0d: the file ends where key %s of set %0d of %0d is due",
             path, line, name_of(key_at(step)), (step - HEAD_KEYS) / SET_KEYS + 1, SETS);

    // four corners and the test condition
    corner_set = '{'{-1, -1}, '{-1, -1}};
    for (int s = 0; s < SETS; s++) begin
      bit temp_edge, vdd_edge, temp_high, vdd_high;
      temp_high = near(set_temp[s], TEMP_HIGH);
      vdd_high = near(set_vdd[s], VDD_HIGH);
      temp_edge = temp_high || near(set_temp[s], TEMP_LOW);
      vdd_edge = vdd_high || near(set_vdd[s], VDD_LOW);
      if (temp_edge && vdd_edge) begin
        if (corner_set[temp_high][vdd_high] >= 0)
          $fatal(1, "qvco_model: %s line %0d: second set at %g C, %g V", path, set_line[s],
                 set_temp[s], set_vdd[s]);
        corner_set[temp_high][vdd_high] = s;
      end else if (set_temp[s] > TEMP_LOW + TOLERANCE && set_temp[s] < TEMP_HIGH - TOLERANCE
                   && set_vdd[s] > VDD_LOW + TOLERANCE && set_vdd[s] < VDD_HIGH - TOLERANCE) begin
        if (test_set >= 0)
          $fatal(1, "qvco_model: %s line %0d: second set inside the corners, at %g C, %g V", path,
                 set_line[s], set_temp[s], set_vdd[s]);
        test_set = s;
      end else begin
        $fatal(1, {"qvco_model: %s line %0d: set at %g C, %g V is neither a corner ",
                   "(%g or %g C by %g or %g V) nor inside them"}, path, set_line[s], set_temp[s],
               set_vdd[s], TEMP_LOW, TEMP_HIGH, VDD_LOW, VDD_HIGH);
      end
    end

    loaded = 1'b1;
  end

  // interpolation in temperature and supply
  function automatic real bilinear(input int slot, input real temp, input real supply);
    real u, s;
    u = (temp - TEMP_LOW) / (TEMP_HIGH - TEMP_LOW);
    s = (supply - VDD_LOW) / (VDD_HIGH - VDD_LOW);
    return (1.0 - u) * (1.0 - s) * set_value[corner_set[0][0]][slot]
           + u * (1.0 - s) * set_value[corner_set[1][0]][slot]
           + (1.0 - u) * s * set_value[corner_set[0][1]][slot]
           + u * s * set_value[corner_set[1][1]][slot];
  endfunction

  function automatic real blend(input int slot, input real temp, input real supply);
    real test_temp, test_vdd, weight;
    test_temp = set_temp[test_set];
    test_vdd = set_vdd[test_set];
    weight = ((temp - TEMP_LOW) * (TEMP_HIGH - temp))
             / ((test_temp - TEMP_LOW) * (TEMP_HIGH - test_temp))
             * ((supply - VDD_LOW) * (VDD_HIGH - supply))
             / ((test_vdd - VDD_LOW) * (VDD_HIGH - test_vdd));
    return bilinear(slot, temp, supply)
           + (set_value[test_set][slot] - bilinear(slot, test_temp, test_vdd)) * weight;
  endfunction

  // The blend costs far more than the rest of an evaluation, so it is redone only when the
  // temperature or the supply moves.
  real p [SLOTS];
  real blended_temp = 0.0;
  real blended_vdd = 0.0;
  bit blended = 1'b0;

  // frequency and amplitude at the present inputs
  task automatic evaluate();
    real position, c_on, c_var, c_band, c_total;
    int segment, units;

    if (!blended || temp_c != blended_temp || vdd != blended_vdd) begin
      for (int k = 0; k < SLOTS; k++)
        p[k] = blend(k, temp_c, vdd);
      blended_temp = temp_c;
      blended_vdd = vdd;
      blended = 1'b1;
    end

    segment = 0;
    while (segment < GRID - 2 && vtune > vtune_grid[segment + 1])
      segment++;
    position = (vtune - vtune_grid[segment]) / (vtune_grid[segment + 1] - vtune_grid[segment]);
    c_on = p[UNIT_ON + segment] + position * (p[UNIT_ON + segment + 1] - p[UNIT_ON + segment]);

    units = 1 + var_code[0] + 2 * var_code[1] + 4 * var_code[2];
    c_var = units * c_on + (8 - units) * p[UNIT_PARK];
    c_band = p[BAND_OFF];
    for (int b = 0; b < 4; b++)
      if (band[b])
        c_band += p[BAND_BIT + b];
    c_total = p[FIXED] + c_band + c_var;
    frequency = p[OFFSET] / (2.0 * PI * $sqrt(inductance * c_total));

    units = 5 + icur[0] + 2 * icur[1] + 4 * icur[2];
    amplitude = p[AMP_VALUE] * (units / p[AMP_UNITS]) * (frequency / p[AMP_FREQ]);
  endtask

  // input checks
  function automatic string fault_of(input int pin);
    case (pin)
      0: if (!(vdd >= VDD_LOW && vdd <= VDD_HIGH))
        return $sformatf("VDD = %g V is outside %g to %g V", vdd, VDD_LOW, VDD_HIGH);
      1: if (!(vtune >= vtune_grid[0] && vtune <= vtune_grid[GRID - 1]))
        return $sformatf("VTUNE = %g V is outside %g to %g V", vtune, vtune_grid[0],
                         vtune_grid[GRID - 1]);
      2: if (!(temp_c >= TEMP_LOW && temp_c <= TEMP_HIGH))
        return $sformatf("TEMP_C = %g C is outside %g to %g C", temp_c, TEMP_LOW, TEMP_HIGH);
      3: if ($isunknown(en))
        return $sformatf("EN = %b is unknown", en);
      4: if ($isunknown(band))
        return $sformatf("BAND = %b has an unknown bit", band);
      5: if ($isunknown(var_code))
        return $sformatf("VAR_CODE = %b has an unknown bit", var_code);
      6: if ($isunknown(icur))
        return $sformatf("ICUR = %b has an unknown bit", icur);
      default: ;
    endcase
    return "";
  endfunction

  // A pin's message is printed when it differs from the last one printed for that pin, so a
  // bad value held while other inputs move is reported once.
  initial begin : check_inputs
    string reported [PINS];
    string message;
    bit bad;

    wait (loaded);
    forever begin
      bad = 1'b0;
      for (int pin = 0; pin < PINS; pin++) begin
        message = "";
        if (en !== 1'b0)
          message = fault_of(pin);
        if (message != "" && message != reported[pin])
          $display("qvco_model: %s", message);
        reported[pin] = message;
        bad |= message != "";
      end
      error = bad;
      running = en === 1'b1 && !bad;
      changed = 1'b1;
      @(vdd, vtune, temp_c, en, band, var_code, icur);
    end
  end

  // Ticks are timed from an absolute time, so the rounding of each delay to the 1 fs precision
  // does not add up over many periods. A tick evaluates the inputs only if one has changed since
  // the last tick, because an evaluation costs about ten times the rest of a tick in Icarus.
  initial begin : ticks
    realtime tick;
    forever begin
      wait (running);
      phase = 2'd0;
      tick = $realtime;
      changed = 1'b1;
      while (running) begin
        if (changed) begin
          changed = 1'b0;
          evaluate();
        end
        tick += 0.25e12 / frequency;
        #(tick - $realtime);
        phase = phase + 2'd1;
      end
      frequency = 0.0;
      amplitude = 0.0;
    end
  end

endmodule
