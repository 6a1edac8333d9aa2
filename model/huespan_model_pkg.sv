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
  real tap_lo = 0.27778;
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

  // bias: the ring's fixed current settles through its low-pass with this time constant after
  // power-up; 0 leaves it settled from the start
  real tau_bias = 0.0;

  // vco: f = g[band](vctrl) * s[band](temp) + push * (vdd - vdd_nominal). g is the band's measured
  // curve, straight between its points and held at its ends, where the file gives one (on the
  // band's own points, or on the common vco_v grid); otherwise f0 + kv x + k2 x^2 with
  // x = vctrl - vco_vref. s is the band's drift curve, its frequency at each drift temperature as a
  // share of 27 C, straight between them and held at the ends, where the file gives one; otherwise
  // the line 1 + tc[band] * (temp - 27).
  localparam int CurveMost = 64;
  localparam int DriftMost = 8;
  real vco_vref = 0.9;
  real vco_f0[16];
  real vco_kv[16];
  real vco_k2[16];
  real vco_tc = 0.0;
  real vco_tc_band[16];
  bit  vco_tc_given[16];
  real vco_push = 0.0;
  int  vco_points = 0;
  real vco_v[CurveMost];
  real vco_f[16][CurveMost];
  bit  vco_f_given[16][CurveMost];
  int  vco_band_points[16];
  real vco_band_v[16][CurveMost];
  bit  vco_band_v_given[16][CurveMost];
  int  drift_points = 0;
  real drift_t[DriftMost];
  real vco_drift[16][DriftMost];
  bit  vco_drift_given[16][DriftMost];

  // cp: UP and DN against vctrl as shares of their current at vmid, measured at a few trims and
  // taken straight between points and between trims; without them the pump is ideal to the rails
  localparam int TrimMost = 8;
  int  cp_points = 0;
  int  cp_trims = 0;
  real cp_v[CurveMost];
  real cp_trim[TrimMost];
  real cp_up[TrimMost][CurveMost];
  real cp_dn[TrimMost][CurveMost];
  bit  cp_up_given[TrimMost][CurveMost];
  bit  cp_dn_given[TrimMost][CurveMost];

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

  // a key of the form prefix_N or prefix_N_K, with its numbers; anything else gives 0
  function automatic int indices(string key, string prefix, output int first, output int second);
    int count, digits;
    first = -1;
    second = -1;
    if (key.len() <= prefix.len() || key.substr(0, prefix.len() - 1) != prefix) return 0;
    count = 1;
    digits = 0;
    first = 0;
    for (int k = prefix.len(); k < key.len(); k++) begin
      if (key[k] >= "0" && key[k] <= "9" && digits < 6) begin
        if (count == 1) first = first * 10 + int'(key[k] - "0");
        else second = second * 10 + int'(key[k] - "0");
        digits++;
      end else if (key[k] == "_" && count == 1 && digits > 0) begin
        count = 2;
        digits = 0;
        second = 0;
      end else return 0;
    end
    return (digits > 0) ? count : 0;
  endfunction

  function automatic bit in_range(int index, int most);
    return index >= 0 && index < most;
  endfunction

  // curve and drift keys; returns 0 for any other key
  function automatic bit set_curve_key(string key, real value, string source);
    int a, b;
    if (indices(key, "vco_v_", a, b) == 1) begin
      if (!in_range(a, CurveMost)) fail({source, ": no curve point in ", key});
      vco_v[a] = value;
      return 1'b1;
    end
    if (indices(key, "vco_v_", a, b) == 2) begin
      if (!in_range(a, 16) || !in_range(b, CurveMost)) fail({source, ": no band or point in ", key});
      vco_band_v[a][b] = value;
      vco_band_v_given[a][b] = 1'b1;
      return 1'b1;
    end
    if (indices(key, "vco_points_", a, b) == 1) begin
      if (!in_range(a, 16)) fail({source, ": no band in ", key});
      vco_band_points[a] = int'(value);
      return 1'b1;
    end
    if (indices(key, "drift_t_", a, b) == 1) begin
      if (!in_range(a, DriftMost)) fail({source, ": no drift temperature in ", key});
      drift_t[a] = value;
      return 1'b1;
    end
    if (indices(key, "vco_drift_", a, b) == 2) begin
      if (!in_range(a, 16) || !in_range(b, DriftMost)) fail({source, ": no band or temperature in ", key});
      vco_drift[a][b] = value;
      vco_drift_given[a][b] = 1'b1;
      return 1'b1;
    end
    if (indices(key, "vco_f_", a, b) == 2) begin
      if (!in_range(a, 16) || !in_range(b, CurveMost)) fail({source, ": no band or point in ", key});
      vco_f[a][b] = value;
      vco_f_given[a][b] = 1'b1;
      return 1'b1;
    end
    if (indices(key, "vco_tc_", a, b) == 1) begin
      if (!in_range(a, 16)) fail({source, ": no band in ", key});
      vco_tc_band[a] = value;
      vco_tc_given[a] = 1'b1;
      return 1'b1;
    end
    if (indices(key, "cp_v_", a, b) == 1) begin
      if (!in_range(a, CurveMost)) fail({source, ": no pump point in ", key});
      cp_v[a] = value;
      return 1'b1;
    end
    if (indices(key, "cp_trim_", a, b) == 1) begin
      if (!in_range(a, TrimMost)) fail({source, ": no pump trim in ", key});
      cp_trim[a] = value;
      return 1'b1;
    end
    if (indices(key, "cp_up_", a, b) == 2) begin
      if (!in_range(a, TrimMost) || !in_range(b, CurveMost)) fail({source, ": no trim or point in ", key});
      cp_up[a][b] = value;
      cp_up_given[a][b] = 1'b1;
      return 1'b1;
    end
    if (indices(key, "cp_dn_", a, b) == 2) begin
      if (!in_range(a, TrimMost) || !in_range(b, CurveMost)) fail({source, ": no trim or point in ", key});
      cp_dn[a][b] = value;
      cp_dn_given[a][b] = 1'b1;
      return 1'b1;
    end
    return 1'b0;
  endfunction

  function automatic void set_key(string key, real value, string source);
    int index;
    if (set_curve_key(key, value, source)) return;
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
      "tau_bias":    tau_bias = value;
      "vco_vref":    vco_vref = value;
      "vco_tc":      vco_tc = value;
      "vco_push":    vco_push = value;
      "vco_points":  vco_points = int'(value);
      "drift_points": drift_points = int'(value);
      "cp_points":   cp_points = int'(value);
      "cp_trims":    cp_trims = int'(value);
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
    check_curves(path);
    if (band_preset < 0 || band_preset > 15) fail({path, ": band outside 0..15"});
    if (trim_preset < 0 || trim_preset > 31) fail({path, ": trim outside 0..31"});
    if (ratio < 8.0 || ratio > 16.0 || ratio * 256.0 != $floor(ratio * 256.0))
      fail({path, ": ratio must be 8..16 in steps of 1/256"});
    if (r <= 0.0 || c1 <= 0.0 || c2 <= 0.0 || icp_unit <= 0.0 || f_ref <= 0.0)
      fail({path, ": r, c1, c2, icp_unit and f_ref must be positive"});
    if (tau_bias < 0.0) fail({path, ": tau_bias is negative"});
  endfunction

  // Check the curves once the file is read: every point given, vctrl rising, each band's
  // frequency never falling and rising over the curve, every drift share given and positive, and
  // the pump's shares finite and not negative. A flat foot is allowed: below its threshold the
  // ring runs on its fixed current. The worst band's drift line becomes vco_tc.
  function automatic void check_curves(string path);
    bit all_given;
    int n;
    if (vco_points < 0 || vco_points == 1 || vco_points > CurveMost)
      fail($sformatf("%s: vco_points %0d is not 0 or 2..%0d", path, vco_points, CurveMost));
    for (int b = 0; b < 16; b++) begin
      if (vco_band_points[b] < 0 || vco_band_points[b] == 1 || vco_band_points[b] > CurveMost)
        fail($sformatf("%s: vco_points_%0d %0d is not 0 or 2..%0d", path, b, vco_band_points[b], CurveMost));
      n = curve_points(b);
      for (int k = 0; k < CurveMost; k++)
        if (vco_band_v_given[b][k] && k >= vco_band_points[b])
          fail($sformatf("%s: vco_v_%0d_%0d beyond vco_points_%0d", path, b, k, b));
      for (int k = 0; k < n; k++) begin
        if (vco_band_points[b] > 0 && !vco_band_v_given[b][k]) fail($sformatf("%s: no vco_v_%0d_%0d", path, b, k));
        if (k > 0 && !(curve_v(b, k) > curve_v(b, k - 1)))
          fail($sformatf("%s: band %0d's vctrl does not rise at point %0d", path, b, k));
        if (!vco_f_given[b][k]) fail($sformatf("%s: no vco_f_%0d_%0d", path, b, k));
        if (!(vco_f[b][k] > 0.0)) fail($sformatf("%s: vco_f_%0d_%0d is not positive", path, b, k));
        if (k > 0 && !(vco_f[b][k] >= vco_f[b][k - 1]))
          fail($sformatf("%s: band %0d's curve falls at point %0d", path, b, k));
        if (k == n - 1 && !(vco_f[b][k] > vco_f[b][0]))
          fail($sformatf("%s: band %0d's curve is flat", path, b));
      end
      for (int k = n; k < CurveMost; k++)
        if (vco_f_given[b][k]) fail($sformatf("%s: vco_f_%0d_%0d beyond the band's points", path, b, k));
    end

    if (drift_points < 0 || drift_points == 1 || drift_points > DriftMost)
      fail($sformatf("%s: drift_points %0d is not 0 or 2..%0d", path, drift_points, DriftMost));
    for (int k = 1; k < drift_points; k++)
      if (!(drift_t[k] > drift_t[k - 1])) fail($sformatf("%s: drift_t_%0d does not rise", path, k));
    for (int b = 0; b < 16; b++)
      for (int k = 0; k < DriftMost; k++) begin
        if (k < drift_points && !(vco_drift_given[b][k] && vco_drift[b][k] > 0.0))
          fail($sformatf("%s: no positive vco_drift_%0d_%0d", path, b, k));
        if (k >= drift_points && vco_drift_given[b][k])
          fail($sformatf("%s: vco_drift_%0d_%0d beyond drift_points", path, b, k));
      end

    all_given = 1'b1;
    for (int b = 0; b < 16; b++)
      if (!vco_tc_given[b]) begin
        vco_tc_band[b] = vco_tc;
        all_given = 1'b0;
      end
    if (all_given) begin
      vco_tc = 0.0;
      for (int b = 0; b < 16; b++)
        if (magnitude(vco_tc_band[b]) > magnitude(vco_tc)) vco_tc = vco_tc_band[b];
    end

    if (cp_points < 0 || cp_points == 1 || cp_points > CurveMost || cp_trims < 0 || cp_trims > TrimMost
        || (cp_points == 0) != (cp_trims == 0))
      fail($sformatf("%s: cp_points %0d and cp_trims %0d do not make a table", path, cp_points, cp_trims));
    for (int j = 0; j < cp_trims; j++)
      if (j > 0 && !(cp_trim[j] > cp_trim[j - 1])) fail($sformatf("%s: cp_trim_%0d does not rise", path, j));
    for (int k = 0; k < cp_points; k++) begin
      if (k > 0 && !(cp_v[k] > cp_v[k - 1])) fail($sformatf("%s: cp_v_%0d does not rise", path, k));
      for (int j = 0; j < cp_trims; j++) begin
        if (!cp_up_given[j][k] || !cp_dn_given[j][k]) fail($sformatf("%s: no cp_up or cp_dn %0d_%0d", path, j, k));
        if (!(cp_up[j][k] >= 0.0 && cp_up[j][k] < 2.0 && cp_dn[j][k] >= 0.0 && cp_dn[j][k] < 2.0))
          fail($sformatf("%s: pump share %0d_%0d outside 0..2", path, j, k));
      end
    end
  endfunction

  // y at x on a curve straight between its points, held at its ends
  function automatic real on_line(real x, real x0, real x1, real y0, real y1);
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
  endfunction

  // a band's curve points: its own where the file gives them, else the common grid
  function automatic int curve_points(int b);
    return (vco_band_points[b] > 0) ? vco_band_points[b] : vco_points;
  endfunction

  function automatic real curve_v(int b, int k);
    return (vco_band_points[b] > 0) ? vco_band_v[b][k] : vco_v[k];
  endfunction

  function automatic real ring_curve(int b, real v);
    int k, n = curve_points(b);
    if (v <= curve_v(b, 0)) return vco_f[b][0];
    if (v >= curve_v(b, n - 1)) return vco_f[b][n - 1];
    k = 1;
    while (curve_v(b, k) < v) k++;
    return on_line(v, curve_v(b, k - 1), curve_v(b, k), vco_f[b][k - 1], vco_f[b][k]);
  endfunction

  // ring frequency of a band at vctrl, before drift and pushing
  function automatic real ring_line(int b, real v);
    real x;
    if (curve_points(b) > 0) return ring_curve(b, v);
    x = v - vco_vref;
    return vco_f0[b] + vco_kv[b] * x + vco_k2[b] * x * x;
  endfunction

  // a band's frequency at a temperature as a share of its frequency at 27 C
  function automatic real drift_share(int b, real t);
    int k;
    if (drift_points == 0) return 1.0 + vco_tc_band[b] * (t - 27.0);
    if (t <= drift_t[0]) return vco_drift[b][0];
    if (t >= drift_t[drift_points - 1]) return vco_drift[b][drift_points - 1];
    k = 1;
    while (drift_t[k] < t) k++;
    return on_line(t, drift_t[k - 1], drift_t[k], vco_drift[b][k - 1], vco_drift[b][k]);
  endfunction

  // The worst band's drift over -40 to 125 C as a share of its frequency at 27 C: the span
  // between its highest and lowest point, which a band's turning curve makes more than the change
  // from end to end.
  function automatic real drift_range();
    real worst = 0.0, low, high, share;
    for (int b = 0; b < 16; b++) begin
      low = drift_share(b, -40.0);
      high = low;
      for (int k = 0; k < drift_points; k++)
        if (drift_t[k] > -40.0 && drift_t[k] < 125.0) begin
          share = vco_drift[b][k];
          if (share < low) low = share;
          if (share > high) high = share;
        end
      share = drift_share(b, 125.0);
      if (share < low) low = share;
      if (share > high) high = share;
      if ((high - low) / drift_share(b, 27.0) > worst) worst = (high - low) / drift_share(b, 27.0);
    end
    return worst;
  endfunction

  // ring frequency with drift and pushing
  function automatic real ring_at(int b, real v);
    return ring_line(b, v) * drift_share(b, temp) + vco_push * (vdd - vdd_nominal);
  endfunction

  // pump share at one measured trim
  function automatic real pump_share_at(int j, real v, bit up);
    int k;
    if (v <= cp_v[0]) return up ? cp_up[j][0] : cp_dn[j][0];
    if (v >= cp_v[cp_points - 1]) return up ? cp_up[j][cp_points - 1] : cp_dn[j][cp_points - 1];
    k = 1;
    while (cp_v[k] < v) k++;
    return up ? on_line(v, cp_v[k - 1], cp_v[k], cp_up[j][k - 1], cp_up[j][k])
              : on_line(v, cp_v[k - 1], cp_v[k], cp_dn[j][k - 1], cp_dn[j][k]);
  endfunction

  // UP or DN as a share of its current at vmid, at vctrl v and a trim
  function automatic real pump_share(real trim, real v, bit up);
    int j;
    if (cp_points == 0) return 1.0;
    if (cp_trims == 1 || trim <= cp_trim[0]) return pump_share_at(0, v, up);
    if (trim >= cp_trim[cp_trims - 1]) return pump_share_at(cp_trims - 1, v, up);
    j = 1;
    while (cp_trim[j] < trim) j++;
    return on_line(trim, cp_trim[j - 1], cp_trim[j], pump_share_at(j - 1, v, up), pump_share_at(j, v, up));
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
