// Control logic around the analog model

`timescale 1ns / 1fs

module tb_cold;
  import huespan_model_pkg::*;

  localparam int  PresetWait   = 4096;
  localparam int  LockCycles   = 1024;
  localparam int  AcquireLimit = 65536;
  localparam int  TrimProduct  = 4750;
  localparam int  DriftReset   = 123;
  localparam real DepthMax     = 327.0 / 65536.0;
  localparam real Lsb          = 1.0 / 16777216.0;

  localparam logic [7:0] AddrRatio  = 8'h00;
  localparam logic [7:0] AddrSsc    = 8'h04;
  localparam logic [7:0] AddrCtrl   = 8'h08;
  localparam logic [7:0] AddrStatus = 8'h0C;
  localparam logic [7:0] AddrDrift  = 8'h10;
  localparam logic [7:0] AddrCounts = 8'h14;

  localparam int StatusLock       = 0;
  localparam int StatusLost       = 1;
  localparam int StatusCalErr     = 2;
  localparam int StatusRatioBad   = 3;
  localparam int StatusDepthClamp = 4;
  localparam int StatusSscBad     = 5;
  localparam int StatusAddressBad = 6;
  localparam int StatusSpread     = 17;

  localparam logic [31:0] CtrlRelock     = 32'h1000;
  localparam logic [31:0] CtrlManualBand = 32'h0200;

  // The code keeps 8 of the phase's 24 bits, so a period may miss W T by up to one step
  // without any fault; while the loop follows a changing frequency its own correction adds a
  // few hundredths of a step to the period measured against the ring's mean period.
  localparam real PeriodAllowance = 0.1;
  localparam real ErrorLimit = 250e-12;

  // The codes change at ref rise and creg takes them at q rise, which must lead it by 2 ns.
  localparam real CaptureFloor = 2e-9;

  // ref cycles for a passing recheck to bring lock, and for a phase hit to be corrected to
  // 250 ps or to clear lock
  localparam int RecheckLock = 2048;
  localparam int HitSettle   = 100;

  // W moves to a new ratio by 2^-16 of itself a ref cycle
  localparam real RampRate = 1.0 / 65536.0;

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

  huespan_logic #(
    .PresetWait(PresetWait), .LockCycles(LockCycles), .AcquireLimit(AcquireLimit),
    .TrimProduct(TrimProduct), .DriftReset(10'(DriftReset))
  ) logic_core (
    .ref_clk, .rst_n, .paddr, .psel, .penable, .pwrite, .pwdata,
    .prdata, .pready, .pslverr, .fb,
    .band(band_q), .trim(trim_q), .pre_mid, .pre_lo, .pre_hi, .pfd_en, .obuf_en, .bias_pd,
    .m, .ms, .sel, .tsel, .w, .lock
  );

  huespan_analog_model model (
    .ref_clk, .fb, .band(band_q), .trim(trim_q), .pre_mid, .pre_lo, .pre_hi,
    .pfd_en, .obuf_en, .bias_pd, .m, .ms, .sel, .tsel, .w
  );

  string path, second_path;
  real   corner_temp;
  int    failures = 0;
  int    limit = 200000;
  int    cycle = 0;

  // monitor settings and the figures of the running scenario
  bit    watching = 1'b0;
  bit    disturbed = 1'b0;
  int    lock_edges = 0;
  int    checked = 0;
  int    checked_all = 0;
  int    applies = 0;
  real   worst = 0.0;
  real   error_peak = 0.0;
  real   word_low = 16.0;
  real   word_high = 0.0;

  function automatic void check(bit ok, string what);
    if (!ok) begin
      failures++;
      $fdisplay(32'h8000_0002, "cold: FAIL %s", what);
    end
  endfunction

  function automatic void report(string what);
    $fdisplay(32'h8000_0002, "cold: %s", what);
  endfunction

  function automatic void start_figures();
    checked = 0;
    applies = 0;
    worst = 0.0;
    error_peak = 0.0;
    word_low = 16.0;
    word_high = 0.0;
  endfunction

  function automatic string figures();
    return $sformatf("%0d locked periods checked, worst %.3f steps, peak |e| %.1f ps", checked,
                     worst, error_peak * 1e12);
  endfunction

  // W the accumulator takes and the ratio in use
  function automatic real word_now();
    return real'(logic_core.word) * Lsb;
  endfunction

  // While a new ratio is judged the divider keeps the one in use, and a closed loop ramps to it.
  function automatic real ratio_now();
    if (logic_core.closed) return real'(logic_core.ratio_word) * Lsb;
    return real'(logic_core.ratio_hold ? logic_core.ratio_run : logic_core.ratio) / 256.0;
  endfunction

  // W that the accumulator takes at each reference rise, with the time of that rise
  real words[$];
  real word_times[$];

  // Check every step at the reference rise, before the logic takes its edge: the count stays
  // in 7..16, W in N (1 - D)..N and at or above 7.96, or on N rounded to an integer while the
  // loop is open, and a new ratio, depth, half-period or enable reaches the ramp only at a rise
  // where delta was zero.
  logic [12:0] ratio_before;
  logic [10:0] half_before;
  logic [21:0] quotient_before;
  logic        enable_before;
  bit          delta_zero_before;

  always @(posedge ref_clk) begin
    real word, n;
    words.push_front(word_now());
    word_times.push_front(model.t);
    if (words.size() > 8) begin
      void'(words.pop_back());
      void'(word_times.pop_back());
    end
    if (rst_n) cycle++;
    if (watching) begin
      word = word_now();
      n = ratio_now();
      check(int'(m) + int'(ms) >= 7 && int'(m) + int'(ms) <= 16,
            $sformatf("count %0d + %0d outside 7..16 at cycle %0d", m, ms, cycle));
      check(word >= 7.96, $sformatf("W %.6f below 7.96 at cycle %0d", word, cycle));
      if (!logic_core.closed) begin
        n = real'(count_ratio(int'(logic_core.sequencer.ratio_cal))) / 256.0;
        check(word == n, $sformatf("W %.6f with the loop open, not the count ratio %.0f at cycle %0d",
                                   word, n, cycle));
      end else
        check(word <= n && word >= n * (1.0 - DepthMax) - Lsb,
              $sformatf("delta %.5f %% outside 0..D at cycle %0d", (1.0 - word / n) * 100.0, cycle));
      if (word < word_low) word_low = word;
      if (word > word_high) word_high = word;
      if (logic_core.ratio != ratio_before || logic_core.spread.half != half_before
          || logic_core.spread.quotient != quotient_before
          || logic_core.enable != enable_before) begin
        applies++;
        check(delta_zero_before, $sformatf("shadow applied at cycle %0d where delta was not zero",
                                           cycle));
      end
    end
    ratio_before = logic_core.ratio;
    half_before = logic_core.spread.half;
    quotient_before = logic_core.spread.quotient;
    enable_before = logic_core.enable;
    delta_zero_before = logic_core.spread.position == 0 && logic_core.spread.offset == 0;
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

  // While lock has been high over the whole period, check every fb period against W T and
  // the phase error against 250 ps.
  always @(posedge fb) begin
    real e, deviation, word;
    if (watching && lock && !disturbed && lock_edges >= 2) begin
      word = step_word();
      e = phase_error();
      deviation = (model.t_fb_rise - model.t_fb_before - word * model.fb_ring_period)
                  / (model.fb_ring_period / 256.0);
      if (magnitude(deviation) > magnitude(worst)) worst = deviation;
      if (magnitude(e) > error_peak) error_peak = magnitude(e);
      checked++;
      checked_all++;
      check(word > 0.0 && magnitude(deviation) <= 1.0 + PeriodAllowance,
            $sformatf("fb period off W T by %.3f steps at cycle %0d", deviation, cycle));
      check(magnitude(e) <= ErrorLimit,
            $sformatf("phase error %.1f ps while locked at cycle %0d", e * 1e12, cycle));
    end
    lock_edges = (lock && !disturbed) ? lock_edges + 1 : 0;
  end

  // Count restarts of the count sequence: the repeated vmid count found the ring moved.
  int    restarts = 0;
  string state_before = "";
  real   first_shortfall = -1.0;
  int    first_count_cycle = -1;

  always @(posedge ref_clk) begin
    string state_now;
    state_now = logic_core.sequencer.state.name();
    if (watching && rst_n && state_before == "MidCount" && state_now == "Preset") begin
      restarts++;
      report($sformatf("count sequence restarted at cycle %0d: vmid count %0d against %0d in band %0d",
                       cycle, logic_core.sequencer.count_sum, logic_core.sequencer.mid_first,
                       band_q));
    end
    if (watching && rst_n && state_now == "BandCount" && first_count_cycle < 0) begin
      first_count_cycle = cycle;
      first_shortfall = model.vco.shortfall;
    end
    state_before = state_now;
  end

  // Fail on lock, or the sequencer's Locked state, while cal_err is set.
  int lock_with_error = 0;

  always @(posedge ref_clk) begin
    if (watching && rst_n && logic_core.cal_err && (lock || logic_core.sequencer.locked)) begin
      if (lock_with_error == 0)
        report($sformatf("FAIL lock %0d, Locked %0d with cal_err set at cycle %0d", lock,
                         logic_core.sequencer.locked, cycle));
      lock_with_error++;
    end
  end

  // While the loop is closed during a ratio change, keep the least gap from q rise, where creg takes
  // the codes, to the next ref rise, where they change; a q rise just after ref counts as a
  // negative gap. Keep the largest phase error over the same fb rises.
  bit  change_watching = 1'b0;
  real gap_least = 1.0;
  real change_peak = 0.0;

  always @(model.div.edge_q) begin
    real gap;
    if (change_watching && pfd_en) begin
      gap = model.t_ref_next - model.t;
      if (gap > 0.5 / f_ref) gap -= 1.0 / f_ref;
      if (gap < gap_least) gap_least = gap;
    end
  end

  always @(posedge fb) begin
    if (change_watching && pfd_en && magnitude(phase_error()) > change_peak)
      change_peak = magnitude(phase_error());
  end

  // register port: setup phase, then the access phase sampled before the rise
  task automatic apb(input logic [7:0] address, input logic [31:0] data, input bit is_write,
                     output logic [31:0] data_read, output logic error);
    @(negedge ref_clk);
    paddr = address;
    pwdata = data;
    pwrite = is_write;
    psel = 1'b1;
    @(negedge ref_clk);
    penable = 1'b1;
    #5;
    data_read = prdata;
    error = pslverr;
    @(negedge ref_clk);
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
  endtask

  task automatic write(input logic [7:0] address, input logic [31:0] data,
                       input bit refused = 1'b0);
    logic [31:0] unused;
    logic        error;
    apb(address, data, 1'b1, unused, error);
    check(error == refused, $sformatf("write of %08h to %02h: pslverr %0d, expected %0d", data,
                                      address, error, refused));
  endtask

  task automatic read(input logic [7:0] address, output logic [31:0] data);
    logic error;
    apb(address, '0, 1'b0, data, error);
    check(!error, $sformatf("read of %02h refused", address));
  endtask

  function automatic logic [31:0] ssc(bit enable, int depth, int half);
    return 32'(enable) | (32'(depth) << 4) | (32'(half) << 16);
  endfunction

  task automatic wait_cycles(int count);
    repeat (count) @(posedge ref_clk);
  endtask

  // wait for lock, at most limit cycles; false if it never came
  task automatic wait_lock(input int most, output bit got, output int waited);
    waited = 0;
    while (!lock && waited < most) begin
      @(posedge ref_clk);
      waited++;
    end
    got = lock;
  endtask

  // ring frequency of a band at vctrl on the band's curve, at the model's temperature
  function automatic real ring_frequency(int b, real v);
    return ring_at(b, v);
  endfunction

  // vctrl that puts the ring of the present band at a frequency, by bisection
  function automatic real vctrl_for(real f);
    real low = 0.0, high = vdd, middle = 0.0;
    repeat (50) begin
      middle = 0.5 * (low + high);
      if (model.vco.frequency(middle) < f) low = middle; else high = middle;
    end
    return middle;
  endfunction

  // the band a perfect search picks: frequency at vmid nearest the target
  function automatic int nearest_band(real target);
    int best = 0;
    for (int b = 1; b < 16; b++)
      if (magnitude(ring_frequency(b, tap_mid * vdd) - target)
          < magnitude(ring_frequency(best, tap_mid * vdd) - target)) best = b;
    return best;
  endfunction

  // the window check with perfect counts: target inside the band's taps by d + 0.5 %
  function automatic bit above_low(int b, real target, int drift);
    return ring_frequency(b, tap_lo * vdd) * (1.0 + real'(drift + 21) / 4096.0) <= target;
  endfunction

  function automatic bit below_high(int b, real target, int drift);
    return target <= ring_frequency(b, tap_hi * vdd) * (1.0 - real'(drift + 21) / 4096.0);
  endfunction

  function automatic bit window_passes(int b, real target, int drift);
    return above_low(b, target, drift) && below_high(b, target, drift);
  endfunction

  // the band a perfect calibration ends in: the nearest at vmid, or the next band on the
  // target's side when the nearest misses the window on that side only
  function automatic int calibrated_band(real target, int drift);
    int b = nearest_band(target);
    bit low_ok = above_low(b, target, drift);
    bit high_ok = below_high(b, target, drift);
    if (low_ok && !high_ok && b < 15) return b + 1;
    if (!low_ok && high_ok && b > 0) return b - 1;
    return b;
  endfunction

  // the lowest band whose window holds the target by the margin, or -1 where none does
  function automatic int holding_band(real target, int drift);
    for (int b = 0; b < 16; b++)
      if (window_passes(b, target, drift)) return b;
    return -1;
  endfunction

  // Each decision of a searched case must clear its bound by 0.3 %, three edges of a count near
  // 1024, so that the counts' one edge at each end cannot turn it.
  localparam real Clear = 0.003;

  function automatic bit clearly_above_low(int b, real target, int drift);
    return ring_frequency(b, tap_lo * vdd) * (1.0 + real'(drift + 21) / 4096.0) * (1.0 + Clear) <= target;
  endfunction

  function automatic bit clearly_below_high(int b, real target, int drift);
    return target * (1.0 + Clear) <= ring_frequency(b, tap_hi * vdd) * (1.0 - real'(drift + 21) / 4096.0);
  endfunction

  function automatic bit clearly_outside(int b, real target, int drift);
    return ring_frequency(b, tap_lo * vdd) * (1.0 + real'(drift + 21) / 4096.0) >= target * (1.0 + Clear)
           || target >= ring_frequency(b, tap_hi * vdd) * (1.0 - real'(drift + 21) / 4096.0) * (1.0 + Clear);
  endfunction

  // the nearest band at vmid, with every other band farther by 0.3 % of the target
  function automatic bit clearly_nearest(real target);
    int b = nearest_band(target);
    real near = magnitude(ring_frequency(b, tap_mid * vdd) - target);
    for (int other = 0; other < 16; other++)
      if (other != b && magnitude(ring_frequency(other, tap_mid * vdd) - target) < near + Clear * target)
        return 1'b0;
    return 1'b1;
  endfunction

  // the ratio at the geometric middle of a band's window, inside it by the margin
  function automatic int recheck_ratio(int b, int drift);
    real margin = real'(drift + 21) / 4096.0;
    return int'($sqrt(ring_frequency(b, tap_lo * vdd) * (1.0 + margin)
                      * ring_frequency(b, tap_hi * vdd) * (1.0 - margin)) / f_ref * 256.0);
  endfunction

  // Search the model's curves, DRIFT from its reset value up and every ratio of 8..16, for the
  // first case where the band nearest at vmid misses the window on one side only. With holds
  // set the next band on that side must hold the target; without it neither that band nor any
  // other may, and the next band's window must still be 1 % wide, with its middle inside 8..16,
  // for a recheck there.
  function automatic bit find_neighbour_case(input bit holds, output int ratio, output int drift);
    for (drift = DriftReset; drift <= 1023; drift++)
      for (ratio = 2048; ratio <= 4096; ratio++) begin
        real target, margin, low, high;
        int  b, next;
        bit  low_miss, high_miss;
        target = target_of(ratio);
        margin = real'(drift + 21) / 4096.0;
        b = nearest_band(target);
        low = ring_frequency(b, tap_lo * vdd) * (1.0 + margin);
        high = ring_frequency(b, tap_hi * vdd) * (1.0 - margin);
        low_miss = low >= target * (1.0 + Clear) && target * (1.0 + Clear) <= high && b > 0;
        high_miss = target >= high * (1.0 + Clear) && low * (1.0 + Clear) <= target && b < 15;
        if (!(low_miss || high_miss) || !clearly_nearest(target)) continue;
        next = low_miss ? b - 1 : b + 1;
        if (holds && clearly_above_low(next, target, drift) && clearly_below_high(next, target, drift))
          return 1'b1;
        if (!holds && clearly_outside(next, target, drift) && holding_band(target, drift) < 0
            && ring_frequency(next, tap_hi * vdd) * (1.0 - margin)
               > ring_frequency(next, tap_lo * vdd) * (1.0 + margin) * 1.01
            && recheck_ratio(next, drift) >= 2048 && recheck_ratio(next, drift) <= 4096)
          return 1'b1;
      end
    ratio = 0;
    drift = 0;
    return 1'b0;
  endfunction

  // the trim the logic must give from its own counts
  function automatic int trim_from_counts(int low, int high, int ratio_cal, int ratio_use);
    int best = 0;
    longint gain = (longint'(high) - longint'(low)) * longint'(ratio_cal);
    longint target = longint'(ratio_use) * TrimProduct;
    longint e_best = -1;
    for (int t = 0; t < 32; t++) begin
      longint e_t = (longint'(10) + longint'(t)) * gain - target;
      if (e_t < 0) e_t = -e_t;
      if (e_best < 0 || e_t < e_best) begin
        e_best = e_t;
        best = t;
      end
    end
    return best;
  endfunction

  // the integer ratio of the open-loop counts: N rounded, inside 8..16, in units of 1/256
  function automatic int count_ratio(int ratio);
    int n = (ratio + 128) / 256;
    if (n < 8) n = 8;
    if (n > 16) n = 16;
    return n * 256;
  endfunction

  function automatic real target_of(int ratio);
    return real'(ratio) / 256.0 * f_ref;
  endfunction

  // open the loop and run the whole calibration again
  task automatic recalibrate(input logic [31:0] ctrl = '0);
    write(AddrCtrl, ctrl | CtrlRelock);
  endtask

  // recalibrate and wait for lock; false if it never came
  task automatic relock(input string what, output bit got);
    int waited = 0;
    recalibrate();
    while (lock && waited < 16) begin
      @(posedge ref_clk);
      waited++;
    end
    check(!lock, $sformatf("%s: lock still high after the relock write", what));
    wait_lock(limit, got, waited);
    check(got, $sformatf("%s: no lock in %0d cycles", what, limit));
    if (got)
      report($sformatf("%s: locked %0d cycles after the relock write, band %0d, trim %0d, vctrl %.4f V",
                       what, waited, band_q, trim_q, model.lpf.vctrl));
  endtask

  // wait for the loop to close after a calibration; false if it never did
  task automatic wait_close(input int most, output bit got);
    int waited = 0;
    while (pfd_en && waited < most) begin
      @(posedge ref_clk);
      waited++;
    end
    while (!pfd_en && waited < most) begin
      @(posedge ref_clk);
      waited++;
    end
    got = pfd_en;
  endtask

  // wait until the ramp stands at delta = 0 with the spread off
  task automatic wait_spread_off(input int most, output bit got);
    int waited = 0;
    while ((logic_core.enable || logic_core.spread.offset != 0) && waited < most) begin
      @(posedge ref_clk);
      waited++;
    end
    got = !logic_core.enable && logic_core.spread.offset == 0;
  endtask

  function automatic bit band_expected(int ratio);
    return int'(band_q) == calibrated_band(target_of(ratio), DriftReset);
  endfunction

  task automatic scenario_done(string what);
    check(lock_with_error == 0, $sformatf("lock or Locked with cal_err set for %0d cycles",
                                          lock_with_error));
    lock_with_error = 0;
    report(figures());
    report({"scenario done: ", what});
  endtask

  // the counts kept at vlo and vhi against the band's settled curve at the integer count ratio,
  // allowing one fb edge at each end of the window, 0.2 % of a count near 1024
  task automatic check_counts(input int b, input int ratio, input string what);
    int low_expected, high_expected;
    low_expected = int'(1024.0 * ring_frequency(b, tap_lo * vdd) / target_of(count_ratio(ratio)));
    high_expected = int'(1024.0 * ring_frequency(b, tap_hi * vdd) / target_of(count_ratio(ratio)));
    check(magnitude(real'(int'(logic_core.count_lo) - low_expected)) <= 0.002 * low_expected
          && magnitude(real'(int'(logic_core.count_hi) - high_expected)) <= 0.002 * high_expected,
          $sformatf("%s: counts %0d and %0d, band %0d's ring gives %0d and %0d", what,
                    logic_core.count_lo, logic_core.count_hi, b, low_expected, high_expected));
  endtask

  // cold start from reset, registers at their reset values
  task automatic cold_start(input real v_reset, input string what, output bit got);
    int waited;
    logic [3:0] band_seen;
    rst_n = 1'b0;
    watching = 1'b0;
    model.lpf.vctrl = v_reset;
    model.lpf.vc1 = v_reset;
    report($sformatf("%s: reset with vctrl %.2f V, registers at their reset values", what,
                     v_reset));
    repeat (4) @(posedge ref_clk);
    @(negedge ref_clk);
    rst_n = 1'b1;
    model.power_up();
    watching = 1'b1;
    cycle = 0;
    restarts = 0;
    first_count_cycle = -1;
    band_seen = band_q;
    waited = 0;
    while (!lock && waited < limit) begin
      @(posedge ref_clk);
      waited++;
      if (band_q != band_seen || waited % 20000 == 0)
        report($sformatf("cycle %0d, band %0d, trim %0d, vctrl %.4f V, pfd_en %0d", waited, band_q,
                         trim_q, model.lpf.vctrl, pfd_en));
      band_seen = band_q;
    end
    got = lock;
    check(got, $sformatf("%s: no lock in %0d reference cycles", what, limit));
    if (got)
      report($sformatf("%s: lock at cycle %0d (%.1f us), band %0d, trim %0d, vctrl %.4f V", what,
                       waited, real'(waited) / f_ref * 1e6, band_q, trim_q, model.lpf.vctrl));
  endtask

  // hold lock for a number of fb periods
  task automatic hold(input int periods, input string what);
    int drops = 0;
    repeat (periods) begin
      @(posedge fb);
      if (!lock) drops++;
    end
    check(drops == 0, $sformatf("%s: lock low at %0d of %0d fb rises", what, drops, periods));
  endtask

  // scenarios

  task automatic scenario_cold();
    bit got;
    start_figures();
    cold_start(0.0, "cold start", got);
    if (!got) return;

    // The bias wait must cover the ring bias's low-pass: the first sequence of counts must
    // hold, on the settled ring.
    report($sformatf("cold start: bias low-pass tau %.2f us; the first count began at cycle %0d, %.1f tau after power-up, with the fixed current %.4f %% short",
                     tau_bias * 1e6, first_count_cycle,
                     (tau_bias > 0.0) ? real'(first_count_cycle) / f_ref / tau_bias : 0.0,
                     first_shortfall * 100.0));
    check(first_count_cycle > 0 && first_shortfall <= 0.002,
          $sformatf("cold start: the first count began with the fixed current %.3f %% short, over 0.2 %%",
                    first_shortfall * 100.0));
    check(restarts == 0, $sformatf("cold start: the count sequence restarted %0d times", restarts));
    check_counts(int'(band_q), 4086, "cold start");
    hold(512, "after lock");
    check(band_expected(4086), $sformatf("band %0d, not the one the calibration picks (%0d)",
                                         band_q, calibrated_band(target_of(4086), DriftReset)));
    check(checked >= 500, "cold start: too few periods checked");
    scenario_done("cold start to lock at N 15 + 246/256");
  endtask

  task automatic scenario_spread();
    real ratio = ratio_now();
    report("spread on, depth 327, half-period 794");
    start_figures();
    write(AddrSsc, ssc(1, 327, 794));
    wait_cycles(40);
    hold(4 * 1588, "spread");
    check(word_low <= ratio * (1.0 - DepthMax) + Lsb,
          $sformatf("spread: W never fell to N (1 - D), least %.6f", word_low));
    check(word_high == ratio, $sformatf("spread: W never returned to N (%.6f)", word_high));
    report($sformatf("spread: least W %.5f (delta %.4f %%), %0d applies", word_low,
                     (1.0 - word_low / ratio) * 100.0, applies));
    check(checked >= 4 * 1588 - 1, "spread: too few periods checked");
    scenario_done("spread on at N 15 + 246/256 for four modulation periods");
  endtask

  // wait until the ramp stands at a position, rising or falling
  task automatic wait_position(input int position, input bit rising);
    int waited = 0;
    while (!(logic_core.spread.position == 11'(position) && logic_core.spread.rising == rising)
           && waited < 10000) begin
      @(posedge ref_clk);
      waited++;
    end
    check(waited < 10000, $sformatf("ramp never reached position %0d", position));
  endtask

  // watch one whole profile from delta = 0: its length and its least W
  task automatic measure_profile(output int length, output real least);
    int waited = 0;
    least = 16.0;
    while (logic_core.spread.offset != 0 && waited < 10000) begin
      @(posedge ref_clk);
      waited++;
    end
    @(posedge ref_clk);
    length = 1;
    while (logic_core.spread.offset != 0 || length == 1) begin
      if (word_now() < least) least = word_now();
      @(posedge ref_clk);
      length++;
      if (length > 10000) break;
    end
  endtask

  task automatic scenario_rewrites();
    int length, drops = 0;
    real least, expected;
    logic [31:0] data;
    bit got;
    start_figures();
    report("rewrites in mid-profile: depth 200 and half-period 500, then RATIO 4085, then spread off");

    // depth and half-period
    wait_position(397, 1'b1);
    write(AddrSsc, ssc(1, 200, 500));
    check(logic_core.spread.half == 11'd794, "new half-period applied before delta = 0");
    measure_profile(length, least);
    expected = (4086.0 * 65536.0 - 4086.0 * 200.0) * Lsb;
    check(length == 1000, $sformatf("profile of %0d cycles after the rewrite, not 1000", length));
    check(magnitude(least - expected) < 0.5 * Lsb,
          $sformatf("least W %.7f after the rewrite, not %.7f", least, expected));
    report($sformatf("new profile: %0d cycles, least W %.6f", length, least));

    // ratio, a step of 1/256 that keeps lock
    wait_position(250, 1'b0);
    write(AddrRatio, 32'd4085);
    check(logic_core.ratio == 13'd4086, "new ratio applied before delta = 0");
    repeat (3000) begin
      @(posedge ref_clk);
      if (!lock) drops++;
    end
    check(logic_core.ratio == 13'd4085, "RATIO 4085 not applied");
    check(drops == 0, $sformatf("lock low for %0d cycles after RATIO 4085", drops));
    check(logic_core.spread.offset != 0 || logic_core.spread.position != 0,
          "spread not running again after RATIO 4085");

    // spread off: the running profile finishes
    wait_position(300, 1'b1);
    write(AddrSsc, ssc(0, 200, 500));
    check(logic_core.enable, "spread stopped before delta = 0");
    wait_spread_off(2000, got);
    check(got, "spread still running 2000 cycles after it was disabled");
    wait_cycles(2);
    check(applies == 3, $sformatf("%0d applies for three rewrites", applies));
    start_figures();
    repeat (2000) @(posedge fb);
    check(word_low == 4085.0 / 256.0 && word_high == 4085.0 / 256.0,
          $sformatf("W not held at N after the spread stopped (%.6f to %.6f)", word_low,
                    word_high));
    read(AddrStatus, data);
    check(data[StatusLock] && !data[StatusSpread] && !data[StatusLost],
          $sformatf("STATUS %08h after the rewrites", data));
    scenario_done("spread disabled, RATIO and SSC rewritten in mid-profile, applied at delta 0");
  endtask

  task automatic scenario_bad_writes();
    logic [31:0] data;
    int length, drops = 0;
    real least;
    start_figures();
    report("bad writes while locked, spread on");
    write(AddrSsc, ssc(1, 327, 794));
    wait_cycles(2000);

    // ratio outside 8..16 or with a bit above 12
    begin
      logic [31:0] bad [5] = '{32'd2047, 32'd4097, 32'd0, 32'h0000_2000 | 32'd4085,
                                32'h8000_0000 | 32'd4085};
      foreach (bad[k]) begin
        write(AddrStatus, 32'h78);
        write(AddrRatio, bad[k], 1'b1);
        read(AddrStatus, data);
        check(data[StatusRatioBad], $sformatf("RATIO %08h not flagged", bad[k]));
        read(AddrRatio, data);
        check(data == 32'd4085, $sformatf("RATIO %08h changed the shadow to %08h", bad[k], data));
      end
    end
    write(AddrStatus, 32'h8);
    read(AddrStatus, data);
    check(!data[StatusRatioBad], "RATIO flag does not clear on a write of one");

    // depth over 0.5 %: taken as 327
    write(AddrSsc, ssc(1, 1023, 794));
    read(AddrStatus, data);
    check(data[StatusDepthClamp] && !data[StatusSscBad], $sformatf("depth 1023: STATUS %08h", data));
    read(AddrSsc, data);
    check(data == ssc(1, 327, 794), $sformatf("depth 1023 read back as SSC %08h", data));
    measure_profile(length, least);
    check(length == 1588 && magnitude(least - 4085.0 / 256.0 * (1.0 - DepthMax)) < Lsb,
          $sformatf("after depth 1023: profile %0d cycles, least W %.7f", length, least));
    write(AddrSsc, ssc(1, 328, 794));
    read(AddrSsc, data);
    check(data == ssc(1, 327, 794), $sformatf("depth 328 read back as SSC %08h", data));
    write(AddrStatus, 32'h10);
    read(AddrStatus, data);
    check(!data[StatusDepthClamp], "depth flag does not clear on a write of one");

    // zero half-period: refused as a whole
    write(AddrSsc, ssc(0, 100, 0), 1'b1);
    read(AddrStatus, data);
    check(data[StatusSscBad], $sformatf("half-period 0: STATUS %08h", data));
    read(AddrSsc, data);
    check(data == ssc(1, 327, 794), $sformatf("half-period 0 changed SSC to %08h", data));
    wait_cycles(1600);
    check(logic_core.spread.half == 11'd794 && logic_core.enable, "half-period 0 reached the ramp");
    write(AddrStatus, 32'h20);
    read(AddrStatus, data);
    check(!data[StatusSscBad], "SSC flag does not clear on a write of one");

    // unknown and unaligned addresses, and COUNTS, which is read-only
    begin
      logic [7:0] bad [4] = '{8'h18, 8'h01, AddrCounts, 8'hFC};
      foreach (bad[k]) begin
        write(bad[k], 32'hFFFF_FFFF, 1'b1);
        read(AddrStatus, data);
        check(data[StatusAddressBad], $sformatf("write to %02h not flagged", bad[k]));
        write(AddrStatus, 32'h40);
      end
    end
    read(AddrStatus, data);
    check(!data[StatusAddressBad], "address flag does not clear on a write of one");
    check(data[StatusLock] && !data[StatusLost] && data[StatusSpread],
          $sformatf("STATUS %08h after the bad writes", data));
    read(AddrRatio, data);
    check(data == 32'd4085, $sformatf("RATIO %08h after the bad writes", data));

    // spread off again
    write(AddrSsc, ssc(0, 327, 794));
    begin
      bit got;
      wait_spread_off(2000, got);
      check(got, "spread did not stop");
    end
    scenario_done("every bad register write refused or clamped and flagged while locked");
  endtask

  // outcomes of a ratio change while locked
  localparam int Kept = 0;
  localparam int Requalified = 1;
  localparam int Recalibrated = 2;

  // Write a ratio while locked and follow the outcome: inside the band's window lock is kept
  // while W ramps to the new ratio; outside it the loop opens and calibrates again. Print the
  // largest phase error and the least capture gap until the loop opens.
  task automatic change_ratio(input int ratio, input string what, output int outcome,
                              input int drift = DriftReset);
    int band_before, ratio_before, drops = 0, presets = 0, waited = 0, spread_early = 0;
    int pfd_off = -1, preset_on = -1, lock_off = -1, relock_at = -1, expected, follow;
    real peak_outer = error_peak;
    string names [3] = '{"lock kept", "lock claimed again in the same band", "a new calibration"};
    logic [31:0] data;
    band_before = int'(band_q);
    ratio_before = int'(logic_core.ratio);
    expected = window_passes(band_before, target_of(ratio), drift) ? Kept : Recalibrated;
    follow = 3000 + int'(magnitude($ln(real'(ratio) / real'(ratio_before))) / RampRate);
    write(AddrRatio, 32'(ratio));
    while (int'(logic_core.ratio) != ratio && waited < 4000) begin
      @(posedge ref_clk);
      waited++;
    end
    check(waited < 4000, $sformatf("%s: RATIO %0d not applied", what, ratio));

    // follow the loop until it has decided and, if lock fell, until lock again
    change_peak = 0.0;
    gap_least = 1.0;
    change_watching = 1'b1;
    waited = 0;
    while (waited < follow || (!lock && waited < limit)) begin
      @(posedge ref_clk);
      waited++;
      if (!lock) begin
        drops++;
        if (lock_off < 0) lock_off = waited;
      end
      if (!pfd_en) change_watching = 1'b0;
      if (!pfd_en && pfd_off < 0) pfd_off = waited;
      if (pre_mid) begin
        presets++;
        if (preset_on < 0) preset_on = waited;
      end
      if (drops > 0 && !lock && logic_core.spread.offset != 0) spread_early++;
      if (drops > 0 && lock) begin
        relock_at = waited;
        break;
      end
    end
    change_watching = 1'b0;
    if (peak_outer > error_peak) error_peak = peak_outer;
    outcome = (drops == 0) ? Kept : (presets == 0 && pfd_off < 0) ? Requalified : Recalibrated;
    check(outcome == expected, $sformatf("%s: %s, expected %s", what, names[outcome],
                                         names[expected]));
    check(lock, $sformatf("%s: no lock after the change", what));
    read(AddrStatus, data);
    check(!data[StatusCalErr] && !data[StatusLost], $sformatf("%s: STATUS %08h", what, data));
    check(spread_early == 0, $sformatf("%s: spread ran for %0d cycles before lock", what,
                                       spread_early));
    if (outcome == Kept)
      check(gap_least >= CaptureFloor && change_peak <= ErrorLimit,
            $sformatf("%s: least capture gap %.2f ns, peak |e| %.1f ps with lock kept", what,
                      gap_least * 1e9, change_peak * 1e12));
    if (outcome != Recalibrated) begin
      check(int'(band_q) == band_before, $sformatf("%s: band changed", what));
      check(int'(trim_q) == trim_from_counts(int'(logic_core.count_lo),
                                             int'(logic_core.count_hi),
                                             count_ratio(int'(logic_core.sequencer.ratio_cal)),
                                             ratio),
            $sformatf("%s: trim %0d not recomputed for the new ratio", what, trim_q));
      report($sformatf("%s: %s, band %0d, trim %0d, lock low for %0d cycles, peak |e| %.1f ps, least capture gap %.2f ns",
                       what, names[outcome], band_q, trim_q, drops, change_peak * 1e12,
                       gap_least * 1e9));
    end else begin
      check(pfd_off >= 0 && preset_on >= 0 && pfd_off <= preset_on,
            $sformatf("%s: PFD off at %0d, vmid preset at %0d", what, pfd_off, preset_on));
      check(band_expected(ratio), $sformatf("%s: band %0d, not the one the calibration picks", what,
                                            band_q));
      report($sformatf("%s: lock cleared at %0d, PFD off at %0d, vmid at %0d, relock at %0d cycles, band %0d -> %0d, peak |e| until the loop opened %.1f ps, least capture gap %.2f ns",
                       what, lock_off, pfd_off, preset_on, relock_at, band_before, band_q,
                       change_peak * 1e12, gap_least * 1e9));
    end
  endtask

  task automatic scenario_ratio_changes();
    int outcome;
    bit got;
    start_figures();
    report("ratio changes while locked");

    // one step of 1/256, then the largest step that keeps lock at this ratio
    change_ratio(4086, "RATIO 4085 -> 4086", outcome);
    check(outcome == Kept, "a change of 1/256 must keep lock");
    change_ratio(4089, "RATIO 4086 -> 4089", outcome);
    change_ratio(4086, "RATIO 4089 -> 4086", outcome);

    // 15 to 16, from a calibration at 15
    change_ratio(3840, "RATIO 4086 -> 3840", outcome);
    relock("calibrated at 15", got);
    if (!got) return;
    check(band_expected(3840), $sformatf("band %0d at 15, not the one the calibration picks",
                                         band_q));
    write(AddrSsc, ssc(1, 327, 794));
    wait_cycles(800);

    // 15 to 16 keeps lock where the band calibrated at 15 holds 16 by the margin, and calibrates
    // again otherwise: change_ratio expects what the band's window on the model's curves gives
    change_ratio(4096, "RATIO 15 -> 16, spread on", outcome);
    report($sformatf("15 -> 16: band %0d %s 800 MHz by the margin, %s", band_q,
                     window_passes(int'(band_q), target_of(4096), DriftReset) ? string'("holds")
                                                                             : string'("does not hold"),
                     (outcome == Kept) ? string'("lock kept") : string'("calibrated again")));

    // 16 to 8, then N = 8 with the spread
    change_ratio(2048, "RATIO 16 -> 8, spread on", outcome);
    check(outcome == Recalibrated, "16 -> 8 must recalibrate");
    scenario_eight();

    // a step of 2/256 at N = 8 with the spread, then 8 to 16
    change_ratio(2050, "RATIO 2048 -> 2050, spread on", outcome);
    check(outcome == Kept, "a change of 2/256 at N = 8 must keep lock");
    change_ratio(4096, "RATIO 8 -> 16, spread on", outcome);
    check(outcome == Recalibrated, "8 -> 16 must recalibrate");
    wait_cycles(200);
    check(logic_core.spread.offset != 0 || logic_core.spread.position != 0,
          "spread not running again after relock at 16");
    write(AddrSsc, ssc(0, 327, 794));
    wait_spread_off(2000, got);
    scenario_done("RATIO changes of 1/256, 15 -> 16 and 8 -> 16 while locked");
  endtask

  task automatic scenario_eight();
    logic [31:0] data;
    int length;
    real least;
    // keep the ratio scenario's figures apart
    int  checked_outer = checked;
    real worst_outer = worst, peak_outer = error_peak;
    start_figures();
    read(AddrStatus, data);
    check(data[StatusLock] && !data[StatusCalErr], $sformatf("N = 8: STATUS %08h", data));
    write(AddrSsc, ssc(1, 1023, 794));
    read(AddrStatus, data);
    check(data[StatusDepthClamp], "N = 8: depth 1023 not clamped");
    write(AddrStatus, 32'h10);
    wait_cycles(1600);
    measure_profile(length, least);
    measure_profile(length, least);
    read(AddrStatus, data);
    check(data[StatusSpread] && data[StatusLock] && !data[StatusCalErr],
          $sformatf("N = 8 with spread: STATUS %08h", data));
    check(magnitude(least - 8.0 * (1.0 - DepthMax)) < Lsb && least >= 7.96,
          $sformatf("N = 8: least W %.6f", least));
    report($sformatf("N = 8: band %0d, trim %0d, vctrl %.4f V, least W %.5f, profile %0d cycles",
                     band_q, trim_q, model.lpf.vctrl, least, length));
    check(checked >= 2 * 1588 - 2, "N = 8: too few periods checked");
    scenario_done("N = 8 with spread, locked without cal_err");
    checked += checked_outer;
    if (magnitude(worst_outer) > magnitude(worst)) worst = worst_outer;
    if (peak_outer > error_peak) error_peak = peak_outer;
  endtask

  // disturb the locked loop and follow it through the vmid preset to a new lock
  task automatic lose_lock(input bit kick, input string what);
    logic [31:0] data;
    int waited = 0, lock_off = -1, pfd_off = -1, preset_on = -1;
    real vmid_seen = 0.0;
    write(AddrStatus, 32'h2);
    read(AddrStatus, data);
    check(data[StatusLock] && !data[StatusLost], $sformatf("%s: STATUS %08h before", what, data));
    @(posedge ref_clk);
    disturbed = 1'b1;
    if (kick) begin
      model.lpf.vctrl = vdd;
      model.lpf.vc1 = vdd;
    end else
      model.delay_ring(3.0 / f_ref);
    while (waited < limit && !(lock_off >= 0 && lock)) begin
      @(posedge ref_clk);
      waited++;
      if (!lock && lock_off < 0) begin
        lock_off = waited;
        disturbed = 1'b0;
      end
      if (!pfd_en && pfd_off < 0) pfd_off = waited;
      if (pre_mid && preset_on < 0) preset_on = waited;
      if (preset_on >= 0 && waited == preset_on + PresetWait - 1) vmid_seen = model.lpf.vctrl;
    end
    disturbed = 1'b0;
    // A slip needs two whole cycles of phase, and the fb count reaches ref through three flops.
    check(lock_off >= 0 && lock_off <= 16, $sformatf("%s: lock fell %0d cycles after", what,
                                                     lock_off));
    check(pfd_off >= 0 && preset_on > pfd_off && preset_on <= lock_off + 3,
          $sformatf("%s: PFD off at %0d, vmid preset at %0d, lock fell at %0d", what, pfd_off,
                    preset_on, lock_off));
    check(magnitude(vmid_seen - tap_mid * vdd) < 1e-3,
          $sformatf("%s: vctrl %.4f V at the end of the vmid preset", what, vmid_seen));
    check(lock, $sformatf("%s: no lock again in %0d cycles", what, limit));
    check(band_expected(int'(logic_core.ratio)), $sformatf("%s: band %0d after relock", what,
                                                           band_q));
    read(AddrStatus, data);
    check(data[StatusLost] && data[StatusLock], $sformatf("%s: STATUS %08h after relock", what,
                                                          data));
    write(AddrStatus, 32'h2);
    read(AddrStatus, data);
    check(!data[StatusLost], "STATUS.lost does not clear on a write of one");
    report($sformatf("%s: lock fell at %0d, PFD off at %0d, vmid at %0d (%.4f V), relock at %0d cycles, band %0d",
                     what, lock_off, pfd_off, preset_on, vmid_seen, waited, band_q));
    hold(512, {what, ", after relock"});
  endtask

  task automatic scenario_loss();
    start_figures();
    lose_lock(1'b0, "ring phase shifted by three reference periods");
    lose_lock(1'b1, "vctrl kicked to vdd");
    scenario_done("loss of lock and recovery through the vmid preset");
  endtask

  // close the loop with vctrl placed at a level, then acquire without a new calibration
  task automatic start_closed(input real level, input string what);
    bit got;
    int waited = 0, presets = 0;
    real f_start;
    logic [31:0] data;
    recalibrate();
    wait_close(limit, got);
    check(got, $sformatf("%s: the loop never closed", what));
    if (!got) return;
    model.lpf.vctrl = level;
    model.lpf.vc1 = level;
    f_start = model.vco.frequency(level);
    while (!lock && waited < AcquireLimit) begin
      @(posedge ref_clk);
      waited++;
      if (pre_mid || !pfd_en) presets++;
    end
    check(lock, $sformatf("%s: no lock in %0d cycles", what, AcquireLimit));
    check(presets == 0, $sformatf("%s: loop opened before lock", what));
    read(AddrStatus, data);
    check(!data[StatusLost] && !data[StatusCalErr], $sformatf("%s: STATUS %08h", what, data));
    report($sformatf("%s: vctrl %.3f V, ring %.1f MHz (%.1f %%), lock %0d cycles after closing, vctrl %.4f V",
                     what, level, f_start * 1e-6, (f_start / target_of(int'(logic_core.ratio)) - 1.0) * 100.0,
                     waited, model.lpf.vctrl));
    hold(256, what);
  endtask

  task automatic scenario_rails();
    bit got;
    start_figures();
    cold_start(vdd, "cold start from vdd", got);
    if (!got) return;
    hold(256, "cold start from vdd");
    start_closed(vdd, "loop closed at vdd");
    start_closed(0.0, "loop closed at 0 V");
    scenario_done("start with vctrl at vdd and at 0");
  endtask

  task automatic scenario_acquire();
    real target = target_of(int'(logic_core.ratio));
    real level;
    start_figures();
    level = vctrl_for(1.2 * target);
    start_closed(level, "ring 20 % fast at closing");
    level = vctrl_for(0.8 * target);
    start_closed(level, "ring 20 % slow at closing");
    scenario_done("acquisition from 20 % fast and 20 % slow");
  endtask

  task automatic scenario_cal_fail();
    logic [31:0] data;
    bit got;
    int waited = 0, highs = 0, spread_seen = 0, open_at = -1, lost_seen = 0;
    real v_closed = 0.0, f_closed = 0.0;
    start_figures();

    // margin no band can hold
    report("calibration that cannot pass: DRIFT 1023 (25 %), then band 0 forced at 798 MHz");
    write(AddrDrift, 32'd1023);
    write(AddrSsc, ssc(1, 327, 794));
    recalibrate();
    wait_close(limit, got);
    check(got, "DRIFT 1023: the loop never closed");
    repeat (AcquireLimit / 8) begin
      @(posedge ref_clk);
      if (lock) highs++;
      if (logic_core.spread.offset != 0) spread_seen++;
    end
    read(AddrStatus, data);
    check(data[StatusCalErr] && !data[StatusLock] && !data[StatusSpread],
          $sformatf("DRIFT 1023: STATUS %08h", data));
    check(highs == 0 && spread_seen == 0,
          $sformatf("DRIFT 1023: lock high %0d cycles, spread %0d cycles", highs, spread_seen));
    report($sformatf("DRIFT 1023: cal_err, band %0d, loop closed and following, |e| %.1f ps, lock low",
                     band_q, magnitude(phase_error()) * 1e12));
    write(AddrSsc, ssc(0, 327, 794));
    write(AddrDrift, 32'(DriftReset));

    // the ring cannot reach the target in the forced band
    recalibrate(CtrlManualBand);
    wait_close(limit, got);
    check(got && band_q == 4'd0, "band 0: the loop never closed in band 0");
    highs = 0;
    waited = 0;
    while (waited < AcquireLimit + 200) begin
      @(posedge ref_clk);
      waited++;
      if (lock) highs++;
      if (!pfd_en && open_at < 0) open_at = waited;
      if (open_at < 0) begin
        v_closed = model.lpf.vctrl;
        f_closed = model.vco.frequency(v_closed);
      end
      if (logic_core.lost) lost_seen++;
    end
    read(AddrStatus, data);
    check(data[StatusCalErr] && !data[StatusLock] && !data[StatusLost],
          $sformatf("band 0: STATUS %08h", data));
    check(highs == 0, $sformatf("band 0: lock high for %0d cycles", highs));
    check(open_at >= AcquireLimit - 8 && open_at <= AcquireLimit + 8 && pre_mid && lost_seen == 0,
          $sformatf("band 0: loop opened %0d cycles after closing, vmid %0d", open_at, pre_mid));
    report($sformatf("band 0: cal_err, vctrl %.3f V, ring %.1f MHz before the loop opened and vmid was preset %0d cycles after closing",
                     v_closed, f_closed * 1e-6, open_at));

    // back to the band search
    relock("band search again", got);
    if (!got) return;
    read(AddrStatus, data);
    check(!data[StatusCalErr] && data[StatusLock], $sformatf("after the band search: STATUS %08h",
                                                              data));
    scenario_done("calibration that cannot succeed: cal_err, no lock");
  endtask

  task automatic scenario_temperature();
    logic [31:0] data;
    bit got, pass;
    int drift_model, drops = 0, ramp = 40000, b;
    real target = target_of(int'(logic_core.ratio));
    real v_cold, v_hot, v_low = 10.0, v_high = -10.0;
    start_figures();
    drift_model = int'($ceil(drift_range() * 4096.0));
    if (drift_model > 1023) drift_model = 1023;
    // judge the band at -40 C; no simulation time passes
    temp = -40.0;
    b = calibrated_band(target, drift_model);
    pass = window_passes(b, target, drift_model);
    temp = corner_temp;
    report($sformatf("temperature: the model's ring drifts %.1f %% over -40 to 125 C (DRIFT %0d); band %0d %s the window check with it",
                     drift_range() * 100.0, drift_model, b, pass ? string'("passes") : string'("fails")));

    // calibrate at -40 C with DRIFT set to the model's own drift; the temperature steps only
    // once the loop is open
    write(AddrDrift, 32'(drift_model));
    recalibrate();
    while (lock || pfd_en) @(posedge ref_clk);
    temp = -40.0;
    wait_close(limit, got);
    wait_cycles(LockCycles + 2000);
    read(AddrStatus, data);
    check(data[StatusCalErr] == !pass && data[StatusLock] == pass,
          $sformatf("-40 C, DRIFT %0d: STATUS %08h", drift_model, data));
    report($sformatf("-40 C, DRIFT %0d: band %0d, cal_err %0d, lock %0d", drift_model, band_q,
                     data[StatusCalErr], data[StatusLock]));

    // calibrate at -40 C with DRIFT at its reset value, then warm to 125 C while locked
    write(AddrDrift, 32'(DriftReset));
    relock("-40 C, DRIFT 123", got);
    if (!got) return;
    check(band_expected(int'(logic_core.ratio)), $sformatf("-40 C: band %0d, not the one the calibration picks",
                                                           band_q));
    v_cold = model.lpf.vctrl;
    for (int k = 1; k <= ramp; k++) begin
      @(posedge ref_clk);
      temp = -40.0 + 165.0 * real'(k) / real'(ramp);
      if (!lock) drops++;
      if (model.lpf.vctrl < v_low) v_low = model.lpf.vctrl;
      if (model.lpf.vctrl > v_high) v_high = model.lpf.vctrl;
    end
    hold(1024, "125 C");
    v_hot = model.lpf.vctrl;
    check(drops == 0, $sformatf("lock low for %0d cycles of the warming", drops));
    read(AddrStatus, data);
    check(data[StatusLock] && !data[StatusLost], $sformatf("125 C: STATUS %08h", data));
    report($sformatf("-40 to 125 C over %0d cycles: vctrl %.4f V to %.4f V (taps %.3f to %.3f V)",
                     ramp, v_cold, v_hot, tap_lo * vdd, tap_hi * vdd));
    if (v_high > tap_hi * vdd || v_low < tap_lo * vdd)
      report("vctrl left the window between the calibration taps: the model's drift is larger than DRIFT");

    // back to the corner's temperature at the same rate, still locked
    ramp = int'(real'(ramp) * (125.0 - corner_temp) / 165.0);
    drops = 0;
    for (int k = 1; k <= ramp; k++) begin
      @(posedge ref_clk);
      temp = 125.0 - (125.0 - corner_temp) * real'(k) / real'(ramp);
      if (!lock) drops++;
    end
    temp = corner_temp;
    check(drops == 0, $sformatf("lock low for %0d cycles of the return to %.0f C", drops, corner_temp));
    report($sformatf("125 to %.0f C over %0d cycles: lock held, vctrl %.4f V", corner_temp, ramp,
                     model.lpf.vctrl));
    scenario_done("calibration at -40 C and warming to 125 C while locked");
  endtask

  // Reset, write RATIO and DRIFT in the bias wait and follow the calibration to its end: the
  // bands counted at vlo, then lock, or cal_err with the loop closed.
  task automatic calibrate_at(input int ratio, input int drift, input string what);
    real target = target_of(ratio);
    int nearest = nearest_band(target);
    int expected = calibrated_band(target, drift);
    bit passes = window_passes(expected, target, drift);
    int waited = 0, highs = 0;
    bit low_before = 1'b0, err_early = 1'b0, got;
    string counted = "", wanted;
    logic [31:0] data;

    wanted = (expected == nearest) ? $sformatf(" %0d", nearest)
                                   : $sformatf(" %0d %0d", nearest, expected);
    report($sformatf("%s: N %.4f, margin %.2f %% (DRIFT %0d), the target %.2f %% inside the %s edge of band %0d, nearest at vmid; band %0d %s",
                     what, real'(ratio) / 256.0, real'(drift + 21) / 40.96, drift,
                     above_low(nearest, target, drift)
                       ? (1.0 - target / ring_frequency(nearest, tap_hi * vdd)) * 100.0
                       : (target / ring_frequency(nearest, tap_lo * vdd) - 1.0) * 100.0,
                     above_low(nearest, target, drift) ? string'("top") : string'("bottom"),
                     nearest, expected, passes ? string'("passes") : string'("fails too")));
    check(expected != nearest, $sformatf("%s: band %0d, nearest at vmid, passes: no neighbour case",
                                         what, nearest));

    // reset, then write RATIO and DRIFT in the bias wait
    rst_n = 1'b0;
    watching = 1'b0;
    model.lpf.vctrl = 0.0;
    model.lpf.vc1 = 0.0;
    repeat (4) @(posedge ref_clk);
    @(negedge ref_clk);
    rst_n = 1'b1;
    model.power_up();
    watching = 1'b1;
    cycle = 0;
    write(AddrRatio, 32'(ratio));
    write(AddrDrift, 32'(drift));

    // follow the calibration to the close
    while (!pfd_en && waited < limit) begin
      @(posedge ref_clk);
      waited++;
      if (pre_lo && !low_before) counted = {counted, $sformatf(" %0d", band_q)};
      if (logic_core.cal_err && pre_lo) err_early = 1'b1;
      low_before = pre_lo;
    end
    check(pfd_en, $sformatf("%s: the loop never closed", what));
    check(counted == wanted, $sformatf("%s: bands%s counted at vlo, not%s", what, counted,
                                       wanted));
    check(!err_early, $sformatf("%s: cal_err set before the neighbour was counted", what));
    check(int'(band_q) == expected, $sformatf("%s: closed in band %0d, not %0d", what, band_q,
                                              expected));
    check_counts(expected, ratio, what);
    check(int'(trim_q) == trim_from_counts(int'(logic_core.count_lo), int'(logic_core.count_hi),
                                           count_ratio(ratio), ratio),
          $sformatf("%s: trim %0d not from the counts", what, trim_q));

    // wait for lock, or for cal_err with the loop closed and lock low
    if (passes) begin
      wait_lock(AcquireLimit, got, waited);
      check(got, $sformatf("%s: no lock in band %0d", what, band_q));
      if (!got) return;
      read(AddrStatus, data);
      check(!data[StatusCalErr], $sformatf("%s: STATUS %08h at lock", what, data));
      report($sformatf("%s: lock %0d cycles after closing in band %0d, trim %0d, vctrl %.4f V, lock at cycle %0d",
                       what, waited, band_q, trim_q, model.lpf.vctrl, cycle));
      hold(512, what);
    end else begin
      repeat (LockCycles + 2000) begin
        @(posedge ref_clk);
        if (lock) highs++;
      end
      read(AddrStatus, data);
      check(data[StatusCalErr] && !data[StatusLock] && highs == 0,
            $sformatf("%s: STATUS %08h, lock high %0d cycles", what, data, highs));
      check(holding_band(target, drift) < 0, $sformatf("%s: cal_err, but band %0d holds the target",
                                                      what, holding_band(target, drift)));
      report($sformatf("%s: cal_err with the loop closed in band %0d, trim %0d, lock low",
                       what, band_q, trim_q));
    end
  endtask

  // The first ratio and DRIFT on the model's curves where the band nearest at vmid misses the
  // window on one side and the next band holds the target: bands counted in order, lock in the
  // next band without cal_err.
  task automatic scenario_neighbour();
    int ratio, drift;
    start_figures();
    if (!find_neighbour_case(1'b1, ratio, drift)) begin
      report($sformatf("neighbour band: no ratio of 8..16 at DRIFT %0d to 1023 where the nearest band misses the window and the next band holds the target on these curves",
                       DriftReset));
      scenario_done("neighbour band: no case on these curves");
      return;
    end
    calibrate_at(ratio, drift, "neighbour band");
    check(checked >= 500, "neighbour band: too few periods checked");
    scenario_done("nearest band misses the window, the next band locks without cal_err");
  endtask

  // Every eighth of 8..16 where the second parameter file's nearest band misses the window at
  // the reset DRIFT: the neighbour locks, or where it misses too, cal_err in the neighbour.
  task automatic scenario_second_file(input string file);
    int cases = 0;
    start_figures();
    f_lock = 0.0;
    kvco = 0.0;
    v_lock = 0.0;
    pump_gain = 0.0;
    load(file);
    report($sformatf("parameters from %s: vdd %.2f V, %.0f C; keys it does not set keep the first file's values",
                     file, vdd, temp));
    for (int code = 2048; code <= 4096; code += 32)
      if (calibrated_band(target_of(code), DriftReset) != nearest_band(target_of(code))) begin
        calibrate_at(code, DriftReset, $sformatf("RATIO %0d", code));
        cases++;
      end
    check(cases > 0, $sformatf("%s: no ratio where the nearest band misses the window", file));
    report($sformatf("%0d ratios where the nearest band misses", cases));
    scenario_done($sformatf("neighbour band at every ratio of %s where the nearest misses", file));
  endtask

  // The first ratio and DRIFT on the model's curves where the nearest band misses the window on
  // one side and no band holds the target, so cal_err is set in the next band. A ratio near the
  // middle of that band's window must then pass the recheck, clear cal_err and bring lock within
  // RecheckLock cycles, with the loop kept closed in the same band.
  task automatic scenario_recheck();
    int Drift, start_ratio;
    real margin;
    real low, high;
    int ratio, waited = 0, presets = 0, band_before;
    bit got;
    logic [31:0] data;
    start_figures();
    if (!find_neighbour_case(1'b0, start_ratio, Drift)) begin
      report($sformatf("recheck: no ratio of 8..16 at DRIFT %0d to 1023 where the nearest band misses the window, no band holds the target and the next band's window is open on these curves",
                       DriftReset));
      scenario_done("recheck: no case on these curves");
      return;
    end
    margin = real'(Drift + 21) / 4096.0;
    calibrate_at(start_ratio, Drift, "recheck, cal_err in the neighbour band");
    band_before = int'(band_q);
    read(AddrStatus, data);
    check(data[StatusCalErr] && !data[StatusLock], $sformatf("recheck: STATUS %08h before", data));

    // the ratio at the geometric middle of the window, inside it by the margin
    low = ring_frequency(band_before, tap_lo * vdd) * (1.0 + margin);
    high = ring_frequency(band_before, tap_hi * vdd) * (1.0 - margin);
    ratio = recheck_ratio(band_before, Drift);
    check(window_passes(band_before, target_of(ratio), Drift),
          $sformatf("recheck: RATIO %0d not inside band %0d's window", ratio, band_before));
    report($sformatf("recheck: RATIO %0d (%.2f MHz) written, band %0d holds %.2f to %.2f MHz with the margin",
                     ratio, target_of(ratio) * 1e-6, band_before, low * 1e-6, high * 1e-6));

    // lock within RecheckLock cycles of the write, in the same band
    write(AddrRatio, 32'(ratio));
    while (!lock && waited < RecheckLock) begin
      @(posedge ref_clk);
      waited++;
      if (pre_mid || pre_lo || pre_hi || !pfd_en) presets++;
    end
    got = lock;
    read(AddrStatus, data);
    check(got, $sformatf("recheck: no lock %0d cycles after the write, STATUS %08h", waited, data));
    check(!data[StatusCalErr], $sformatf("recheck: cal_err still set, STATUS %08h", data));
    check(presets == 0 && int'(band_q) == band_before,
          $sformatf("recheck: loop opened for %0d cycles, band %0d -> %0d", presets, band_before,
                    band_q));
    if (got) begin
      report($sformatf("recheck: cal_err cleared and lock %0d cycles after the write, band %0d, trim %0d",
                       waited, band_q, trim_q));
      hold(512, "recheck");
    end
    write(AddrDrift, 32'(DriftReset));
    scenario_done("a passing RATIO recheck clears cal_err and lock rises");
  endtask

  // step the feedback phase: every later ring edge, and so fb, moves by a number of ref periods
  task automatic phase_hit(input real periods);
    model.delay_ring(periods / f_ref);
  endtask

  // outcomes a phase hit must have
  localparam int HitHeld = 0;
  localparam int HitLost = 1;
  localparam int HitEither = 2;

  // Hit the locked loop's feedback phase and follow it. Within HitSettle cycles lock must
  // fall with STATUS.lost set, or the phase error must be back under 250 ps with lock held. A
  // hit of a whole period or more is a cycle slip and must clear lock; one under half a
  // period must be corrected with lock held; half a period may go either way.
  task automatic hit_locked(input real periods, input int expected);
    string what = $sformatf("phase hit of %.2f reference periods", periods);
    int start, lock_off = -1, last_bad = -1, waited;
    real e, peak = 0.0;
    bit got;
    logic [31:0] data;
    write(AddrStatus, 32'h2);
    read(AddrStatus, data);
    check(data[StatusLock] && !data[StatusLost], $sformatf("%s: STATUS %08h before", what, data));
    @(posedge ref_clk);
    start = cycle;
    disturbed = 1'b1;
    phase_hit(periods);
    while (cycle - start < 20 * HitSettle) begin
      @(posedge fb);
      if (!lock) begin
        lock_off = cycle - start;
        break;
      end
      e = phase_error();
      if (magnitude(e) > peak) peak = magnitude(e);
      if (magnitude(e) > ErrorLimit) last_bad = cycle - start;
      if (cycle - start >= HitSettle) disturbed = 1'b0;
    end
    disturbed = 1'b0;
    read(AddrStatus, data);
    check(expected == HitEither || (lock_off >= 0) == (expected == HitLost),
          $sformatf("%s: lock %s", what, (lock_off >= 0) ? string'("fell") : string'("held")));
    if (lock_off >= 0) begin
      check(lock_off <= HitSettle, $sformatf("%s: lock fell %0d cycles after", what, lock_off));
      check(last_bad < 0 || last_bad <= HitSettle,
            $sformatf("%s: lock high with |e| over 250 ps %0d cycles after", what, last_bad));
      check(data[StatusLost], $sformatf("%s: lock fell with STATUS %08h", what, data));
      wait_lock(limit, got, waited);
      check(got, $sformatf("%s: no lock again in %0d cycles", what, limit));
      read(AddrStatus, data);
      check(data[StatusLost] && data[StatusLock] && band_expected(int'(logic_core.ratio)),
            $sformatf("%s: STATUS %08h, band %0d after relock", what, data, band_q));
      report($sformatf("%s: lock fell %0d cycles after (peak |e| before %.2f ns), STATUS.lost set, relock %0d cycles later in band %0d",
                       what, lock_off, peak * 1e9, waited, band_q));
    end else begin
      check(last_bad <= HitSettle,
            $sformatf("%s: lock high with |e| over 250 ps %0d cycles after", what, last_bad));
      check(data[StatusLock] && !data[StatusLost], $sformatf("%s: STATUS %08h, lock held", what,
                                                             data));
      report($sformatf("%s: lock held, peak |e| %.2f ns, under 250 ps from %0d cycles after",
                       what, peak * 1e9, last_bad + 1));
    end
    write(AddrStatus, 32'h2);
    hold(512, {what, ", after"});
  endtask

  task automatic scenario_phase_hits();
    bit got;
    start_figures();
    report("phase hits while locked at 798 MHz");
    write(AddrRatio, 32'd4086);
    wait_cycles(100);
    relock("phase hits, N 15 + 246/256", got);
    if (!got) return;
    hit_locked(0.25, HitHeld);
    hit_locked(0.5, HitEither);
    hit_locked(1.0, HitLost);
    hit_locked(1.5, HitLost);
    scenario_done("phase hits of 0.25, 0.5, 1.0 and 1.5 reference periods while locked");
  endtask

  // Change the ratio by 9 % inside one band's window, up and back down, from the lowest ratio
  // that a band holds together with 1.09 times it, each with 0.5 % to spare for the counts.
  // Where no window is wide enough for that at the reset DRIFT, DRIFT is lowered to the
  // largest value that allows it. The band is given by manual band, so that the search cannot
  // pick its neighbour.
  task automatic scenario_ratio_window();
    int low = 0, high = 0, b = 0, outcome, drift, waited;
    bit got;
    start_figures();
    for (drift = DriftReset; drift >= 0 && low == 0; drift--)
      for (b = 0; b < 16 && low == 0; b++) begin
        int r = int'($ceil(ring_frequency(b, tap_lo * vdd) * (1.0 + real'(drift + 21) / 4096.0)
                           * 1.005 / f_ref * 256.0));
        int r_up = int'(real'(r) * 1.09);
        if (r >= 2048 && r_up <= 4096 && window_passes(b, target_of(r), drift)
            && window_passes(b, target_of(r_up) * 1.005, drift)) begin
          low = r;
          high = r_up;
        end
      end
    drift++;
    b--;
    check(low != 0, "no band holds a change of 9 % inside its window");
    if (low == 0) return;
    report($sformatf("9 %% inside band %0d's window at DRIFT %0d (margin %.2f %%): RATIO %0d and %0d (%.2f and %.2f MHz)",
                     b, drift, real'(drift + 21) / 40.96, low, high, target_of(low) * 1e-6,
                     target_of(high) * 1e-6));
    write(AddrDrift, 32'(drift));
    write(AddrRatio, 32'(low));
    wait_cycles(100);
    recalibrate(CtrlManualBand | 32'(b));
    wait_cycles(16);
    wait_lock(limit, got, waited);
    check(got && int'(band_q) == b, $sformatf("9 %% change: no lock in band %0d (band %0d)", b,
                                              band_q));
    if (!got) return;
    change_ratio(high, "9 % up inside the window", outcome, drift);
    check(outcome == Kept, "a 9 % change inside the window must keep lock");
    change_ratio(low, "9 % down inside the window", outcome, drift);
    check(outcome == Kept, "a 9 % change inside the window must keep lock");
    write(AddrDrift, 32'(DriftReset));
    write(AddrCtrl, 32'd0);
    scenario_done("RATIO changes of 9 % inside one band's window, up and down");
  endtask

  initial begin
    if (!$value$plusargs("params=%s", path)) $fatal(1, "cold: give +params=FILE");
    load(path);
    corner_temp = temp;
    void'($value$plusargs("limit=%d", limit));

    scenario_cold();
    scenario_spread();
    scenario_rewrites();
    scenario_bad_writes();
    scenario_ratio_changes();
    scenario_loss();
    scenario_rails();
    scenario_acquire();
    scenario_cal_fail();
    scenario_temperature();
    scenario_neighbour();
    scenario_recheck();
    scenario_phase_hits();
    scenario_ratio_window();
    if ($value$plusargs("second=%s", second_path)) scenario_second_file(second_path);
    else report("no +second=FILE: the neighbour band at a second corner was not run");

    check(lock_with_error == 0, $sformatf("lock or Locked with cal_err set for %0d cycles",
                                          lock_with_error));
    report($sformatf("%0d locked fb periods checked in all", checked_all));
    $fdisplay(32'h8000_0002, "cold: %0d failures", failures);
    if (failures != 0) $fatal(1, "cold: failed");
    $finish;
  end

endmodule
