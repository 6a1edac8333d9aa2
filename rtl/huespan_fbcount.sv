// Feedback edge counter

`timescale 1ns / 1ps

module huespan_fbcount (
  input  logic       fb,
  input  logic       ref_clk,
  input  logic       rst_n,
  output logic [7:0] increment   // fb rises seen in the last ref cycle
);

  logic [7:0] count_fb;
  logic [7:0] count_next;
  logic [7:0] gray_fb;
  logic [7:0] gray_meta, gray_ref;
  logic [7:0] binary, binary_last;

  // count fb rises; only one Gray bit moves per edge
  assign count_next = count_fb + 8'd1;

  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n) begin
      count_fb <= '0;
      gray_fb  <= '0;
    end else begin
      count_fb <= count_next;
      gray_fb  <= count_next ^ (count_next >> 1);
    end
  end

  // Bring the Gray count across on ref fall through two flops. At lock fb rises next to ref
  // rise, so sampling half a cycle away makes every count exact and a one-cycle slip visible.
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      gray_meta <= '0;
      gray_ref  <= '0;
    end else begin
      gray_meta <= gray_fb;
      gray_ref  <= gray_meta;
    end
  end

  // convert to binary and take the difference from the last cycle
  always_comb begin
    for (int i = 0; i < 8; i++)
      binary[i] = ^(gray_ref >> i);
  end

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      binary_last <= '0;
      increment   <= '0;
    end else begin
      binary_last <= binary;
      increment   <= binary - binary_last;
    end
  end

endmodule
