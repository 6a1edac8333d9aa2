// Control logic testbench: start-up, calibration, lock and ratio changes

`timescale 1ns / 1ps

module tb_logic_sequencer;

  `include "tb_harness.svh"

  // the band a perfect search picks: frequency at vmid nearest the target
  function automatic int nearest_band(input real target);
    int best = 0;
    for (int b = 1; b < 16; b++) begin
      real e_b = analog.frequency(b, 0.9) - target;
      real e_best = analog.frequency(best, 0.9) - target;
      if (e_b < 0) e_b = -e_b;
      if (e_best < 0) e_best = -e_best;
      if (e_b < e_best) best = b;
    end
    return best;
  endfunction

  // the trim a perfect count gives: (10 + trim) x span nearest the typical product, scaled by
  // the ratio in use over the ratio counted at
  function automatic int ideal_trim(input real span, input real scale);
    int best = 0;
    real target = real'(TrimProduct) * CountLength / 1024.0 * scale;
    for (int t = 1; t < 32; t++) begin
      real e_t = (10 + t) * span - target;
      real e_best = (10 + best) * span - target;
      if (e_t < 0) e_t = -e_t;
      if (e_best < 0) e_best = -e_best;
      if (e_t < e_best) best = t;
    end
    return best;
  endfunction

  // the trim the logic must give from its own counts
  function automatic int trim_from_counts(input int low, input int high, input int ratio_cal,
                                          input int ratio_now);
    int best = 0;
    longint gain = longint'(high - low) * ratio_cal;
    longint target = longint'(ratio_now) * (TrimProduct * CountLength / 1024);
    longint e_best = -1;
    for (int t = 0; t < 32; t++) begin
      longint e_t = (10 + t) * gain - target;
      if (e_t < 0) e_t = -e_t;
      if (e_best < 0 || e_t < e_best) begin
        e_best = e_t;
        best = t;
      end
    end
    return best;
  endfunction

  // start from reset at a ratio and check the calibration against the ring model
  task automatic start_at(input logic [12:0] ratio, input string name);
    real n = real'(ratio) / 256.0;
    real target = n * 50.0;
    real count_target = real'(count_ratio(int'(ratio))) / 256.0 * 50.0;
    int expected_band = nearest_band(target);
    int cycles, low_expected, high_expected, low, high, ideal;
    logic [31:0] counts;

    $display("start-up at N = %0.4f (%0.1f MHz), %s", n, target, name);
    reset_dut();
    apb_write(AddrRatio, {19'd0, ratio});
    wait_lock(40000, cycles);
    check(lock, $sformatf("lock within 40000 cycles (%0d)", cycles));
    check(int'(band) == expected_band,
          $sformatf("band %0d is the one nearest %0.1f MHz at vmid (%0d)", band, target,
                    expected_band));
    apb_read(AddrCounts, counts);
    low  = int'(counts[15:0]);
    high = int'(counts[31:16]);
    low_expected  = int'(CountLength * analog.frequency(expected_band, 0.65) / count_target);
    high_expected = int'(CountLength * analog.frequency(expected_band, 1.15) / count_target);
    check(low >= low_expected - 2 && low <= low_expected + 2
          && high >= high_expected - 2 && high <= high_expected + 2,
          $sformatf("counts at vlo %0d and vhi %0d match the ring (%0d, %0d)", low, high,
                    low_expected, high_expected));
    check(int'(trim) == trim_from_counts(low, high, count_ratio(int'(ratio)), ratio),
          $sformatf("trim %0d from the counts", trim));
    ideal = ideal_trim(real'(high_expected - low_expected), n / (count_target / 50.0));
    check(int'(trim) - ideal <= 1 && ideal - int'(trim) <= 1,
          $sformatf("trim %0d within one of the ideal %0d", trim, ideal));
    check(!dut.cal_err && obuf_en && pfd_en && !pre_mid, "closed, no cal_err, output on");
  endtask

  // check the order of the start-up from reset
  task automatic test_order();
    int bias_cycles = 0, mid_cycles = 0, cycles;
    bit pfd_early = 1'b0;
    $display("start-up order");
    reset_dut();
    while (!pre_mid && bias_cycles < 5000) begin
      @(posedge ref_clk);
      #1;
      if (pfd_en || pre_lo || pre_hi) pfd_early = 1'b1;
      bias_cycles++;
    end
    check(bias_cycles >= BiasWait && !pfd_early && !bias_pd,
          $sformatf("bias wait of %0d cycles, preset and PFD off", bias_cycles));
    while (pre_mid && mid_cycles < 100000) begin
      @(posedge ref_clk);
      #1;
      mid_cycles++;
    end
    check(mid_cycles >= PresetWait + 16 * CountLength,
          $sformatf("vmid held through the band search (%0d cycles)", mid_cycles));
    check(pre_lo && !pfd_en, "vlo preset follows");
    while (!pre_hi && mid_cycles < 100000) begin
      @(posedge ref_clk);
      #1;
    end
    check(pre_hi && !pfd_en, "vhi preset follows");
    wait (!pre_hi);
    @(posedge ref_clk);
    #1;
    check(pre_mid && !pfd_en, "vmid again before closing");
    wait (!pre_mid);
    #1;
    check(!pfd_en, "preset opens with the PFD still off");
    @(negedge ref_clk);
    #1;
    check(pfd_en, "PFD on at the next ref fall");
    cycles = 0;
    while (!lock && cycles < 20000) begin
      @(posedge ref_clk);
      cycles++;
    end
    check(lock && cycles >= LockCycles,
          $sformatf("lock claimed %0d cycles after closing, not before %0d", cycles, LockCycles));
    check(analog.preset_errors == 0, "presets one-hot and never with the PFD on");
  endtask

  // a ring with half the tuning slope needs more pump current
  task automatic test_trim_gain();
    int trim_typical;
    $display("trim with a ring of half the gain");
    analog.gain_scale = 1.0;
    start_at(13'd4086, "typical ring");
    trim_typical = int'(trim);
    analog.gain_scale = 0.5;
    start_at(13'd4086, "half gain");
    check(int'(trim) > trim_typical + 8,
          $sformatf("trim rises from %0d to %0d", trim_typical, trim));
    analog.gain_scale = 1.0;
  endtask

  // cases that cannot calibrate must raise cal_err and never claim lock
  task automatic test_cal_err();
    int cycles, lock_seen;
    logic [31:0] status;

    $display("cal_err: drift larger than any band's window");
    reset_dut();
    apb_write(AddrDrift, 32'd1023);       // 25 %
    apb_write(AddrSsc, {5'd0, 11'd794, 2'd0, 10'd327, 3'd0, 1'b1});
    cycles = 0;
    lock_seen = 0;
    while (cycles < 60000) begin
      @(posedge ref_clk);
      if (lock) lock_seen++;
      cycles++;
    end
    apb_read(AddrStatus, status);
    check(status[2] && dut.cal_err, "cal_err set in STATUS");
    check(int'(band) == nearest_band(4086.0 / 256.0 * 50.0),
          $sformatf("band %0d kept: the window misses on both sides, so no neighbour", band));
    check(analog.locked, "the stand-in loop has locked");
    check(lock_seen == 0 && !status[0], "no lock claimed");
    check(dut.spread.offset == 0, "no spread while cal_err is set");

    $display("cal_err: ring too slow for N = 16");
    analog.scale = 0.6;
    reset_dut();
    apb_write(AddrRatio, 32'd4096);
    cycles = 0;
    lock_seen = 0;
    while (cycles < 60000) begin
      @(posedge ref_clk);
      if (lock) lock_seen++;
      cycles++;
    end
    check(dut.cal_err && int'(band) == 15, $sformatf("cal_err set in band %0d", band));
    check(lock_seen == 0, "no lock claimed");

    // with no lock after the acquisition limit the loop opens to vmid and calibrates again
    cycles = 0;
    while (!pre_mid && cycles < 80000) begin
      @(posedge ref_clk);
      #1;
      cycles++;
    end
    check(pre_mid && !pfd_en && !lock,
          $sformatf("acquisition limit: vmid preset again %0d cycles later", cycles));
    analog.scale = 1.0;
  endtask

  // loss of lock: the ring drifts out of the band, the logic presets vmid and recalibrates
  task automatic test_loss();
    int cycles, band_before;
    bit pfd_with_preset = 1'b0;
    bit preset_seen = 1'b0;
    logic [31:0] status;

    $display("loss of lock and recovery");
    start_at(13'd4086, "before the drift");
    band_before = int'(band);
    analog.scale = 0.8;
    cycles = 0;
    while (lock && cycles < 1000) begin
      @(posedge ref_clk);
      cycles++;
    end
    check(!lock, $sformatf("loss detected %0d cycles after the drift", cycles));
    apb_read(AddrStatus, status);
    check(status[1], "loss-of-lock sticky bit set");

    // the PFD must be off before the preset, and the preset on before the PFD returns
    cycles = 0;
    while (!pfd_en || !preset_seen) begin
      @(posedge ref_clk or negedge ref_clk);
      #1;
      if (pre_mid) preset_seen = 1'b1;
      if (pfd_en && (pre_mid || pre_lo || pre_hi)) pfd_with_preset = 1'b1;
      cycles++;
      if (cycles > 200000) break;
    end
    check(preset_seen && !pfd_with_preset, "vmid preset before any reacquisition");
    wait_lock(40000, cycles);
    check(lock && !dut.cal_err, $sformatf("relocked in band %0d (was %0d)", band, band_before));
    apb_write(AddrStatus, 32'h2);
    apb_read(AddrStatus, status);
    check(!status[1], "sticky bit clears on write of one");
    analog.scale = 1.0;
  endtask

  // ratio changes while locked
  task automatic test_ratio_small();
    int cycles, band_before, drops = 0, presets = 0;
    $display("ratio change of 1/256 while locked");
    start_at(13'd4086, "before the change");
    band_before = int'(band);
    apb_write(AddrRatio, 32'd4087);
    for (cycles = 0; cycles < 3000; cycles++) begin
      @(posedge ref_clk);
      #1;
      if (!lock) drops++;
      if (pre_mid || pre_lo || pre_hi || !pfd_en) presets++;
    end
    check(dut.ratio == 13'd4087, "new ratio applied");
    check(drops == 0 && presets == 0, "lock held, no preset, PFD on throughout");
    check(int'(band) == band_before, "band kept");
    check(int'(trim) == trim_from_counts(int'(dut.count_lo), int'(dut.count_hi), 4096, 4087),
          $sformatf("trim recomputed for the new ratio (%0d)", trim));
  endtask

  // a change of 4.5 % inside band 13's window: W ramps by at most 2^-16 of itself a cycle
  task automatic test_ratio_ramp();
    int cycles, band_before, drops = 0, presets = 0, fast = 0, ramp_end = -1;
    logic [28:0] word_before;
    $display("ratio change 4086 -> 3900 inside the window while locked");
    start_at(13'd4086, "before the change");
    band_before = int'(band);
    apb_write(AddrRatio, 32'd3900);
    word_before = word;
    for (cycles = 0; cycles < 6000; cycles++) begin
      @(posedge ref_clk);
      #1;
      if (!lock) drops++;
      if (pre_mid || pre_lo || pre_hi || !pfd_en) presets++;
      if (word_before - word > (word_before >> 16) || word > word_before) fast++;
      if (word == {13'd3900, 16'd0} && ramp_end < 0) ramp_end = cycles;
      word_before = word;
    end
    check(drops == 0 && presets == 0, "lock held, no preset, PFD on throughout");
    check(int'(band) == band_before, "band kept");
    check(fast == 0, $sformatf("W falls by at most 2^-16 of itself a cycle (%0d faster)", fast));
    check(ramp_end > 2900 && ramp_end < 3300,
          $sformatf("W reaches the new ratio after %0d cycles (3,053 of ramp after the apply and the check)", ramp_end));
  endtask

  task automatic test_ratio_large(input logic [12:0] from, input logic [12:0] to);
    int cycles, band_before, spread_early = 0;
    bit dropped = 1'b0;
    bit preset_seen = 1'b0;
    $display("ratio change %0d -> %0d while locked, spread on", from / 256, to / 256);
    start_at(from, "before the change");
    band_before = int'(band);
    apb_write(AddrSsc, {5'd0, 11'd794, 2'd0, 10'd327, 3'd0, 1'b1});
    repeat (2000) @(posedge ref_clk);
    check(dut.spread.offset != 0 || dut.spread.position != 0, "spread running");
    apb_write(AddrRatio, {19'd0, to});
    cycles = 0;
    while (cycles < 80000 && !(dropped && lock)) begin
      @(posedge ref_clk);
      #1;
      if (!lock) dropped = 1'b1;
      if (pre_mid) preset_seen = 1'b1;
      if (dropped && !lock && dut.spread.offset != 0) spread_early++;
      cycles++;
    end
    check(dropped && preset_seen, "lock cleared and vmid preset for recalibration");
    check(lock && int'(band) == nearest_band(real'(to) / 256.0 * 50.0),
          $sformatf("relocked in band %0d (was %0d)", band, band_before));
    check(spread_early == 0, "spread held off until relock");
    check(!dut.cal_err, "no cal_err");
    apb_write(AddrSsc, {5'd0, 11'd794, 2'd0, 10'd327, 3'd0, 1'b0});
  endtask

  // Reset and calibrate at a ratio, noting the band of every vlo count up to the close, then
  // wait for lock. The counts and the trim must belong to the band the loop closes in.
  task automatic calibrate_watch(input logic [12:0] ratio, input logic [31:0] ctrl,
                                 input string name, output string bands, output bit err_early);
    real target = real'(ratio) / 256.0 * 50.0;
    real count_target = real'(count_ratio(int'(ratio))) / 256.0 * 50.0;
    int cycles, low, high, low_expected, high_expected;
    logic [31:0] counts;
    bit low_before = 1'b0;

    $display("neighbour band: %s, N = %0.4f (%0.1f MHz)", name, real'(ratio) / 256.0, target);
    reset_dut();
    if (ctrl != 0) apb_write(AddrCtrl, ctrl);
    apb_write(AddrRatio, {19'd0, ratio});
    bands = "";
    err_early = 1'b0;
    cycles = 0;
    while (!pfd_en && cycles < 60000) begin
      @(posedge ref_clk);
      #1;
      if (pre_lo && !low_before) bands = {bands, $sformatf(" %0d", band)};
      if (dut.cal_err && !dut.closed && pre_lo) err_early = 1'b1;
      low_before = pre_lo;
      cycles++;
    end
    check(pfd_en, $sformatf("loop closed in band %0d after vlo counts in bands%s", band, bands));
    apb_read(AddrCounts, counts);
    low  = int'(counts[15:0]);
    high = int'(counts[31:16]);
    low_expected  = int'(CountLength * analog.frequency(int'(band), 0.65) / count_target);
    high_expected = int'(CountLength * analog.frequency(int'(band), 1.15) / count_target);
    check(low >= low_expected - 2 && low <= low_expected + 2
          && high >= high_expected - 2 && high <= high_expected + 2,
          $sformatf("counts at vlo %0d and vhi %0d are band %0d's (%0d, %0d)", low, high, band,
                    low_expected, high_expected));
    check(int'(trim) == trim_from_counts(low, high, count_ratio(int'(ratio)), ratio),
          $sformatf("trim %0d from band %0d's counts", trim, band));
    wait_lock(4000, cycles);
  endtask

  // The band nearest the target at vmid misses it by the margin on one side while the next
  // band on that side holds it. The stand-in's windows are narrowed for this, then restored.
  task automatic test_neighbour();
    string bands;
    bit err_early;
    int cycles, drops = 0;

    // band 12 ends below 750 MHz less 3.5 %, band 13 starts low enough to hold it
    analog.table_hi[12] = 770;
    analog.table_lo[13] = 700;
    calibrate_watch(13'd3840, 32'd0, "nearest band 12 misses above", bands, err_early);
    check(bands == " 12 13", $sformatf("bands 12 then 13 counted (%s)", bands));
    check(lock && int'(band) == 13 && !dut.cal_err && !err_early,
          "locked in band 13 without cal_err");

    // a small ratio change is checked against band 13's stored counts
    apb_write(AddrRatio, 32'd3841);
    for (cycles = 0; cycles < 3000; cycles++) begin
      @(posedge ref_clk);
      #1;
      if (!lock || pre_mid || pre_lo || pre_hi || !pfd_en) drops++;
    end
    check(drops == 0 && int'(band) == 13 && dut.ratio == 13'd3841,
          "RATIO 3841 keeps lock and band 13");
    check(int'(trim) == trim_from_counts(int'(dut.count_lo), int'(dut.count_hi), 3840, 3841),
          $sformatf("trim %0d from band 13's stored counts", trim));

    // with manual band only the written band is counted
    calibrate_watch(13'd3840, 32'h0000_020C, "manual band 12", bands, err_early);
    check(bands == " 12", $sformatf("only band 12 counted (%s)", bands));
    check(dut.cal_err && !lock && int'(band) == 12, "cal_err in band 12, no lock");

    // band 13 as the stand-in has it misses 750 MHz by the margin from below
    analog.table_lo[13] = 729;
    calibrate_watch(13'd3840, 32'd0, "both bands miss", bands, err_early);
    check(bands == " 12 13", $sformatf("bands 12 then 13 counted (%s)", bands));
    check(dut.cal_err && !lock && int'(band) == 13, "cal_err in band 13, no lock");
    repeat (2000) @(posedge ref_clk);
    check(analog.locked && !lock, "the stand-in loop follows in band 13 with lock low");
    analog.table_hi[12] = 793;

    // band 12 starts above 718.75 MHz plus 3.5 %, band 11 ends high enough to hold it
    analog.table_lo[12] = 700;
    analog.table_hi[11] = 760;
    calibrate_watch(13'd3680, 32'd0, "nearest band 12 misses below", bands, err_early);
    check(bands == " 12 11", $sformatf("bands 12 then 11 counted (%s)", bands));
    check(lock && int'(band) == 11 && !dut.cal_err && !err_early,
          "locked in band 11 without cal_err");
    analog.table_lo[12] = 668;
    analog.table_hi[11] = 732;
  endtask

  // reset with unknown inputs
  task automatic test_reset();
    int unknown = 0;
    $display("reset with unknown inputs");
    rst_n = 1'bx;
    psel = 1'bx; penable = 1'bx; pwrite = 1'bx; paddr = 'x; pwdata = 'x;
    #(RefPeriod * 2.25);
    rst_n = 1'b0;
    psel = 1'b0;
    #1;
    if ($isunknown(outputs)) unknown++;
    #(RefPeriod * 3);
    if ($isunknown(outputs)) unknown++;
    check(unknown == 0, "outputs known in reset");
    check(!pfd_en && !pre_mid && !pre_lo && !pre_hi && !lock && !bias_pd,
          "PFD off, no preset, no lock in reset");
    @(negedge ref_clk);
    rst_n = 1'b1;
    watching = 1'b1;
    repeat (200) @(posedge ref_clk);
  endtask
  // Move the ring by a share once the vhi count has begun: the repeated vmid count must restart
  // the counts from the vmid preset when the move is over 0.1 %, and not otherwise.
  task automatic test_ring_moved(input real share, input bit restart);
    int low_counts = 0, cycles = 0;
    bit low_before = 1'b0;
    $display("ring moved by %0.2f %% during the vhi count", share * 100.0);
    reset_dut();
    apb_write(AddrRatio, 32'd4086);
    while (!pre_hi && cycles < 60000) begin
      @(posedge ref_clk);
      cycles++;
      if (pre_lo && !low_before) low_counts++;
      low_before = pre_lo;
    end
    analog.scale = 1.0 + share;
    while (!pfd_en && cycles < 120000) begin
      @(posedge ref_clk);
      cycles++;
      if (pre_lo && !low_before) low_counts++;
      low_before = pre_lo;
    end
    check(low_counts == (restart ? 2 : 1),
          $sformatf("%0d vlo counts before closing, %s", low_counts,
                    restart ? string'("restarted once") : string'("no restart")));
    wait_lock(20000, cycles);
    check(lock && int'(band) == nearest_band(4086.0 / 256.0 * 50.0),
          $sformatf("locked in band %0d after the move", band));
    analog.scale = 1.0;
  endtask

  initial begin
    $display("control logic testbench: sequencer");
    test_reset();
    test_order();
    start_at(13'd4086, "798 MHz");
    start_at(13'd2048, "400 MHz");
    start_at(13'd3840, "750 MHz");
    start_at(13'd2990, "584 MHz, counted at N = 12");
    start_at(13'd2170, "424 MHz, counted at N = 8");
    test_trim_gain();
    test_cal_err();
    test_loss();
    test_ratio_small();
    test_ratio_ramp();
    test_ratio_large(13'd3840, 13'd4096);
    test_ratio_large(13'd2048, 13'd4096);
    test_neighbour();
    test_ring_moved(0.0005, 1'b0);
    test_ring_moved(0.01, 1'b1);
    check(unknown_samples == 0, $sformatf("no unknown output after reset (%0d samples)",
                                          unknown_samples));
    check(count_errors == 0, "every count inside 7..16");
    check(open_counts > 0 && open_count_errors == 0,
          $sformatf("divider on N rounded to an integer, no carry, in every vlo and vhi cycle (%0d, %0d off)",
                    open_counts, open_count_errors));
    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule
