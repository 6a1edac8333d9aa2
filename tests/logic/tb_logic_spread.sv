// Control logic testbench: spread ramp and shadow registers

`timescale 1ns / 1ps

module tb_logic_spread;

  `include "tb_harness.svh"

  int late_applies = 0;
  int depth_overruns = 0;
  logic [12:0] ratio_last;
  logic [21:0] quotient_last;
  logic [10:0] half_last;
  logic        enable_last;
  bit          zero_last;
  longint      word_floor = 64'h7FFF_FFFF;

  // the applied values may change only at a ref rise where delta was zero
  always @(posedge ref_clk) begin
    ratio_last    = dut.spread.ratio;
    quotient_last = dut.spread.quotient;
    half_last     = dut.spread.half;
    enable_last   = dut.spread.enable;
    zero_last     = dut.spread.delta_zero;
    #0.5;
    if (watching && rst_n) begin
      if ((dut.spread.ratio != ratio_last || dut.spread.quotient != quotient_last
           || dut.spread.half != half_last || dut.spread.enable != enable_last) && !zero_last)
        late_applies++;
      if (longint'(dut.spread.offset) > longint'(dut.spread.ratio) * DepthMax)
        depth_overruns++;
      if (longint'(word) < word_floor)
        word_floor = longint'(word);
    end
  end

  // follow the triangle over whole periods and compare every word with N - floor(A t / H)
  task automatic check_triangle(input int ratio, input int depth, input int half,
                                input int periods);
    longint a = longint'(ratio) * depth;
    longint top = longint'(ratio) << 16;
    int t = 0, direction = 1, mismatches = 0, minima = 0, tops = 0;
    int first_min = -1, last_min = -1, cycle = 0;
    longint low = top;

    // find the next delta = 0, then the cycle where the ramp leaves it
    while (word != top[28:0] && cycle < 4 * half + 10) begin
      @(posedge ref_clk);
      #1;
      cycle++;
    end
    while (word == top[28:0] && cycle < 4 * half + 10) begin
      @(posedge ref_clk);
      #1;
      cycle++;
    end
    t = 1;
    cycle = 0;
    repeat (periods * 2 * half) begin
      longint expected = top - (a * t) / half;
      if (longint'(word) != expected) mismatches++;
      if (longint'(word) < low) low = longint'(word);
      if (t == half) begin
        minima++;
        if (first_min < 0) first_min = cycle;
        last_min = cycle;
      end
      if (t == 0) tops++;
      if (t == half) direction = -1;
      if (t == 0) direction = 1;
      t += direction;
      @(posedge ref_clk);
      #1;
      cycle++;
    end
    check(mismatches == 0, $sformatf("every word on the triangle (%0d mismatches in %0d)",
                                     mismatches, periods * 2 * half));
    check(minima == periods && (periods < 2 || (last_min - first_min) == (periods - 1) * 2 * half),
          $sformatf("turning at delta = D every %0d cycles (%0d bottoms)", 2 * half, minima));
    check(low == top - a, $sformatf("depth %0.4f %% (N x D = %0d / 2^24)",
                                    100.0 * real'(a) / real'(top), a));
  endtask

  task automatic test_triangle();
    $display("triangle at N = 15 + 246/256, D = 327/65536, 794 cycles each way");
    lock_at(13'd4086);
    apb_write(AddrSsc, ssc_value(1'b1, 327, 794));
    check_triangle(4086, 327, 794, 3);
    check(lock, "lock held with spread on");
  endtask

  task automatic test_bottom();
    $display("triangle at N = 8 with the largest depth");
    lock_at(13'd2048);
    word_floor = 64'h7FFF_FFFF;
    apb_write(AddrSsc, ssc_value(1'b1, 327, 794));
    check_triangle(2048, 327, 794, 2);
    check(word_floor >= longint'(7.96 * 16777216.0),
          $sformatf("W never below 7.96 (lowest %0.5f)", real'(word_floor) / 16777216.0));
    check(lock && !dut.cal_err, "lock held with spread at N = 8, no cal_err");
  endtask

  // shadow writes in mid-profile take effect at the next delta = 0
  task automatic test_shadow();
    int cycles;
    bit dropped = 1'b0;
    $display("writes in mid-profile");
    lock_at(13'd4086);
    apb_write(AddrSsc, ssc_value(1'b1, 327, 794));
    wait (dut.spread.position == 11'd400);
    apb_write(AddrSsc, ssc_value(1'b1, 200, 500));
    @(posedge ref_clk);
    #1;
    check(dut.spread.half == 11'd794 && dut.spread.position > 11'd400,
          "new half-period and depth wait in the shadow");
    check_triangle(4086, 200, 500, 2);

    wait (dut.spread.position == 11'd250);
    apb_write(AddrRatio, 32'd4087);
    @(posedge ref_clk);
    #1;
    check(dut.spread.ratio == 13'd4086, "ratio waits in the shadow");
    check_triangle(4087, 200, 500, 1);

    wait (dut.spread.position == 11'd300);
    apb_write(AddrSsc, ssc_value(1'b0, 200, 500));
    cycles = 0;
    while (dut.spread.offset != 0 && cycles < 2000) begin
      @(posedge ref_clk);
      if (!lock) dropped = 1'b1;
      cycles++;
    end
    repeat (100) @(posedge ref_clk);
    #1;
    check(cycles > 300 && word == {13'd4087, 16'd0} && !dut.spread.enable,
          $sformatf("disable finishes the triangle (%0d cycles) and holds N", cycles));
    check(lock && !dropped, "lock held through every write");
    check(late_applies == 0, "applied values changed only at delta = 0");
    check(depth_overruns == 0, "delta never above D");
  endtask

  initial begin
    $display("control logic testbench: spread");
    reset_dut();
    test_triangle();
    test_bottom();
    test_shadow();
    check(unknown_samples == 0, $sformatf("no unknown output after reset (%0d samples)",
                                          unknown_samples));
    check(count_errors == 0, "every count inside 7..16");
    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule
