// Frequency word

`timescale 1ns / 1ps

module huespan_fword (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [12:0] ratio,   // N, UQ5.8
  output logic [28:0] word     // W, UQ5.24
);

  localparam logic [12:0] RatioMin = 13'd8 << 8;
  localparam logic [12:0] RatioMax = 13'd16 << 8;

  logic [12:0] ratio_clamped;

  // hold N inside 8..16
  always_comb begin
    if (ratio < RatioMin)
      ratio_clamped = RatioMin;
    else if (ratio > RatioMax)
      ratio_clamped = RatioMax;
    else
      ratio_clamped = ratio;
  end

  // register one word a reference cycle; the spread ramp will scale it here
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      word <= {RatioMin, 16'd0};
    else
      word <= {ratio_clamped, 16'd0};
  end

endmodule
