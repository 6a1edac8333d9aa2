// Loop-run logic testbench

`timescale 1ns / 1ps

module tb_loop_logic;

  localparam real RefPeriod = 20.0;

  logic        ref_clk = 1'b0;
  logic        rst_n;
  logic        loop_open;
  logic [12:0] ratio;
  logic [3:0]  band_in;
  logic [4:0]  trim_in;
  logic [7:0]  code_in;
  logic [4:0]  m;
  logic        ms;
  logic [7:0]  sel;
  logic        tsel;
  logic [31:0] w;
  logic [3:0]  band;
  logic [4:0]  trim;
  logic        pfd_en, lpf_set, lpf_setb, obuf_en, bias_pd;

  // Gather the outputs in one vector first: Icarus 13 reports $isunknown of a
  // concatenation as unknown even when every bit is known.
  logic [60:0] outputs;
  assign outputs = {m, ms, sel, tsel, w, band, trim, pfd_en, lpf_set, lpf_setb, obuf_en,
                    bias_pd};

  int passed = 0;
  int failed = 0;

  huespan_loop_logic dut (.*);

  always #(RefPeriod / 2) ref_clk = !ref_clk;

  // standalone decoder for the code sweep
  logic [7:0]  code;
  logic [7:0]  dec_sel;
  logic        dec_tsel;
  logic [31:0] dec_w;

  huespan_decoder decoder (.code, .sel(dec_sel), .tsel(dec_tsel), .w(dec_w));

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL: %s", what);
    end
  endtask

  // Recover the code p = 32 i + s from the registered outputs, as psel and pi apply it.
  function automatic int code_of(input logic [7:0] sel_v, input logic [31:0] w_v);
    int index = -1;
    int count = $countones(w_v);
    for (int k = 0; k < 8; k++)
      if (sel_v[k] && sel_v[(k + 1) % 8])
        index = k;
    if (index < 0)
      return -1;
    return 32 * index + ((index % 2 == 0) ? count : (32 - count) % 32);
  endfunction

  // Check the decoder for every code (DR-5)
  task automatic test_decoder();
    int bad_codes = 0;
    for (int p = 0; p < 256; p++) begin
      int i = p / 32;
      int s = p % 32;
      int count = (i % 2 == 0) ? s : 32 - s;
      logic [31:0] w_expected;
      bit ok;
      code = 8'(p);
      #1;
      w_expected = '0;
      for (int j = 0; j < 32; j++)
        w_expected[j] = (j < count);
      ok = ($countones(dec_sel) == 2) && dec_sel[i] && dec_sel[(i + 1) % 8]
           && (dec_tsel == (i == 7)) && (dec_w == w_expected)
           && (code_of(dec_sel, dec_w) == p);
      if (!ok) begin
        bad_codes++;
        $display("  code %0d: sel %b tsel %b w %h", p, dec_sel, dec_tsel, dec_w);
      end
      check(ok, $sformatf("decoder code %0d", p));
    end
    $display("decoder: 256 codes, %0d wrong", bad_codes);
  endtask

  // Apply an asynchronous reset with the given ratio
  task automatic reset_with(input logic [12:0] ratio_value, input logic [7:0] code_value);
    rst_n     = 1'b0;
    code_in   = code_value;
    loop_open = 1'b0;
    ratio     = ratio_value;
    band_in   = 4'd7;
    trim_in   = 5'd11;
    #(RefPeriod * 1.3);
    @(negedge ref_clk);
    rst_n = 1'b1;
  endtask

  // Close an ideal divider path around the logic and check every fb period (DR-1).
  // Times are in steps of T/256. At each q rise the counter takes the (m, ms) presented
  // since the last ref rise for the count it starts, and creg takes the codes for the fb
  // edge it makes: fb_j = q_j + p, q_(j+1) = q_j + 256 M.
  task automatic test_period(input logic [12:0] ratio_value, input int cycles,
                             input logic [7:0] code_preset = 8'd0);
    int ratio_clamped = (ratio_value < 13'd2048) ? 2048
                      : (ratio_value > 13'd4096) ? 4096 : int'(ratio_value);
    longint q_time = 0;
    longint fb_time, fb_last = 0;
    int count_length = 0;
    int worst = 0;
    int m_low = 99, m_high = 0;
    int code_value;
    bit ok = 1'b1;

    reset_with(ratio_value, code_preset);
    for (int n = 1; n <= cycles; n++) begin
      @(posedge ref_clk);
      #1;
      if (n > 1)
        q_time += 256 * count_length;
      code_value = code_of(sel, w);
      fb_time = q_time + code_value;
      count_length = int'(m) + int'(ms);
      if (count_length < 7 || count_length > 16 || code_value < 0)
        ok = 1'b0;

      // skip the steps that still carry reset values
      if (n > 4) begin
        int error = int'(fb_time - fb_last) - ratio_clamped;
        if (count_length < m_low) m_low = count_length;
        if (count_length > m_high) m_high = count_length;
        if (error < 0) error = -error;
        if (error > worst) worst = error;
      end
      fb_last = fb_time;
    end
    ok &= (worst <= 1);
    $display("period: N = %0d + %0d/256, preset code %0d, %0d cycles, M %0d..%0d, worst error %0d step(s)",
             ratio_clamped / 256, ratio_clamped % 256, code_preset, cycles, m_low, m_high, worst);
    check(ok, $sformatf("fb period for ratio %0d", ratio_value));
  endtask

  // Check that no output is unknown in and after reset
  task automatic test_reset();
    int unknown = 0;
    rst_n     = 1'bx;
    loop_open = 1'bx;
    ratio     = 'x;
    band_in   = 'x;
    trim_in   = 'x;
    code_in   = 'x;
    #(RefPeriod * 2.25);
    rst_n = 1'b0;
    #1;
    if ($isunknown(outputs))
      unknown++;
    check(unknown == 0, "outputs known in reset");
    #(RefPeriod * 3);
    if ($isunknown(outputs))
      unknown++;
    check(unknown == 0, "outputs held in reset");
    loop_open = 1'b1;
    ratio     = 13'd4086;
    band_in   = 4'd9;
    trim_in   = 5'd11;
    code_in   = 8'd125;
    @(negedge ref_clk);
    rst_n = 1'b1;
    repeat (40) begin
      @(ref_clk);
      #1;
      if ($isunknown(outputs))
        unknown++;
    end
    check(unknown == 0, "outputs known after reset");
    check(lpf_set && !lpf_setb && !pfd_en && !bias_pd && obuf_en && band == 4'd9,
          "preset state with the loop open");

    // close the loop: switch opens on ref rise, PFD follows on ref fall
    @(negedge ref_clk);
    loop_open = 1'b0;
    @(posedge ref_clk);
    #1;
    check(!lpf_set && lpf_setb && !pfd_en, "preset switch opens first");
    @(negedge ref_clk);
    #1;
    check(pfd_en, "PFD enabled on the next ref fall");
    $display("reset: %0d unknown output samples", unknown);
  endtask

  initial begin
    $display("loop logic testbench");

    $display("reset test");
    test_reset();

    $display("decoder test");
    test_decoder();

    $display("fb period test (DR-1)");
    test_period(13'd4086, 600);   // 15 + 246/256, the loop run's point
    test_period(13'd4086, 100, 8'd125);   // the same from the loop run's preset code
    test_period(13'd3200, 100, 8'd255);
    test_period(13'd2048, 100);   // 8
    test_period(13'd4096, 100);   // 16
    test_period(13'd3200, 300);   // 12.5
    test_period(13'd2049, 600);   // 8 + 1/256
    test_period(13'd4095, 600);   // 15 + 255/256
    test_period(13'd2597, 600);   // 10 + 37/256
    test_period(13'd3413, 600);   // 13 + 85/256
    test_period(13'd1280, 100);   // 5, clamped to 8
    test_period(13'd6000, 100);   // above 16, clamped to 16

    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule
