// Preset and enables for the loop run

`timescale 1ns / 1ps

module huespan_preset (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] band_in,
  input  logic [4:0] trim_in,
  input  logic       loop_open,
  output logic [3:0] band,
  output logic [4:0] trim,
  output logic       pfd_en,
  output logic       lpf_set,
  output logic       lpf_setb,
  output logic       obuf_en,
  output logic       bias_pd
);

  // register band, trim and the preset switch on ref rise
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      band     <= 4'd0;
      trim     <= 5'd11;
      lpf_set  <= 1'b1;
      lpf_setb <= 1'b0;
      obuf_en  <= 1'b0;
      bias_pd  <= 1'b0;
    end else begin
      band     <= band_in;
      trim     <= trim_in;
      lpf_set  <= loop_open;
      lpf_setb <= !loop_open;
      obuf_en  <= 1'b1;
      bias_pd  <= 1'b0;
    end
  end

  // Enable the PFD on ref fall, half a cycle after the preset switch opens, so that it
  // starts between a feedback edge and the next reference edge.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      pfd_en <= 1'b0;
    else
      pfd_en <= !lpf_set;
  end

endmodule
