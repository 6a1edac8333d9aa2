// Block model testbench

`timescale 1ns / 1fs

module tb_blocks;
  import huespan_model_pkg::*;

  logic [3:0]  band = 4'd13;
  logic        bias_pd = 1'b0;
  logic        pre_mid = 1'b0;
  logic        pfd_en = 1'b1;
  logic [4:0]  trim = 5'd11;
  logic [4:0]  m = 5'd8;
  logic        ms = 1'b0;
  logic [7:0]  code = '0;
  logic [7:0]  sel;
  logic        tsel;
  logic [31:0] w;

  huespan_vco_model vco (.band, .bias_pd);
  huespan_lpf_model lpf (.pre_mid, .pre_lo(1'b0), .pre_hi(1'b0));
  huespan_pfd_model pfd (.en(pfd_en));
  huespan_cp_model  cp  (.trim, .bias_pd);
  huespan_div_model div (.m, .ms);
  huespan_pi_model  pi  (.sel, .tsel, .w);
  huespan_decoder   decoder (.code, .sel, .tsel, .w);

  int failures = 0;
  int checks = 0;

  function automatic void expect_near(string what, real got, real want, real tolerance);
    checks++;
    if (magnitude(got - want) <= tolerance) return;
    failures++;
    $display("blocks: FAIL %s: %g, expected %g", what, got, want);
  endfunction

  // filter: step response of Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R Cs)) to a current I
  function automatic real filter_step(real i, real time_s);
    real c_total, c_series;
    if (time_s <= 0.0) return 0.0;
    c_total = c1 + c2;
    c_series = c1 * c2 / c_total;
    return i * (time_s / c_total + r * (c1 / c_total) ** 2 * (1.0 - $exp(-time_s / (r * c_series))));
  endfunction

  task automatic test_lpf();
    real i, width, v0, vctrl_h, vc1_h, area, sum, dt, level;
    real times[5] = '{0.2e-9, 1e-9, 14e-9, 60e-9, 2e-6};
    $display("blocks: lpf, a 42 uA packet of 1 ns from rest against the impedance's step response");
    r = 12e3; c1 = 55e-12; c2 = 1.1e-12;
    i = 42e-6;
    width = 1e-9;
    v0 = 0.9;
    foreach (times[k]) begin
      lpf.vctrl = v0;
      lpf.vc1 = v0;
      if (times[k] <= width) lpf.advance(times[k], i);
      else begin
        lpf.advance(width, i);
        lpf.advance(times[k] - width, 0.0);
      end
      expect_near($sformatf("vctrl %g s after the packet starts", times[k]), lpf.vctrl,
                  v0 + filter_step(i, times[k]) - filter_step(i, times[k] - width), 1e-9);
    end
    expect_near("vctrl settles to Q / (C1 + C2)", lpf.vctrl, v0 + i * width / (c1 + c2), 1e-7);

    // integral of vctrl against a fine sum
    lpf.vctrl = 0.95;
    lpf.vc1 = 0.9;
    lpf.response(30e-9, -20e-6, vctrl_h, vc1_h, area);
    sum = 0.0;
    dt = 1e-12;
    for (int k = 0; k < 30000; k++) begin
      lpf.response((k + 0.5) * dt, -20e-6, vctrl_h, vc1_h, level);
      sum += vctrl_h * dt;
    end
    expect_near("integral of vctrl over 30 ns", area, sum, 1e-17);

    $display("blocks: lpf, preset to vmid");
    pre_mid = 1'b1;
    #1;
    tau_preset = 20e-9;
    lpf.vctrl = 0.6;
    lpf.vc1 = 1.2;
    lpf.advance(60e-9, 42e-6);
    expect_near("vctrl 3 tau after the preset", lpf.vctrl, 0.9 - 0.3 * $exp(-3.0), 1e-9);
    expect_near("C1 3 tau after the preset", lpf.vc1, 0.9 + 0.3 * $exp(-3.0), 1e-9);
    pre_mid = 1'b0;
    #1;
  endtask

  task automatic test_vco();
    longint start;
    $display("blocks: vco, band 13 line through 798.05 MHz at 0.9231 V, 287.42 MHz/V");
    temp = 27.0;
    vdd = 1.8;
    vco_tc_band[13] = -9.1e-4;
    vco_push = 0.0;
    vco_vref = 0.9;
    vco_kv[13] = 287.42e6;
    vco_f0[13] = 798.046875e6 + 287.42e6 * (0.9 - 0.9231);
    expect_near("f at 0.9231 V", vco.frequency(0.9231), 798.046875e6, 1.0);
    expect_near("f at 1.0231 V", vco.frequency(1.0231), 798.046875e6 + 28.742e6, 1.0);
    expect_near("f at 0.8231 V", vco.frequency(0.8231), 798.046875e6 - 28.742e6, 1.0);
    vco.theta = 0.0;
    vco.advance(10e-9, 0.9231 * 10e-9);
    expect_near("cycles in 10 ns", vco.theta, 7.98046875, 1e-9);

    $display("blocks: vco, square term: -200 MHz/V^2 about 0.9 V");
    vco_k2[13] = -200e6;
    expect_near("f at 1.1 V", vco.frequency(1.1), vco_f0[13] + 287.42e6 * 0.2 - 200e6 * 0.04, 1.0);
    expect_near("f at 0.7 V", vco.frequency(0.7), vco_f0[13] - 287.42e6 * 0.2 - 200e6 * 0.04, 1.0);
    vco.theta = 0.0;
    vco.advance(10e-9, 1.1 * 10e-9);
    expect_near("cycles in 10 ns at 1.1 V", vco.theta, vco.frequency(1.1) * 10e-9, 1e-9);
    vco.theta = 0.0;
    vco_k2[13] = 0.0;

    $display("blocks: vco, eight phases");
    start = vco.edge_count;
    for (int k = 1; k <= 16; k++)
      expect_near($sformatf("phase index of edge %0d", k), real'(vco.take_edge()), real'((start + longint'(k)) % 8), 0.0);

    $display("blocks: vco, drift and pushing");
    temp = 125.0;
    expect_near("f at 125 C", vco.frequency(0.9231), 798.046875e6 * (1.0 - 9.1e-4 * 98.0), 1.0);
    temp = 27.0;
    vco_push = 50e6;
    vdd = 1.89;
    expect_near("f at 1.89 V", vco.frequency(0.9231), 798.046875e6 + 4.5e6, 1.0);
    vdd = 1.8;
    vco_push = 0.0;
    bias_pd = 1'b1;
    #1;
    expect_near("f with the bias off", vco.frequency(0.9231), 0.0, 0.0);
    bias_pd = 1'b0;
    #1;

    $display("blocks: vco, measured curve 100, 300, 400, 700 MHz at 0, 0.5, 1.0, 1.8 V");
    vco_points = 4;
    vco_v[0] = 0.0;
    vco_v[1] = 0.5;
    vco_v[2] = 1.0;
    vco_v[3] = 1.8;
    vco_f[13][0] = 100e6;
    vco_f[13][1] = 300e6;
    vco_f[13][2] = 400e6;
    vco_f[13][3] = 700e6;
    vco_tc_band[13] = 0.0;
    expect_near("f at 0 V", vco.frequency(0.0), 100e6, 1.0);
    expect_near("f at 0.25 V", vco.frequency(0.25), 200e6, 1.0);
    expect_near("f at 0.5 V", vco.frequency(0.5), 300e6, 1.0);
    expect_near("f at 0.6 V", vco.frequency(0.6), 320e6, 1.0);
    expect_near("f at 1.4 V", vco.frequency(1.4), 550e6, 1.0);
    expect_near("f held below 0 V", vco.frequency(-0.1), 100e6, 1.0);
    expect_near("f held above 1.8 V", vco.frequency(1.9), 700e6, 1.0);
    vco_tc_band[13] = 1e-3;
    temp = -40.0;
    expect_near("f at 0.6 V and -40 C, +0.1 %/C", vco.frequency(0.6), 320e6 * (1.0 - 67e-3), 1.0);
    temp = 27.0;
    vco_tc_band[13] = 0.0;

    $display("blocks: vco, band 13 on its own points 300, 400, 500 MHz at 0.6, 0.9, 1.2 V");
    vco_band_points[13] = 3;
    vco_band_v[13][0] = 0.6;
    vco_band_v[13][1] = 0.9;
    vco_band_v[13][2] = 1.2;
    vco_f[13][0] = 300e6;
    vco_f[13][1] = 400e6;
    vco_f[13][2] = 500e6;
    expect_near("f at 0.75 V", vco.frequency(0.75), 350e6, 1.0);
    expect_near("f at 1.05 V", vco.frequency(1.05), 450e6, 1.0);
    expect_near("f held below vlo", vco.frequency(0.2), 300e6, 1.0);
    expect_near("f held above vhi", vco.frequency(1.6), 500e6, 1.0);

    $display("blocks: vco, drift curve 0.98, 1 and 0.99 of 27 C at -40, 27 and 125 C");
    drift_points = 3;
    drift_t[0] = -40.0;
    drift_t[1] = 27.0;
    drift_t[2] = 125.0;
    for (int b = 0; b < 16; b++) begin
      vco_drift[b][0] = 0.98;
      vco_drift[b][1] = 1.0;
      vco_drift[b][2] = 0.99;
    end
    temp = -40.0;
    expect_near("f at 0.9 V and -40 C", vco.frequency(0.9), 392e6, 1.0);
    temp = -6.5;
    expect_near("f at 0.9 V and -6.5 C", vco.frequency(0.9), 396e6, 1.0);
    temp = 76.0;
    expect_near("f at 0.9 V and 76 C", vco.frequency(0.9), 398e6, 1.0);
    temp = 150.0;
    expect_near("f at 0.9 V held above 125 C", vco.frequency(0.9), 396e6, 1.0);
    temp = 27.0;
    expect_near("drift span of the worst band", drift_range(), 0.02, 1e-12);
    drift_points = 0;
    vco_band_points[13] = 0;
    vco_points = 0;
  endtask

  // charge into vctrl from a ref edge at 0 and an fb edge at offset
  function automatic real pump_charge(real offset);
    real t_ref, t_fb, t_end, q;
    real events[$];
    pfd.hold();
    t_ref = (offset >= 0.0) ? 0.0 : -offset;
    t_fb = (offset >= 0.0) ? offset : 0.0;
    if (t_ref <= t_fb) begin pfd.ref_edge(t_ref); end else begin pfd.fb_edge(t_fb); end
    q = cp.current(pfd.up, pfd.dn, 0.9) * magnitude(offset);
    if (t_ref <= t_fb) pfd.fb_edge(t_fb); else pfd.ref_edge(t_ref);
    t_end = pfd.t_clear;
    q += cp.current(pfd.up, pfd.dn, 0.9) * (t_end - (t_ref > t_fb ? t_ref : t_fb));
    pfd.hold();
    return q;
  endfunction

  task automatic test_pump();
    $display("blocks: pfd and cp, charge against phase offset");
    icp_unit = 2e-6;
    mismatch = 0.0;
    i_leak = 0.0;
    t_reset = 240e-12;
    trim = 5'd11;
    #1;
    expect_near("Icp at trim 11", cp.icp(), 42e-6, 1e-12);
    expect_near("charge, fb 100 ps late", pump_charge(100e-12), 42e-6 * 100e-12, 1e-20);
    expect_near("charge, fb 100 ps early", pump_charge(-100e-12), -42e-6 * 100e-12, 1e-20);
    expect_near("charge, fb 1.5 ns late", pump_charge(1.5e-9), 42e-6 * 1.5e-9, 1e-20);
    mismatch = 0.1;
    expect_near("charge at zero offset, 10 % mismatch", pump_charge(0.0), 0.1 * 42e-6 * 240e-12, 1e-20);
    mismatch = 0.0;
    trim = 5'd0;
    #1;
    expect_near("Icp at trim 0", cp.icp(), 20e-6, 1e-12);
    trim = 5'd31;
    #1;
    expect_near("Icp at trim 31", cp.icp(), 82e-6, 1e-12);
    i_leak = 1e-9;
    expect_near("leakage alone", cp.current(1'b0, 1'b0, 0.9), -1e-9, 1e-15);
    i_leak = 0.0;

    $display("blocks: cp, UP and DN shares at trims 0 and 20, 0 to 1.8 V");
    cp_points = 3;
    cp_trims = 2;
    cp_v[0] = 0.0;
    cp_v[1] = 0.9;
    cp_v[2] = 1.8;
    cp_trim[0] = 0.0;
    cp_trim[1] = 20.0;
    cp_up[0][0] = 1.0;  cp_up[0][1] = 1.0;  cp_up[0][2] = 0.2;
    cp_dn[0][0] = 0.4;  cp_dn[0][1] = 1.0;  cp_dn[0][2] = 1.0;
    cp_up[1][0] = 1.0;  cp_up[1][1] = 1.0;  cp_up[1][2] = 0.0;
    cp_dn[1][0] = 0.0;  cp_dn[1][1] = 1.0;  cp_dn[1][2] = 1.0;
    trim = 5'd0;
    #1;
    expect_near("UP at 1.35 V, trim 0", cp.current(1'b1, 1'b0, 1.35), 20e-6 * 0.6, 1e-12);
    expect_near("DN at 0.45 V, trim 0", cp.current(1'b0, 1'b1, 0.45), -20e-6 * 0.7, 1e-12);
    expect_near("UP at 0.45 V, trim 0", cp.current(1'b1, 1'b0, 0.45), 20e-6, 1e-12);
    trim = 5'd10;
    #1;
    expect_near("UP at 1.8 V, trim 10", cp.current(1'b1, 1'b0, 1.8), 40e-6 * 0.1, 1e-12);
    expect_near("DN at 0 V, trim 10", cp.current(1'b0, 1'b1, 0.0), -40e-6 * 0.2, 1e-12);
    trim = 5'd31;
    #1;
    expect_near("UP at 1.8 V, trim 31", cp.current(1'b1, 1'b0, 1.8), 0.0, 1e-12);
    expect_near("DN at 1.35 V, trim 31", cp.current(1'b0, 1'b1, 1.35), -82e-6, 1e-12);
    cp_points = 0;
    cp_trims = 0;
    pfd_en = 1'b0;
    #1;
    pfd.ref_edge(0.0);
    expect_near("no up pulse with the PFD off", real'(pfd.up), 0.0, 0.0);
    pfd_en = 1'b1;
    #1;
  endtask

  // the counter's load from its gates: L4 = m4, L3 = m3 & !m4, Lk = !m4 & (mk | !m3), plus ms & !m4
  function automatic int gate_modulus(logic [4:0] m_in, logic ms_in);
    logic [4:0] load;
    load[4] = m_in[4];
    load[3] = m_in[3] & !m_in[4];
    for (int k = 0; k < 3; k++) load[k] = !m_in[4] & (m_in[k] | !m_in[3]);
    return int'(load) + ((ms_in && !m_in[4]) ? 1 : 0);
  endfunction

  task automatic test_div();
    int  gaps[$];
    longint last_q;
    $display("blocks: div, the count for every (m, ms)");
    for (int k = 0; k < 64; k++)
      expect_near($sformatf("M for m %0d, ms %0d", k % 32, k / 32),
                  real'(div.modulus(5'(k % 32), k / 32 == 1)), real'(gate_modulus(5'(k % 32), k / 32 == 1)), 0.0);
    expect_near("M for m 15, ms 1", real'(div.modulus(5'd15, 1'b1)), 16.0, 0.0);
    expect_near("M for m 3, ms 0", real'(div.modulus(5'd3, 1'b0)), 7.0, 0.0);

    $display("blocks: div, q every M ph0 edges and d_j 1.5 + j/8 cycles after it");
    m = 5'd15;
    ms = 1'b1;
    #1;
    last_q = -1;
    for (longint edge_index = 8; edge_index < 8 * 80; edge_index += 8)
      if (div.ph0_edge(edge_index)) begin
        if (last_q >= 0) gaps.push_back(int'((edge_index - last_q) / 8));
        last_q = edge_index;
      end
    expect_near("counts seen", real'(gaps.size()), 4.0, 1.0);
    foreach (gaps[k]) expect_near($sformatf("count %0d", k), real'(gaps[k]), 16.0, 0.0);
    expect_near("d0 index", real'(div.divided_index(last_q + 12)), 0.0, 0.0);
    expect_near("d8 index", real'(div.divided_index(last_q + 20)), 8.0, 0.0);
    expect_near("no d before 1.5 cycles", real'(div.divided_index(last_q + 11)), -1.0, 0.0);
    expect_near("no d after d8", real'(div.divided_index(last_q + 21)), -1.0, 0.0);
  endtask

  // fb after q for code p with the ring period
  function automatic real pi_delay(real period);
    bit ready;
    pi.capture();
    ready = 1'b0;
    for (int j = 0; j <= 8; j++)
      if (pi.record(j, (1.5 + j / 8.0) * period)) ready = 1'b1;
    if (!ready) return -1.0;
    return pi.fb_time(period);
  endfunction

  task automatic test_pi();
    real period;
    period = 1.0 / 798.046875e6;
    path_delay = 2.9e-9;
    foreach (edge_error[k]) edge_error[k] = 0.0;
    $display("blocks: psel and pi, fb = q + (1.5 + p/256) T + path delay for all 256 codes");
    for (int p = 0; p < 256; p++) begin
      code = 8'(p);
      #1;
      expect_near($sformatf("fb delay, code %0d", p), pi_delay(period),
                  (1.5 + p / 256.0) * period + 2.9e-9, 1e-15);
      expect_near($sformatf("code read back, %0d", p), real'(pi.code()), real'(p), 0.0);
    end

    $display("blocks: psel and pi, the edge table");
    edge_error[37] = 1.0;
    code = 8'd37;
    #1;
    expect_near("code 37 one step late", pi_delay(period), (1.5 + 38 / 256.0) * period + 2.9e-9, 1e-15);
    code = 8'd36;
    #1;
    expect_near("code 36 unmoved", pi_delay(period), (1.5 + 36 / 256.0) * period + 2.9e-9, 1e-15);
    edge_error[37] = 0.0;

    $display("blocks: psel and pi, torn codes");
    force sel = 8'b0000_0000;
    #1;
    expect_near("no fb edge with no select", pi_delay(period), -1.0, 0.0);
    force sel = 8'b0000_0001;
    force w = 32'h0000_ffff;
    #1;
    expect_near("ae alone", pi_delay(period), 1.5 * period + 2.9e-9, 1e-15);
    expect_near("torn code has no table entry", real'(pi.code()), -1.0, 0.0);
    release sel;
    release w;
    #1;
  endtask

  initial begin
    test_lpf();
    test_vco();
    test_pump();
    test_div();
    test_pi();
    $display("blocks: %0d checks, %0d failed", checks, failures);
    if (failures != 0) $fatal(1, "blocks: failed");
    $finish;
  end

endmodule
