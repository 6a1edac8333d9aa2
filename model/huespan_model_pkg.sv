// Analog model parameters

`timescale 1ns / 1fs

package huespan_model_pkg;

  // corner
  real f_ref = 50e6;
  real vdd = 1.8;
  real vdd_nominal = 1.8;
  real temp = 27.0;

  // bias taps, shares of vdd
  real tap_mid = 0.5;
  real tap_lo = 0.36111;
  real tap_hi = 0.63889;

  // pfd: time both outputs stay high before the reset clears them
  real t_reset = 240e-12;

  // cp: Icp = icp_unit * (10 + trim); mismatch is (Iup - Idn) / Icp; leakage leaves vctrl
  real icp_unit = 2e-6;
  real mismatch = 0.0;
  real i_leak = 0.0;

  // lpf
  real r = 12e3;
  real c1 = 55e-12;
  real c2 = 1.1e-12;
  real tau_preset = 20e-9;

  // vco: f = (f0[band] + kv[band] * x + k2[band] * x^2) * (1 + tc * (temp - 27)) + push * (vdd - vdd_nominal),
  // x = vctrl - vco_vref
  real vco_vref = 0.9;
  real vco_f0[16];
  real vco_kv[16];
  real vco_k2[16];
  real vco_tc = 0.0;
  real vco_push = 0.0;

  // div, psel, pi: fb follows the interpolated divided edge by path_delay; the edge
  // table holds each code's error in steps of T/256
  real path_delay = 2.9e-9;
  real edge_error[256];

  // run settings of the testbench
  int  band_preset = 13;
  int  trim_preset = 11;
  real ratio = 15.9609375;
  real step = 1.5e-9;
  real v_start = 0.9;
  int  cycles = 150;
  int  open_cycles = 3;
  int  code_preset = 125;

  // lock point of one band, applied over that band's line once the whole file is read
  real f_lock = 0.0;
  real kvco = 0.0;
  real v_lock = 0.0;
  real pump_gain = 0.0;
  bit  v_start_given = 1'b0;

  function automatic real magnitude(real x);
    return (x < 0.0) ? -x : x;
  endfunction

  function automatic void fail(string what);
    $fatal(1, "model parameters: %s", what);
  endfunction

  // true for an empty line or a comment
  function automatic bit blank(string line);
    for (int k = 0; k < line.len(); k++) begin
      if (line[k] == "#") return 1'b1;
      if (line[k] != " " && line[k] != "\t" && line[k] != "\n" && line[k] != "\r") return 1'b0;
    end
    return 1'b1;
  endfunction

  function automatic void set_key(string key, real value, string source);
    int index;
    if (key.len() > 7 && key.substr(0, 6) == "vco_f0_") begin
      index = key.substr(7, key.len() - 1).atoi();
      if (index < 0 || index > 15) fail({source, ": no band in ", key});
      vco_f0[index] = value;
      return;
    end
    if (key.len() > 7 && key.substr(0, 6) == "vco_kv_") begin
      index = key.substr(7, key.len() - 1).atoi();
      if (index < 0 || index > 15) fail({source, ": no band in ", key});
      vco_kv[index] = value;
      return;
    end
    if (key.len() > 7 && key.substr(0, 6) == "vco_k2_") begin
      index = key.substr(7, key.len() - 1).atoi();
      if (index < 0 || index > 15) fail({source, ": no band in ", key});
      vco_k2[index] = value;
      return;
    end
    case (key)
      "f_ref":       f_ref = value;
      "vdd":         vdd = value;
      "vdd_nominal": vdd_nominal = value;
      "temp":        temp = value;
      "tap_mid":     tap_mid = value;
      "tap_lo":      tap_lo = value;
      "tap_hi":      tap_hi = value;
      "t_reset":     t_reset = value;
      "icp_unit":    icp_unit = value;
      "pump_gain":   pump_gain = value;
      "mismatch":    mismatch = value;
      "i_leak":      i_leak = value;
      "r":           r = value;
      "c1":          c1 = value;
      "c2":          c2 = value;
      "tau_preset":  tau_preset = value;
      "vco_vref":    vco_vref = value;
      "vco_tc":      vco_tc = value;
      "vco_push":    vco_push = value;
      "path_delay":  path_delay = value;
      "band":        band_preset = int'(value);
      "trim":        trim_preset = int'(value);
      "ratio":       ratio = value;
      "step":        step = value;
      "v_start":     begin v_start = value; v_start_given = 1'b1; end
      "cycles":      cycles = int'(value);
      "open_cycles": open_cycles = int'(value);
      "code_preset": code_preset = int'(value);
      "f_lock":      f_lock = value;
      "kvco":        kvco = value;
      "v_lock":      v_lock = value;
      default:       fail({source, ": unknown parameter ", key});
    endcase
  endfunction

  // split a line at blanks
  function automatic void split(string line, ref string words[$]);
    string word;
    words.delete();
    word = "";
    for (int k = 0; k < line.len(); k++) begin
      if (line[k] == " " || line[k] == "\t" || line[k] == "\n" || line[k] == "\r") begin
        if (word.len() > 0) words.push_back(word);
        word = "";
      end else word = {word, string'(line[k])};
    end
    if (word.len() > 0) words.push_back(word);
  endfunction

  // read a number, or stop the run
  function automatic real number(string word, string where);
    real value;
    for (int k = 0; k < word.len(); k++)
      if (!((word[k] >= "0" && word[k] <= "9") || word[k] == "." || word[k] == "e" ||
            word[k] == "E" || word[k] == "+" || word[k] == "-"))
        fail({where, ": not a number: ", word});
    if ($sscanf(word, "%f", value) != 1) fail({where, ": not a number: ", word});
    return value;
  endfunction

  // Read name = value lines; # starts a comment. Anything else stops the run.
  function automatic void load(string path);
    int fd, n, line_number;
    string line, where;
    string words[$];
    fd = $fopen(path, "r");
    if (fd == 0) fail({"cannot open ", path});
    line_number = 0;
    while (!$feof(fd)) begin
      line = "";
      n = $fgets(line, fd);
      if (n == 0) break;
      line_number++;
      if (blank(line)) continue;
      where = $sformatf("%s line %0d", path, line_number);
      split(line, words);
      if (words.size() != 3 || words[1] != "=") fail({where, ": not name = value: ", line});
      set_key(words[0], number(words[2], where), path);
    end
    $fclose(fd);

    // place the lock band's line through the lock point
    if (f_lock != 0.0 || kvco != 0.0 || v_lock != 0.0) begin
      if (f_lock <= 0.0 || kvco <= 0.0 || v_lock <= 0.0)
        fail({path, ": f_lock, kvco and v_lock go together"});
      vco_kv[band_preset] = kvco;
      vco_k2[band_preset] = 0.0;
      vco_f0[band_preset] = f_lock + kvco * (vco_vref - v_lock);
      if (!v_start_given) v_start = v_lock;
    end
    if (pump_gain != 0.0) icp_unit = pump_gain / (10.0 + trim_preset);
    if (band_preset < 0 || band_preset > 15) fail({path, ": band outside 0..15"});
    if (trim_preset < 0 || trim_preset > 31) fail({path, ": trim outside 0..31"});
    if (ratio < 8.0 || ratio > 16.0 || ratio * 256.0 != $floor(ratio * 256.0))
      fail({path, ": ratio must be 8..16 in steps of 1/256"});
    if (r <= 0.0 || c1 <= 0.0 || c2 <= 0.0 || icp_unit <= 0.0 || f_ref <= 0.0)
      fail({path, ": r, c1, c2, icp_unit and f_ref must be positive"});
  endfunction

  // Read 256 lines of code and error in steps.
  function automatic void load_edge_table(string path);
    int fd, n, code, count;
    string line;
    string words[$];
    real value;
    bit seen[256];
    fd = $fopen(path, "r");
    if (fd == 0) fail({"cannot open ", path});
    count = 0;
    while (!$feof(fd)) begin
      line = "";
      n = $fgets(line, fd);
      if (n == 0) break;
      if (blank(line)) continue;
      split(line, words);
      if (words.size() != 2) fail({path, ": not a line of code and error: ", line});
      code = int'(number(words[0], path));
      value = number(words[1], path);
      if (code < 0 || code > 255 || real'(code) != number(words[0], path) || seen[code])
        fail({path, ": not a line of code and error: ", line});
      seen[code] = 1'b1;
      edge_error[code] = value;
      count++;
    end
    $fclose(fd);
    if (count != 256) fail($sformatf("%s: %0d codes, not 256", path, count));
  endfunction

endpackage
