// Huespan control logic

`timescale 1ns / 1ps

module huespan_logic #(
  // The bias wait covers 8 tau of the ring bias low-pass (vco RF0 to RF2 and CF) at its largest
  // RC, res and cap high at 125 C: the kit's corner models put R 14 % and C 12 % over nominal
  // and give R C = 1.86 us, and the fitted pole with the diode's source path is 2.27 us at ss_hot
  // (1.73 us at tt), so 8 tau is 18.2 us, 910 cycles.
  parameter int          BiasWait     = 1024,
  parameter int          PresetWait   = 4096,
  parameter int          BandWait     = 32,
  parameter int          CountLength  = 1024,
  parameter int          LockCycles   = 1024,
  parameter int          AcquireLimit = 65536,
  parameter int          TrimProduct  = 4750,
  parameter logic [12:0] RatioReset   = 13'd4086,
  parameter logic [8:0]  DepthReset   = 9'd327,
  parameter logic [10:0] HalfReset    = 11'd794,
  parameter logic [9:0]  DriftReset   = 10'd123,
  parameter int          RampShift    = 16
) (
  // reference and reset
  input  logic        ref_clk,
  input  logic        rst_n,

  // register port, pclk = ref_clk
  input  logic [7:0]  paddr,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  // feedback clock from the interpolator
  input  logic        fb,

  // to the analog core
  output logic [3:0]  band,
  output logic [4:0]  trim,
  output logic        pre_mid,
  output logic        pre_lo,
  output logic        pre_hi,
  output logic        pfd_en,
  output logic        obuf_en,
  output logic        bias_pd,
  output logic [4:0]  m,
  output logic        ms,
  output logic [7:0]  sel,
  output logic        tsel,
  output logic [31:0] w,

  output logic        lock
);

  logic [12:0] ratio_shadow, ratio;
  logic        enable_shadow, enable;
  logic [10:0] half_shadow;
  logic [21:0] quotient_shadow;
  logic [10:0] remainder_shadow;
  logic        shadow_ready, shadow_taken;
  logic [3:0]  band_value;
  logic [4:0]  trim_value;
  logic        manual_band, manual_trim, loop_open, relock, power_down;
  logic [9:0]  drift;

  logic [7:0]  increment;
  logic        lost, cal_err, spread_allowed, calibrating, closed;
  logic [15:0] last_count, count_lo, count_hi;

  logic [21:0] offset;
  logic [28:0] word;
  logic [28:0] ratio_target, ratio_word, ramp_step;
  logic        ramping, run_allowed;
  logic        ratio_hold;
  logic [12:0] ratio_run;
  logic [12:0] ratio_count;
  logic        started;
  // Only the top eight bits of the phase form the code.
  /* verilator lint_off UNUSEDSIGNAL */
  logic [23:0] phase;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [7:0]  sel_next;
  logic        tsel_next;
  logic [31:0] w_next;

  huespan_regs #(
    .RatioReset(RatioReset), .DepthReset(DepthReset), .HalfReset(HalfReset),
    .DriftReset(DriftReset)
  ) regs (
    .clk(ref_clk), .rst_n,
    .paddr, .psel, .penable, .pwrite, .pwdata, .prdata, .pready, .pslverr,
    .lock, .lost, .cal_err, .band, .trim, .last_count, .count_lo, .count_hi, .calibrating,
    .spreading(enable && run_allowed),
    .ratio_shadow, .enable_shadow, .half_shadow, .quotient_shadow,
    .remainder_shadow, .shadow_ready, .shadow_taken,
    .band_value, .trim_value, .manual_band, .manual_trim, .loop_open, .relock, .power_down,
    .drift
  );

  huespan_fbcount fbcount (
    .fb, .ref_clk, .rst_n, .increment
  );

  huespan_sequencer #(
    .BiasWait(BiasWait), .PresetWait(PresetWait), .BandWait(BandWait),
    .CountLength(CountLength), .LockCycles(LockCycles), .AcquireLimit(AcquireLimit),
    .TrimProduct(TrimProduct)
  ) sequencer (
    .clk(ref_clk), .rst_n, .increment, .ratio, .drift,
    .band_value, .trim_value, .manual_band, .manual_trim, .loop_open, .relock, .power_down,
    .band, .trim, .pre_mid, .pre_lo, .pre_hi, .closed, .ratio_hold, .ratio_run, .ratio_count,
    .obuf_en, .bias_pd,
    .lock, .lost, .cal_err, .spread_allowed, .calibrating, .last_count, .count_lo, .count_hi
  );

  huespan_spread #(
    .RatioReset(RatioReset)
  ) spread (
    .clk(ref_clk), .rst_n,
    .ratio_shadow, .enable_shadow, .half_shadow, .quotient_shadow, .remainder_shadow,
    .shadow_ready, .shadow_taken, .run_allowed,
    .ratio, .enable, .offset
  );

  // Ramp the closed loop's ratio to a new one by 2^-16 of itself a cycle (0.0015 %), so that a
  // change that keeps lock moves the phase by tens of ps, not by ns. The ratio in use is held
  // while the sequencer judges a new one, and an open loop takes the ratio at once.
  assign ratio_target = {ratio_hold ? ratio_run : ratio, 16'd0};
  assign ramp_step    = ratio_word >> RampShift;
  assign ramping      = ratio_word != ratio_target;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      ratio_word <= {RatioReset, 16'd0};
    else if (!closed)
      ratio_word <= ratio_target;
    else if (ratio_target > ratio_word + ramp_step)
      ratio_word <= ratio_word + ramp_step;
    else if (ratio_target + ramp_step < ratio_word)
      ratio_word <= ratio_word - ramp_step;
    else
      ratio_word <= ratio_target;
  end

  // hold the spread at delta = 0 while the ratio ramps
  assign run_allowed = spread_allowed && !ramping;

  // divide by the integer count ratio while the loop is open
  always_comb begin
    if (!closed)
      word = {ratio_count, 16'd0};
    else
      word = ratio_word - {7'd0, offset};
  end

  // count 8 at the first ref rise after reset, as the loop-run logic does
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      started <= 1'b0;
    else
      started <= 1'b1;
  end

  huespan_accum accum (
    .clk(ref_clk), .rst_n, .word, .load(!started), .code_in(8'd0), .phase, .m, .ms
  );

  huespan_decoder decoder (
    .code(phase[23:16]), .sel(sel_next), .tsel(tsel_next), .w(w_next)
  );

  // Register the codes of the step whose count is already presented, so that at every ref
  // rise the outputs hold codes_k beside (m, ms)_(k+1).
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      sel  <= 8'b0000_0011;
      tsel <= 1'b0;
      w    <= '0;
    end else begin
      sel  <= sel_next;
      tsel <= tsel_next;
      w    <= w_next;
    end
  end

  // Enable the PFD on ref fall, half a cycle after the preset opens, so that it starts between
  // a feedback edge and the next reference edge. It also turns off half a cycle before a
  // preset closes.
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      pfd_en <= 1'b0;
    else
      pfd_en <= closed;
  end

endmodule
