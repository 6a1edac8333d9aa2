// Spread ramp and shadow apply

`timescale 1ns / 1ps

module huespan_spread #(
  parameter logic [12:0] RatioReset = 13'd4086
) (
  input  logic        clk,
  input  logic        rst_n,

  // shadow values and their precomputed step
  input  logic [12:0] ratio_shadow,
  input  logic        enable_shadow,
  input  logic [10:0] half_shadow,
  input  logic [21:0] quotient_shadow,   // floor(A / H), A = N x D in units of 2^-24
  input  logic [10:0] remainder_shadow,  // A mod H
  input  logic        shadow_ready,
  output logic        shadow_taken,

  input  logic        run_allowed,

  output logic [12:0] ratio,             // applied N, UQ5.8
  output logic        enable,            // applied spread enable
  output logic [21:0] offset             // N x delta, units of 2^-24
);

  logic [10:0] half;
  logic [21:0] quotient;
  logic [10:0] remainder;

  logic        delta_zero;
  logic [10:0] position;
  logic        rising;
  logic [10:0] residue;

  logic [12:0] ratio_next;
  logic        enable_next;
  logic [10:0] half_next;
  logic [21:0] quotient_next;
  logic [10:0] remainder_next;
  logic        running;

  logic [10:0] position_next;
  logic        rising_next;
  logic [21:0] offset_next;
  logic [10:0] residue_next;
  logic [11:0] residue_sum;
  logic        carry;

  // take the shadow values only where delta is zero
  assign delta_zero   = (position == 11'd0) && (offset == 22'd0);
  assign shadow_taken = shadow_ready && delta_zero;

  assign ratio_next     = shadow_taken ? ratio_shadow     : ratio;
  assign enable_next    = shadow_taken ? enable_shadow    : enable;
  assign half_next      = shadow_taken ? half_shadow      : half;
  assign quotient_next  = shadow_taken ? quotient_shadow  : quotient;
  assign remainder_next = shadow_taken ? remainder_shadow : remainder;
  assign running        = run_allowed && enable_next
                          && !(shadow_taken && ratio_shadow != ratio);

  // Step the offset N x delta by A / H a cycle, carrying the remainder, so that it reaches
  // exactly A at position H and exactly zero again at position 0.
  always_comb begin
    position_next = position;
    rising_next   = rising;
    offset_next   = offset;
    residue_next  = residue;
    residue_sum   = '0;
    carry         = 1'b0;

    if (!running) begin
      position_next = '0;
      rising_next   = 1'b1;
      offset_next   = '0;
      residue_next  = '0;
    end else if (rising) begin
      residue_sum   = {1'b0, residue} + {1'b0, remainder_next};
      carry         = residue_sum >= {1'b0, half_next};
      residue_next  = 11'(carry ? residue_sum - {1'b0, half_next} : residue_sum);
      offset_next   = offset + quotient_next + 22'(carry);
      position_next = position + 11'd1;
      rising_next   = position_next < half_next;
    end else begin
      carry         = residue < remainder_next;
      residue_next  = carry ? residue + half_next - remainder_next : residue - remainder_next;
      offset_next   = offset - quotient_next - 22'(carry);
      position_next = position - 11'd1;
      rising_next   = position_next == 11'd0;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ratio     <= RatioReset;
      enable    <= 1'b0;
      half      <= 11'd1;
      quotient  <= '0;
      remainder <= '0;
      position  <= '0;
      rising    <= 1'b1;
      offset    <= '0;
      residue   <= '0;
    end else begin
      ratio     <= ratio_next;
      enable    <= enable_next;
      half      <= half_next;
      quotient  <= quotient_next;
      remainder <= remainder_next;
      position  <= position_next;
      rising    <= rising_next;
      offset    <= offset_next;
      residue   <= residue_next;
    end
  end

endmodule
