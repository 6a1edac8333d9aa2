// Control logic testbench: registers and bad writes

`timescale 1ns / 1ps

module tb_logic_registers;

  `include "tb_harness.svh"

  longint word_floor = 64'h7FFF_FFFF;

  always @(posedge ref_clk)
    if (watching && rst_n && longint'(word) < word_floor)
      word_floor = longint'(word);

  // write a value and check the error response, the flag and what reads back
  task automatic write_expect(input logic [7:0] address, input logic [31:0] data,
                              input bit error, input int flag, input logic [31:0] readback,
                              input string what);
    logic [31:0] status, value;
    apb_write(AddrStatus, 32'h78);          // clear the write flags
    apb_write(address, data);
    check(last_error == error, $sformatf("%s: pslverr %0d", what, last_error));
    apb_read(AddrStatus, status);
    if (flag >= 0)
      check(status[flag] && (status[6:3] & ~(4'b1 << (flag - 3))) == 0,
            $sformatf("%s: STATUS bit %0d set", what, flag));
    else
      check(status[6:3] == 0, $sformatf("%s: no STATUS flag", what));
    if (address != AddrCounts && address != 8'h18 && address != 8'h03) begin
      apb_read(address, value);
      check(value == readback, $sformatf("%s: reads %h", what, value));
    end
  endtask

  task automatic test_reset_values();
    logic [31:0] value;
    $display("reset values");
    reset_dut();
    apb_read(AddrRatio, value);
    check(value == 32'd4086, $sformatf("RATIO %h", value));
    apb_read(AddrSsc, value);
    check(value == ssc_value(1'b0, 327, 794), $sformatf("SSC %h", value));
    apb_read(AddrCtrl, value);
    check(value == 32'h0000_00B0, $sformatf("CTRL %h", value));
    apb_read(AddrDrift, value);
    check(value == 32'd123, $sformatf("DRIFT %h", value));
    check(pready, "pready high");
  endtask

  task automatic test_bad_writes();
    $display("bad writes");
    write_expect(AddrRatio, 32'd2047, 1'b1, 3, 32'd4086, "ratio 8 - 1/256 refused");
    write_expect(AddrRatio, 32'd4097, 1'b1, 3, 32'd4086, "ratio 16 + 1/256 refused");
    write_expect(AddrRatio, 32'd0, 1'b1, 3, 32'd4086, "ratio 0 refused");
    write_expect(AddrRatio, 32'h0001_0FF6, 1'b1, 3, 32'd4086, "ratio with high bits refused");
    write_expect(AddrRatio, 32'd2048, 1'b0, -1, 32'd2048, "ratio 8 taken");
    write_expect(AddrRatio, 32'd4096, 1'b0, -1, 32'd4096, "ratio 16 taken");
    write_expect(AddrSsc, ssc_value(1'b0, 328, 794), 1'b0, 4, ssc_value(1'b0, 327, 794),
                 "depth 328 clamped to 327");
    write_expect(AddrSsc, ssc_value(1'b0, 1023, 600), 1'b0, 4, ssc_value(1'b0, 327, 600),
                 "depth 1023 clamped to 327");
    write_expect(AddrSsc, ssc_value(1'b1, 100, 0), 1'b1, 5, ssc_value(1'b0, 327, 600),
                 "half-period 0 refused");
    write_expect(AddrSsc, ssc_value(1'b0, 327, 794), 1'b0, -1, ssc_value(1'b0, 327, 794),
                 "depth 327 taken");
    write_expect(8'h18, 32'd1, 1'b1, 6, 32'd0, "unknown address");
    write_expect(8'h03, 32'd1, 1'b1, 6, 32'd0, "unaligned address");
    write_expect(AddrCounts, 32'd1, 1'b1, 6, 32'd0, "write to COUNTS");
    repeat (100) @(posedge ref_clk);
    check(dut.ratio == 13'd4096, "applied ratio is the last good write");
  endtask

  // the clamped depth at the lowest ratio keeps W at 7.96 or above
  task automatic test_floor();
    $display("depth 1023 written at N = 8");
    lock_at(13'd2048);
    word_floor = 64'h7FFF_FFFF;
    apb_write(AddrSsc, ssc_value(1'b1, 1023, 794));
    repeat (4000) @(posedge ref_clk);
    check(word_floor >= longint'(7.96 * 16777216.0),
          $sformatf("W never below 7.96 (lowest %0.5f)", real'(word_floor) / 16777216.0));
  endtask

  task automatic test_control();
    logic [31:0] status;
    int expected;
    $display("manual band and trim, loop open, power-down");
    lock_at(13'd4086);
    apb_write(AddrCtrl, {18'd0, 1'b0, 1'b0, 1'b1, 1'b1, 1'b1, 5'd20, 4'd6});
    repeat (PresetWait + 3 * CountLength) @(posedge ref_clk);
    #1;
    check(pre_mid && !pfd_en && !lock && int'(band) == 6, "loop open at vmid in band 6");
    apb_read(AddrStatus, status);
    expected = int'(CountLength * analog.frequency(6, 0.9) / (4086.0 / 256.0 * 50.0));
    check(int'(status[31:20]) >= expected - 2 && int'(status[31:20]) <= expected + 2,
          $sformatf("last count %0d at vmid (ring %0d)", status[31:20], expected));

    apb_write(AddrCtrl, {18'd0, 1'b0, 1'b0, 1'b0, 1'b1, 1'b1, 5'd20, 4'd13});
    repeat (10000) @(posedge ref_clk);
    check(lock && int'(band) == 13 && int'(trim) == 20, "manual band 13 and trim 20 lock");

    apb_write(AddrCtrl, {18'd0, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 5'd11, 4'd0});
    repeat (10) @(posedge ref_clk);
    #1;
    check(bias_pd && !pfd_en && !pre_mid && !pre_lo && !pre_hi && !lock && !obuf_en,
          "power-down: bias off, loop open, no preset");
    apb_write(AddrCtrl, 32'd0);
    repeat (10) @(posedge ref_clk);
    check(!bias_pd && !pre_mid, "power-up starts with the bias wait");
    apb_write(AddrCtrl, {18'd0, 1'b0, 1'b1, 1'b0, 1'b0, 1'b0, 5'd11, 4'd0});
    repeat (BiasWait + 10) @(posedge ref_clk);
    check(!bias_pd && pre_mid, "vmid preset after the bias wait");
    apb_write(AddrCtrl, 32'd0);
    repeat (30000) @(posedge ref_clk);
    check(lock && int'(band) == 13, "relocked after power-down");
  endtask

  task automatic test_relock();
    int cycles = 0;
    bit preset_seen = 1'b0;
    $display("relock request");
    apb_write(AddrCtrl, 32'h1000);
    while (!preset_seen && cycles < 100) begin
      @(posedge ref_clk);
      #1;
      if (pre_mid) preset_seen = 1'b1;
      cycles++;
    end
    check(preset_seen && !lock, "relock opens the loop to vmid");
    wait_lock(40000, cycles);
    check(lock, "locked again");
  endtask

  initial begin
    $display("control logic testbench: registers");
    test_reset_values();
    test_bad_writes();
    test_floor();
    test_control();
    test_relock();
    check(unknown_samples == 0, $sformatf("no unknown output after reset (%0d samples)",
                                          unknown_samples));
    check(count_errors == 0, "every count inside 7..16");
    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule
