// Closed-loop model testbench

`timescale 1ns / 1fs

module tb_model;
  import huespan_model_pkg::*;

  logic        ref_clk, fb;
  logic        rst_n = 1'b0;
  logic        loop_open = 1'b1;
  logic [12:0] ratio_code;
  logic [3:0]  band_in;
  logic [4:0]  trim_in;
  logic [7:0]  code_in;
  logic [4:0]  m;
  logic        ms;
  logic [7:0]  sel;
  logic        tsel;
  logic [31:0] w;
  logic [3:0]  band_q;
  logic [4:0]  trim_q;
  logic        pfd_en, lpf_set, lpf_setb, obuf_en, bias_pd;
  logic        preset_allowed = 1'b1;

  huespan_loop_logic logic_core (
    .ref_clk, .rst_n, .loop_open, .ratio(ratio_code), .band_in, .trim_in, .code_in,
    .m, .ms, .sel, .tsel, .w, .band(band_q), .trim(trim_q),
    .pfd_en, .lpf_set, .lpf_setb, .obuf_en, .bias_pd
  );

  huespan_analog_model model (
    .ref_clk, .fb, .band(band_q), .trim(trim_q),
    .pre_mid(lpf_set && preset_allowed), .pre_lo(1'b0), .pre_hi(1'b0),
    .pfd_en, .obuf_en, .bias_pd, .m, .ms, .sel, .tsel, .w
  );

  string mode, path, table_path;
  int    failures = 0;
  real   errors[$];
  real   deviation_worst = 0.0;
  int    periods_checked = 0;
  real   w_low = 1.0e9;
  bit    locked = 1'b0;

  function automatic void check(bit ok, string what);
    if (!ok) begin
      failures++;
      $fdisplay(32'h8000_0002, "model: FAIL %s", what);
    end
  endfunction

  // phase error of this fb rise against the nearest reference rise
  function automatic real phase_error();
    real earlier, later;
    earlier = model.t_fb_rise - model.t_ref_rise;
    later = model.t_fb_rise - model.t_ref_next;
    return (magnitude(earlier) <= magnitude(later)) ? earlier : later;
  endfunction

  // fb period against W T, in steps of T/256, with T the ring's mean period over it
  function automatic real period_deviation(real word);
    real period, ring;
    period = model.t_fb_rise - model.t_fb_before;
    ring = model.fb_ring_period;
    return (period - word * ring) / (ring / 256.0);
  endfunction

  // record one closed-loop cycle; once 17 errors in a row lie within 250 ps the loop counts
  // as locked, and every later period is checked
  task automatic record_cycle(real word);
    real e, deviation, measured;
    e = phase_error();
    errors.push_back(e);
    if (!locked && errors.size() > 16) begin
      locked = 1'b1;
      for (int k = 1; k <= 17; k++)
        if (magnitude(errors[errors.size() - k]) > 250e-12) locked = 1'b0;
    end
    if (!locked) return;
    deviation = period_deviation(word);
    measured = (model.t_fb_rise - model.t_fb_before) / model.fb_ring_period;
    periods_checked++;
    if (magnitude(deviation) > magnitude(deviation_worst)) deviation_worst = deviation;
    if (measured < w_low) w_low = measured;
    check(magnitude(deviation) <= 1.0, $sformatf("cycle %0d: fb period off W T by %.3f steps",
                                            errors.size() - 1, deviation));
    check(measured >= 7.96, $sformatf("cycle %0d: W %.4f below 7.96", errors.size() - 1, measured));
  endtask

  // reset the logic, then keep the loop open for the given reference cycles
  task automatic start(int open);
    ratio_code = 13'(int'(ratio * 256.0));
    band_in = 4'(band_preset);
    trim_in = 5'(trim_preset);
    code_in = 8'(code_preset);
    loop_open = 1'b1;
    rst_n = 1'b0;
    repeat (2) @(posedge ref_clk);
    @(negedge ref_clk);
    rst_n = 1'b1;
    repeat (open) @(posedge ref_clk);
  endtask

  // close the loop at a ref fall; the PFD starts a cycle later
  task automatic close_loop();
    @(negedge ref_clk);
    loop_open = 1'b0;
    @(posedge pfd_en);
  endtask

  // step: fb late by step at the first edge the PFD sees, vctrl and C1 at v_start
  task automatic run_step();
    preset_allowed = 1'b0;
    model.lpf.vctrl = v_start;
    model.lpf.vc1 = v_start;
    start(open_cycles + 3);
    @(posedge fb);
    model.delay_ring(step - phase_error());
    close_loop();
    while (errors.size() < cycles) begin
      @(posedge fb);
      record_cycle(ratio);
    end
    foreach (errors[k]) $display("%.6e", errors[k]);
  endtask

  // lock: vctrl preset to vmid while the loop is open, then closed at whatever phase
  task automatic run_lock();
    start(open_cycles + 20);
    check(magnitude(model.lpf.vctrl - tap_mid * vdd) < 1e-3,
          $sformatf("preset left vctrl at %.4f V", model.lpf.vctrl));
    close_loop();
    while (errors.size() < cycles) begin
      @(posedge fb);
      record_cycle(ratio);
    end
  endtask

  function automatic void settle_report(string name);
    real peak, mean;
    peak = 0.0;
    mean = 0.0;
    for (int k = errors.size() - 16; k < errors.size(); k++) begin
      if (magnitude(errors[k]) > peak) peak = magnitude(errors[k]);
      mean += errors[k] / 16.0;
    end
    $fdisplay(32'h8000_0002, "model: %s: e(0) %.1f ps, mean of the last 16 %.1f ps, peak |e| %.1f ps",
              name, errors[0] * 1e12, mean * 1e12, peak * 1e12);
    $fdisplay(32'h8000_0002, "model: %s: %0d periods checked, worst %.3f steps, least W %.4f, vctrl %.4f V",
              name, periods_checked, deviation_worst, w_low, model.lpf.vctrl);
  endfunction

  initial begin
    if (!$value$plusargs("params=%s", path)) $fatal(1, "model: give +params=FILE");
    if (!$value$plusargs("mode=%s", mode)) mode = "step";
    load(path);
    void'($value$plusargs("cycles=%d", cycles));
    if ($value$plusargs("table=%s", table_path)) load_edge_table(table_path);
    $fdisplay(32'h8000_0002, "model: %s from %s, N %.6f, band %0d, trim %0d", mode, path, ratio,
              band_preset,
              trim_preset);

    case (mode)
      "step": begin
        run_step();
        settle_report("step");
        if ($test$plusargs("check")) begin
          for (int k = errors.size() - 16; k < errors.size(); k++)
            check(magnitude(errors[k]) <= 0.05 * magnitude(step),
                  $sformatf("cycle %0d: %.1f ps, over 5 %% of the step", k, errors[k] * 1e12));
          check(periods_checked >= 16, "fewer than 16 periods checked");
          check(magnitude(errors[0] - step) < 1e-12, $sformatf("e(0) %.2f ps, not the step", errors[0] * 1e12));
        end
      end
      "lock": begin
        run_lock();
        settle_report("lock");
        check(periods_checked >= 16, "fewer than 16 periods checked: no lock");
        for (int k = errors.size() - 16; k < errors.size(); k++)
          check(magnitude(errors[k]) <= 100e-12,
                $sformatf("cycle %0d: %.1f ps, over 100 ps", k, errors[k] * 1e12));
      end
      default: $fatal(1, "model: no mode %s", mode);
    endcase

    $fdisplay(32'h8000_0002, "model: %s: %0d failures", mode, failures);
    if (failures != 0) $fatal(1, "model: %s failed", mode);
    $finish;
  end

endmodule
