// Behavioural stand-in for the analog core

`timescale 1ns / 1ps

// The ring follows a typical-corner band table that the oscillator bench gave on an earlier
// ring, at preset taps of 0.65, 0.9 and 1.15 V, joined by straight lines. The filter sits on the preset tap that is selected; with
// the PFD on and no preset it slews vctrl towards the voltage that puts the ring on
// W x 50 MHz and, once there, makes fb a copy of ref. The divider is ideal: fb has period
// W x T while the loop is not locked.
module analog_standin (
  input  logic        ref_clk,
  input  logic [3:0]  band,
  input  logic        pre_mid,
  input  logic        pre_lo,
  input  logic        pre_hi,
  input  logic        pfd_en,
  input  logic        bias_pd,
  input  logic [28:0] word,
  output logic        fb
);

  localparam real VLow  = 0.65;
  localparam real VMid  = 0.9;
  localparam real VHigh = 1.15;
  localparam real VMin  = 0.45;   // reach of the closed loop
  localparam real VMax  = 1.35;
  localparam real Slew  = 0.002;  // V a ref cycle while acquiring

  real table_lo  [16] = '{331, 345, 361, 378, 398, 419, 442, 469, 499, 532, 571, 615, 668, 729, 803, 892};
  real table_mid [16] = '{366, 382, 399, 418, 439, 462, 488, 517, 550, 586, 628, 676, 733, 799, 878, 973};
  real table_hi  [16] = '{399, 416, 435, 455, 478, 503, 530, 561, 597, 636, 681, 732, 793, 863, 947, 1047};

  real scale = 1.0;        // multiplies every frequency (drift, corner)
  real gain_scale = 1.0;   // multiplies the tuning slope about vmid

  real vctrl = VMid;
  bit  locked = 1'b0;
  int  preset_errors = 0;  // more than one tap, or the PFD on during a preset

  function automatic real frequency(input int b, input real v);
    real f;
    if (v < VMid)
      f = table_mid[b] + (v - VMid) * (table_mid[b] - table_lo[b]) / (VMid - VLow);
    else
      f = table_mid[b] + (v - VMid) * (table_hi[b] - table_mid[b]) / (VHigh - VMid);
    f = table_mid[b] + (f - table_mid[b]) * gain_scale;
    f = f * scale;
    return (f < 50.0) ? 50.0 : f;
  endfunction

  function automatic real ratio_of(input logic [28:0] value);
    return real'(value) / 16777216.0;
  endfunction

  // find the vctrl that puts band b on f, by bisection over 0..1.8 V
  function automatic real voltage_for(input int b, input real f);
    real low = 0.0, high = 1.8;
    for (int i = 0; i < 40; i++) begin
      if (frequency(b, (low + high) / 2) < f)
        low = (low + high) / 2;
      else
        high = (low + high) / 2;
    end
    return (low + high) / 2;
  endfunction

  // move vctrl each ref cycle
  always @(posedge ref_clk) begin
    real need;
    if ((int'(pre_mid) + int'(pre_lo) + int'(pre_hi) > 1)
        || (pfd_en && (pre_mid || pre_lo || pre_hi)))
      preset_errors++;
    if (pre_mid || pre_lo || pre_hi) begin
      vctrl  = pre_mid ? VMid : pre_lo ? VLow : VHigh;
      locked = 1'b0;
    end else if (pfd_en && !bias_pd) begin
      need = voltage_for(int'(band), ratio_of(word) * 50.0);
      if (need > VMax) need = VMax;
      if (need < VMin) need = VMin;
      if (vctrl < need - Slew) vctrl = vctrl + Slew;
      else if (vctrl > need + Slew) vctrl = vctrl - Slew;
      else vctrl = need;
      locked = (vctrl == need)
               && (frequency(int'(band), vctrl) > 0.999 * ratio_of(word) * 50.0)
               && (frequency(int'(band), vctrl) < 1.001 * ratio_of(word) * 50.0);
    end else
      locked = 1'b0;
  end

  // make fb
  initial fb = 1'b0;

  always begin
    real period;
    if (bias_pd) begin
      fb = 1'b0;
      @(posedge ref_clk);
    end else if (locked) begin
      @(posedge ref_clk);
      #0.3 fb = 1'b1;
      #5.0 fb = 1'b0;
    end else begin
      period = ratio_of(word) * 1000.0 / frequency(int'(band), vctrl);
      if ($isunknown(word) || $isunknown(band) || !(period > 1.0))
        period = 20.0;
      #(period / 2) fb = 1'b1;
      #(period / 2) fb = 1'b0;
    end
  end

endmodule
