// Control logic testbench harness, included in each testbench module

  localparam real RefPeriod   = 20.0;
  localparam int  CountLength = 1024;
  localparam int  LockCycles  = 1024;
  localparam int  PresetWait  = 256;
  localparam int  BiasWait    = 1024;
  localparam int  TrimProduct = 4750;
  localparam int  DepthMax    = 327;

  localparam logic [7:0] AddrRatio  = 8'h00;
  localparam logic [7:0] AddrSsc    = 8'h04;
  localparam logic [7:0] AddrCtrl   = 8'h08;
  localparam logic [7:0] AddrStatus = 8'h0C;
  localparam logic [7:0] AddrDrift  = 8'h10;
  localparam logic [7:0] AddrCounts = 8'h14;

  logic        ref_clk = 1'b0;
  logic        rst_n;
  logic [7:0]  paddr;
  logic        psel, penable, pwrite;
  logic [31:0] pwdata;
  logic [31:0] prdata;
  logic        pready, pslverr;
  logic        fb;
  logic [3:0]  band;
  logic [4:0]  trim;
  logic        pre_mid, pre_lo, pre_hi, pfd_en, obuf_en, bias_pd;
  logic [4:0]  m;
  logic        ms;
  logic [7:0]  sel;
  logic        tsel;
  logic [31:0] w;
  logic        lock;

  logic [28:0] word;
  logic [67:0] outputs;

  int passed = 0;
  int failed = 0;
  int unknown_samples = 0;
  int count_errors = 0;
  int open_counts = 0;
  int open_count_errors = 0;
  bit watching = 1'b0;
  logic last_error;

  huespan_logic #(.PresetWait(PresetWait)) dut (.*);

  assign word = dut.word;
  assign outputs = {band, trim, pre_mid, pre_lo, pre_hi, pfd_en, obuf_en, bias_pd, m, ms, sel,
                    tsel, w, lock, pready, pslverr};

  analog_standin analog (
    .ref_clk, .band, .pre_mid, .pre_lo, .pre_hi, .pfd_en, .bias_pd, .word, .fb
  );

  always #(RefPeriod / 2) ref_clk = !ref_clk;

  // the integer ratio of the open-loop counts: N rounded, inside 8..16, in units of 1/256
  function automatic int count_ratio(input int ratio);
    int n = (ratio + 128) / 256;
    if (n < 8) n = 8;
    if (n > 16) n = 16;
    return n * 256;
  endfunction

  // watch every output and every count after the first reset
  always @(posedge ref_clk) begin
    #1;
    if (watching) begin
      if ($isunknown(outputs))
        unknown_samples++;
      if (int'(m) + int'(ms) < 7 || int'(m) + int'(ms) > 16)
        count_errors++;
      if (pre_lo || pre_hi) begin
        open_counts++;
        if (ms || int'(m) * 256 != count_ratio(int'(dut.ratio)))
          open_count_errors++;
      end
    end
  end

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
      $display("  pass: %s", what);
    end else begin
      failed++;
      $display("  FAIL: %s", what);
    end
  endtask

  task automatic apb_write(input logic [7:0] address, input logic [31:0] data);
    @(negedge ref_clk);
    paddr = address; pwdata = data; pwrite = 1'b1; psel = 1'b1; penable = 1'b0;
    @(negedge ref_clk);
    penable = 1'b1;
    #1 last_error = pslverr;
    @(negedge ref_clk);
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask

  task automatic apb_read(input logic [7:0] address, output logic [31:0] data);
    @(negedge ref_clk);
    paddr = address; pwrite = 1'b0; psel = 1'b1; penable = 1'b0;
    @(negedge ref_clk);
    penable = 1'b1;
    #1 data = prdata;
    @(negedge ref_clk);
    psel = 1'b0; penable = 1'b0;
  endtask

  task automatic reset_dut();
    rst_n = 1'b0;
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0; paddr = '0; pwdata = '0;
    #(RefPeriod * 2.3);
    @(negedge ref_clk);
    rst_n = 1'b1;
    watching = 1'b1;
  endtask

  // wait for lock, at most the given number of ref cycles; return the cycles taken
  task automatic wait_lock(input int limit, output int cycles);
    cycles = 0;
    while (!lock && cycles < limit) begin
      @(posedge ref_clk);
      cycles++;
    end
  endtask

  // reset and lock at a ratio
  task automatic lock_at(input logic [12:0] ratio);
    int cycles;
    reset_dut();
    apb_write(AddrRatio, {19'd0, ratio});
    wait_lock(40000, cycles);
    check(lock, $sformatf("locked at ratio %0d/256 in %0d cycles", ratio, cycles));
  endtask

  // SSC field layout
  function automatic logic [31:0] ssc_value(input bit enable, input int depth, input int half);
    return {5'd0, 11'(half), 2'd0, 10'(depth), 3'd0, enable};
  endfunction
