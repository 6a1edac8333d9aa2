// Cold start testbench

`timescale 1ns / 1fs

module tb_cold;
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

  string path;
  int    failures = 0;
  int    limit = 200000;
  int    cycle = 0;
  int    checked = 0;
  real   worst = 0.0;
  real   e, deviation, error_peak, word, word_low, expected;
  real   word_high;

  localparam real Depth = 327.0 / 65536.0;
  localparam real Ratio = 4086.0 / 256.0;

  // The code keeps 8 of the phase's 24 bits, so a period may miss W T by up to one step
  // without any fault; while the loop tracks the profile its own correction adds a few
  // hundredths of a step to the period measured against the ring's mean period.
  localparam real SpreadAllowance = 0.1;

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
    check(!pslverr, $sformatf("write to %02h refused", address));
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
  endtask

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

  function automatic void check(bit ok, string what);
    if (!ok) begin
      failures++;
      $fdisplay(32'h8000_0002, "cold: FAIL %s", what);
    end
  endfunction

  function automatic real phase_error();
    real earlier, later;
    earlier = model.t_fb_rise - model.t_ref_rise;
    later = model.t_fb_rise - model.t_ref_next;
    return (magnitude(earlier) <= magnitude(later)) ? earlier : later;
  endfunction

  initial begin
    if (!$value$plusargs("params=%s", path)) $fatal(1, "cold: give +params=FILE");
    load(path);
    void'($value$plusargs("limit=%d", limit));
    model.lpf.vctrl = 0.0;
    model.lpf.vc1 = 0.0;
    $fdisplay(32'h8000_0002, "cold: reset, registers at their reset values (N 15 + 246/256)");
    repeat (4) @(posedge ref_clk);
    @(negedge ref_clk);
    rst_n = 1'b1;

    // wait for lock, reporting the sequencer's band and trim as they change
    fork
      begin
        logic [3:0] band_seen;
        band_seen = band_q;
        while (!lock && cycle < limit) begin
          @(posedge ref_clk);
          cycle++;
          if (band_q != band_seen || cycle % 20000 == 0)
            $fdisplay(32'h8000_0002, "cold: cycle %0d, band %0d, trim %0d, vctrl %.4f V, pfd_en %0d",
                      cycle, band_q, trim_q, model.lpf.vctrl, pfd_en);
          band_seen = band_q;
        end
      end
    join
    check(lock, $sformatf("no lock in %0d reference cycles", limit));
    $fdisplay(32'h8000_0002, "cold: lock at cycle %0d (%.1f us), band %0d, trim %0d, vctrl %.4f V",
              cycle, model.t * 1e6, band_q, trim_q, model.lpf.vctrl);

    // hold lock: every fb period W T within one step, errors within 250 ps
    @(posedge fb);
    error_peak = 0.0;
    repeat (512) begin
      @(posedge fb);
      e = phase_error();
      if (magnitude(e) > error_peak) error_peak = magnitude(e);
      deviation = (model.t_fb_rise - model.t_fb_before - 4086.0 / 256.0 * model.fb_ring_period)
                  / (model.fb_ring_period / 256.0);
      if (magnitude(deviation) > magnitude(worst)) worst = deviation;
      checked++;
      check(magnitude(deviation) <= 1.0, $sformatf("fb period off W T by %.3f steps", deviation));
      check(magnitude(e) <= 250e-12, $sformatf("phase error %.1f ps after lock", e * 1e12));
      check(lock, "lock dropped");
    end
    $fdisplay(32'h8000_0002, "cold: %0d periods after lock, worst %.3f steps, peak |e| %.1f ps",
              checked, worst, error_peak * 1e12);
    $fdisplay(32'h8000_0002, "cold: scenario done: cold start to lock at N 15 + 246/256");

    // spread on, 0.499 % down over 1,588 cycles; four periods after the profile starts
    $fdisplay(32'h8000_0002, "cold: spread on, depth 327, half-period 794");
    apb_write(8'h04, 32'(1) | (32'(327) << 4) | (32'(794) << 16));
    repeat (40) @(posedge ref_clk);
    checked = 0;
    worst = 0.0;
    error_peak = 0.0;
    word_low = 16.0;
    word_high = 0.0;
    @(posedge fb);
    repeat (4 * 1588) begin
      @(posedge fb);
      e = phase_error();
      word = step_word();
      if (magnitude(e) > error_peak) error_peak = magnitude(e);
      if (word < word_low) word_low = word;
      if (word > word_high) word_high = word;
      expected = word * model.fb_ring_period;
      deviation = (model.t_fb_rise - model.t_fb_before - expected) / (model.fb_ring_period / 256.0);
      if (magnitude(deviation) > magnitude(worst)) worst = deviation;
      checked++;
      check(magnitude(deviation) <= 1.0 + SpreadAllowance,
            $sformatf("spread: fb period off W T by %.3f steps", deviation));
      check(word >= Ratio * (1.0 - Depth) - 1.0 / 16777216.0 && word <= Ratio,
            $sformatf("spread: delta %.5f outside 0..D", 1.0 - word / Ratio));
      check(word >= 7.96, $sformatf("spread: W %.5f below 7.96", word));
      check(magnitude(e) <= 250e-12, $sformatf("spread: phase error %.1f ps", e * 1e12));
      check(lock, "spread: lock dropped");
    end
    check(word_low <= Ratio * (1.0 - 0.99 * Depth), $sformatf("spread: W never fell below %.5f", word_low));
    check(word_high == Ratio, $sformatf("spread: W never returned to N (%.5f)", word_high));
    $fdisplay(32'h8000_0002, "cold: spread, %0d periods, worst %.3f steps, peak |e| %.1f ps, least W %.5f (delta %.4f %%)",
              checked, worst, error_peak * 1e12, word_low, (1.0 - word_low / Ratio) * 100.0);
    $fdisplay(32'h8000_0002, "cold: scenario done: spread on at N 15 + 246/256 for four modulation periods");
    $fdisplay(32'h8000_0002, "cold: %0d failures", failures);
    if (failures != 0) $fatal(1, "cold: failed");
    $finish;
  end

endmodule
