// Model bench testbench

`timescale 1ns / 1fs

module tb_bench;
  import huespan_model_pkg::*;

  logic        ref_clk, fb;
  logic        rst_n = 1'b0;
  logic [7:0]  paddr = '0;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [31:0] pwdata = '0;
  logic [31:0] prdata;
  logic        pready, pslverr;
  logic [3:0]  band_q;
  logic [4:0]  trim_q;
  logic        pre_mid, pre_lo, pre_hi, pfd_en, obuf_en, bias_pd, lock;
  logic [4:0]  m;
  logic        ms;
  logic [7:0]  sel;
  logic        tsel;
  logic [31:0] w;

  huespan_logic logic_core (
    .ref_clk, .rst_n, .paddr, .psel, .penable, .pwrite, .pwdata,
    .prdata, .pready, .pslverr, .fb,
    .band(band_q), .trim(trim_q), .pre_mid, .pre_lo, .pre_hi, .pfd_en, .obuf_en, .bias_pd,
    .m, .ms, .sel, .tsel, .w, .lock
  );

  huespan_analog_model model (
    .ref_clk, .fb, .band(band_q), .trim(trim_q), .pre_mid, .pre_lo, .pre_hi,
    .pfd_en, .obuf_en, .bias_pd, .m, .ms, .sel, .tsel, .w
  );

  localparam int  DepthCode = 327;
  localparam int  HalfCycles = 794;
  localparam real Depth = real'(DepthCode) / 65536.0;
  localparam int  HoldPeriods = 512;

  // The code keeps 8 of the phase's 24 bits, so a period may miss W T by up to one step
  // without any fault; while the loop tracks the profile its own correction adds a few
  // hundredths of a step to the period measured against the ring's mean period.
  localparam real SpreadAllowance = 0.1;

  string path, table_path, mode, edges_path;
  int    failures = 0;
  int    limit = 200000;
  int    ratio_code;
  real   ratio_value;
  int    spread;
  int    periods = 4;

  int    cycle = 0;
  int    lock_cycle = -1;
  bit    locked = 1'b0;
  bit    cal_err = 1'b0;
  real   vctrl_mean;
  int    count_mid = -1;
  int    counts_mid[16];
  int    edge_count = 0;

  // read a whole number from +name=..., or stop the run on anything else
  function automatic int integer_plusarg(string name, int fallback);
    string text;
    if (!$value$plusargs({name, "=%s"}, text)) return fallback;
    if (text.len() == 0 || text.len() > 9) $fatal(1, "bench: +%s=%s is not a count", name, text);
    for (int k = 0; k < text.len(); k++)
      if (text[k] < "0" || text[k] > "9") $fatal(1, "bench: +%s=%s is not a count", name, text);
    return text.atoi();
  endfunction

  function automatic void check(bit ok, string what);
    if (!ok) begin
      failures++;
      $fdisplay(32'h8000_0002, "bench: FAIL %s", what);
    end
  endfunction

  function automatic void note(string what);
    $fdisplay(32'h8000_0002, "bench: %s", what);
  endfunction

  // one register write, setup then access phase
  task automatic apb_write(logic [7:0] address, logic [31:0] data);
    @(negedge ref_clk);
    paddr = address;
    pwdata = data;
    pwrite = 1'b1;
    psel = 1'b1;
    @(negedge ref_clk);
    penable = 1'b1;
    @(negedge ref_clk);
    check(!pslverr, $sformatf("write of %08h to %02h refused", data, address));
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
  endtask

  // count reference rises from reset release
  always @(posedge ref_clk)
    if (rst_n) cycle++;

  // Keep the count at vmid of every band the search visits. The sequencer stores only the
  // counts at vlo and vhi, so the testbench takes the band's count in the last cycle of its
  // window, where count_sum holds the value the next rise compares.
  initial foreach (counts_mid[k]) counts_mid[k] = -1;
  always @(negedge ref_clk)
    if (logic_core.sequencer.state.name() == "BandCount" && logic_core.sequencer.timer == 0)
      counts_mid[logic_core.sequencer.band] = int'(logic_core.sequencer.count_sum);

  // W that the accumulator takes at each reference rise, with the time of that rise
  real words[$];
  real word_times[$];
  always @(posedge ref_clk) begin
    words.push_front(real'(logic_core.word) / 16777216.0);
    word_times.push_front(model.t);
    if (words.size() > 8) begin
      void'(words.pop_back());
      void'(word_times.pop_back());
    end
  end

  // The fb edge of a step comes two reference cycles after the rise where the accumulator
  // took its W, so take the last rise more than 1.5 cycles before fb.
  function automatic real step_word();
    foreach (words[k])
      if (word_times[k] < model.t_fb_rise - 1.5 / f_ref) return words[k];
    return 0.0;
  endfunction

  function automatic real phase_error();
    real earlier, later;
    earlier = model.t_fb_rise - model.t_ref_rise;
    later = model.t_fb_rise - model.t_ref_next;
    return (magnitude(earlier) <= magnitude(later)) ? earlier : later;
  endfunction

  // fb period against W T, in steps of T/256, with T the ring's mean period over it. The edge
  // table's error of the two codes is taken out: it is the interpolator's INL, which has rows
  // of its own, while this check judges the codes the logic sends.
  function automatic real period_deviation(real word);
    return (model.t_fb_rise - model.t_fb_before - (model.fb_error - model.fb_error_before)
            - word * model.fb_ring_period) / (model.fb_ring_period / 256.0);
  endfunction

  // reset, write RATIO before the calibration starts, then wait for lock or cal_err
  task automatic calibrate();
    model.lpf.vctrl = 0.0;
    model.lpf.vc1 = 0.0;
    repeat (4) @(posedge ref_clk);
    @(negedge ref_clk);
    rst_n = 1'b1;
    apb_write(8'h00, 32'(ratio_code));

    while (cycle < limit) begin
      @(negedge ref_clk);
      if (lock) begin
        locked = 1'b1;
        lock_cycle = cycle;
        break;
      end
      if (logic_core.cal_err && logic_core.closed) begin
        cal_err = 1'b1;
        break;
      end
    end
    check(locked || cal_err, $sformatf("neither lock nor cal_err in %0d reference cycles", limit));
    check(int'(logic_core.ratio) == ratio_code,
          $sformatf("ratio in use %0d, not %0d", logic_core.ratio, ratio_code));
    count_mid = counts_mid[band_q];
    note($sformatf("cycle %0d (%.1f us): lock %0d, cal_err %0d, band %0d, trim %0d, counts %0d %0d %0d",
                   cycle, model.t * 1e6, lock, logic_core.cal_err, band_q, trim_q,
                   logic_core.sequencer.count_lo, count_mid, logic_core.sequencer.count_hi));
  endtask

  // vctrl where the ring runs at the given frequency, by Newton's method on its curve
  function automatic real vctrl_at(real frequency);
    real v, slope;
    v = model.lpf.vctrl;
    for (int k = 0; k < 20; k++) begin
      slope = (model.vco.frequency(v + 1e-3) - model.vco.frequency(v - 1e-3)) / 2e-3;
      if (!(slope > 0.0)) break;
      v -= (model.vco.frequency(v) - frequency) / slope;
    end
    check(magnitude(model.vco.frequency(v) - frequency) < 1.0,
          $sformatf("no vctrl gives the ring's mean frequency %.6f MHz", frequency * 1e-6));
    return v;
  endfunction

  // Hold lock: every fb period W T within one step, errors within 250 ps. The ring's mean
  // frequency over the hold comes from its phase, so vctrl is its time mean on a straight
  // curve; a square term adds only k2 times vctrl's ripple variance.
  task automatic hold();
    real e, deviation, worst, error_peak, theta_start, t_start, frequency;
    worst = 0.0;
    error_peak = 0.0;
    @(posedge fb);
    theta_start = model.vco.theta;
    t_start = model.t;
    repeat (HoldPeriods) begin
      @(posedge fb);
      e = phase_error();
      if (magnitude(e) > error_peak) error_peak = magnitude(e);
      deviation = period_deviation(ratio_value);
      if (magnitude(deviation) > magnitude(worst)) worst = deviation;
      check(magnitude(deviation) <= 1.0, $sformatf("fb period off W T by %.3f steps", deviation));
      check(magnitude(e) <= 250e-12, $sformatf("phase error %.1f ps after lock", e * 1e12));
      check(lock, "lock dropped");
    end
    frequency = (model.vco.theta - theta_start) / (model.t - t_start);
    vctrl_mean = vctrl_at(frequency);
    note($sformatf("%0d periods held, worst %.3f steps, peak |e| %.1f ps, ring %.6f MHz, vctrl %.5f V",
                   HoldPeriods, worst, error_peak * 1e12, frequency * 1e-6, vctrl_mean));
  endtask

  // ph0 rises from now to the end, one time in seconds a line
  task automatic record_edges(int fd, real t_end);
    forever begin
      @(model.ph0_last);
      if (model.ph0_last > t_end) break;
      $fdisplay(fd, "%.17e", model.ph0_last);
      edge_count++;
    end
  endtask

  // the spread scenario's checks at every fb rise until the end
  task automatic check_spread(real t_end);
    real e, deviation, worst, error_peak, word, word_low, word_high;
    int  checked;
    checked = 0;
    worst = 0.0;
    error_peak = 0.0;
    word_low = 16.0;
    word_high = 0.0;
    forever begin
      @(posedge fb);
      if (model.t_fb_rise > t_end) break;
      e = phase_error();
      word = step_word();
      if (magnitude(e) > error_peak) error_peak = magnitude(e);
      if (word < word_low) word_low = word;
      if (word > word_high) word_high = word;
      deviation = period_deviation(word);
      if (magnitude(deviation) > magnitude(worst)) worst = deviation;
      checked++;
      check(magnitude(deviation) <= 1.0 + SpreadAllowance,
            $sformatf("spread: fb period off W T by %.3f steps", deviation));
      check(word >= ratio_value * (1.0 - Depth) - 1.0 / 16777216.0 && word <= ratio_value,
            $sformatf("spread: delta %.5f outside 0..D", 1.0 - word / ratio_value));
      check(word >= 7.96, $sformatf("spread: W %.5f below 7.96", word));
      check(magnitude(e) <= 250e-12, $sformatf("spread: phase error %.1f ps", e * 1e12));
      check(lock, "spread: lock dropped");
    end
    if (spread != 0) begin
      check(word_low <= ratio_value * (1.0 - 0.99 * Depth),
            $sformatf("spread: W never fell below %.5f", word_low));
      check(word_high == ratio_value, $sformatf("spread: W never returned to N (%.5f)", word_high));
    end else
      check(word_low == ratio_value && word_high == ratio_value,
            $sformatf("spread off: W between %.5f and %.5f, not N", word_low, word_high));
    note($sformatf("%0d fb periods, worst %.3f steps, peak |e| %.1f ps, least W %.5f (delta %.4f %%)",
                   checked, worst, error_peak * 1e12, word_low, (1.0 - word_low / ratio_value) * 100.0));
  endtask

  // SSC written with the spread on or off, then edges from the rise that applies it
  task automatic run_spread();
    int  fd;
    real t_start, t_end;
    if (!$value$plusargs("edges=%s", edges_path)) $fatal(1, "bench: give +edges=FILE");
    fd = $fopen(edges_path, "w");
    if (fd == 0) $fatal(1, "bench: cannot write %s", edges_path);

    note($sformatf("SSC written: spread %0d, depth %0d, half-period %0d", spread, DepthCode, HalfCycles));
    apb_write(8'h04, 32'(spread != 0) | (32'(DepthCode) << 4) | (32'(HalfCycles) << 16));
    // The shadow is taken at a rise where delta is zero: about 24 cycles after the write,
    // or at the end of a running profile.
    for (int k = 0; k < 4 * HalfCycles && !logic_core.spread.shadow_taken; k++) @(negedge ref_clk);
    check(logic_core.spread.shadow_taken, "SSC never applied");
    @(posedge ref_clk);
    t_start = model.t;
    t_end = t_start + real'(periods * 2 * HalfCycles + 1) / f_ref;
    note($sformatf("recording ph0 from %.3f us to %.3f us", t_start * 1e6, t_end * 1e6));

    fork
      record_edges(fd, t_end);
      check_spread(t_end);
    join
    $fclose(fd);
    check(edge_count > 0, "no ph0 edge recorded");
  endtask

  function automatic void report_lock();
    $display("ratio_code = %0d", ratio_code);
    $display("band = %0d", band_q);
    $display("trim = %0d", trim_q);
    $display("locked = %0d", locked);
    $display("cal_err = %0d", logic_core.cal_err);
    $display("lock_cycle = %0d", lock_cycle);
    if (locked) $display("vctrl_v = %.6f", vctrl_mean);
    else $display("vctrl_v = nan");
    $display("count_lo = %0d", logic_core.sequencer.count_lo);
    $display("count_hi = %0d", logic_core.sequencer.count_hi);
    $display("count_mid = %0d", count_mid);
  endfunction

  initial begin
    if (!$value$plusargs("params=%s", path)) $fatal(1, "bench: give +params=FILE");
    load(path);
    if ($value$plusargs("table=%s", table_path)) load_edge_table(table_path);
    if (!$value$plusargs("mode=%s", mode)) mode = "lock";
    if (mode != "lock" && mode != "spread") $fatal(1, "bench: no mode %s", mode);
    ratio_code = integer_plusarg("ratio", int'(ratio * 256.0));
    limit = integer_plusarg("limit", limit);
    spread = integer_plusarg("spread", -1);
    periods = integer_plusarg("periods", periods);
    if (ratio_code < 2048 || ratio_code > 4096) $fatal(1, "bench: ratio %0d outside 2048..4096", ratio_code);
    if (mode == "spread" && spread != 0 && spread != 1) $fatal(1, "bench: give +spread=0 or +spread=1");
    if (periods < 1) $fatal(1, "bench: periods must be at least 1");
    ratio_value = real'(ratio_code) / 256.0;
    note($sformatf("%s from %s, ratio %0d (N %.6f), limit %0d cycles", mode, path, ratio_code,
                   ratio_value, limit));

    calibrate();
    if (locked) hold();
    check(!(locked || cal_err) || count_mid >= 0, $sformatf("no count at vmid for band %0d", band_q));

    if (mode == "lock") report_lock();
    else begin
      check(locked, "no lock, so no spread");
      if (locked) run_spread();
      $display("edges = %0d", edge_count);
    end
    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "bench: %0d failures", failures);
    $finish;
  end

endmodule
