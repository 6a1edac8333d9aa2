// Phase accumulator

`timescale 1ns / 1ps

module huespan_accum (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [28:0] word,    // W_k, UQ5.24
  input  logic        load,    // take the preset code instead of a step
  input  logic [7:0]  code_in, // preset code p, the top eight bits of phi
  output logic [23:0] phase,   // phi of the step whose count is presented
  output logic [4:0]  m,       // floor(W) of that step
  output logic        ms       // its carry
);

  localparam logic [28:0] WordMin = 29'd7 << 24;
  localparam logic [28:0] WordMax = 29'd16 << 24;

  logic [28:0] word_clamped;
  logic [24:0] sum;

  // keep every count M = m + ms inside 7..16
  always_comb begin
    if (word < WordMin)
      word_clamped = WordMin;
    else if (word > WordMax)
      word_clamped = WordMax;
    else
      word_clamped = word;
  end

  // add the fractional part; the carry lengthens this step's count by one
  assign sum = {1'b0, phase} + {1'b0, word_clamped[23:0]};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= '0;
      m     <= 5'd8;
      ms    <= 1'b0;
    end else if (load) begin
      // as in reset: a count of 8 beside the preset code
      phase <= {code_in, 16'd0};
      m     <= 5'd8;
      ms    <= 1'b0;
    end else begin
      phase <= sum[23:0];
      m     <= word_clamped[28:24];
      ms    <= sum[24];
    end
  end

endmodule
