// Loop-run logic

`timescale 1ns / 1ps

module huespan_loop_logic (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        loop_open,
  input  logic [12:0] ratio,
  input  logic [3:0]  band_in,
  input  logic [4:0]  trim_in,
  input  logic [7:0]  code_in,
  output logic [4:0]  m,
  output logic        ms,
  output logic [7:0]  sel,
  output logic        tsel,
  output logic [31:0] w,
  output logic [3:0]  band,
  output logic [4:0]  trim,
  output logic        pfd_en,
  output logic        lpf_set,
  output logic        lpf_setb,
  output logic        obuf_en,
  output logic        bias_pd
);

  logic [28:0] word;
  logic [23:0] phase;
  logic [7:0]  sel_next;
  logic        tsel_next;
  logic [31:0] w_next;
  logic        started;

  huespan_fword fword (
    .clk(ref_clk), .rst_n, .ratio, .word
  );

  // Load the preset code at the first ref rise after reset, so that a run can place the
  // count of 15 and the index wrap where it is judged.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      started <= 1'b0;
    else
      started <= 1'b1;
  end

  huespan_accum accum (
    .clk(ref_clk), .rst_n, .word, .load(!started), .code_in, .phase, .m, .ms
  );

  huespan_decoder decoder (
    .code(phase[23:16]), .sel(sel_next), .tsel(tsel_next), .w(w_next)
  );

  // Register the codes of the step whose count is already presented, so that at every ref
  // rise the outputs hold codes_k beside (m, ms)_(k+1). The divider latches (m, ms) at the
  // reload that starts a count and creg latches the codes at the end of it.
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

  huespan_preset preset (
    .clk(ref_clk), .rst_n, .band_in, .trim_in, .loop_open,
    .band, .trim, .pfd_en, .lpf_set, .lpf_setb, .obuf_en, .bias_pd
  );

endmodule
