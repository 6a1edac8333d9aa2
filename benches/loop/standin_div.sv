// Divider stand-in

`timescale 1ns / 1ps

// Behavioural divider with the transistor block's structure: a counter on ph0 that takes
// (m, ms) at its reload, q high for three ring cycles, and the eight-phase register.
// din = ph0..ph7, m[4:0], ms, tsel and dout = q, d0..d7, first name on the highest bit.
module standin_div (
  input  logic [14:0] din,
  output logic [8:0]  dout
);


  logic [7:0] ph;
  logic [4:0] m;
  logic       ms, tsel;
  logic [4:0] count = 5'd1;
  logic       ms_held = 1'b0;
  logic [1:0] high = 2'd0;
  logic       q, q1 = 1'b0;
  logic       d0 = 1'b0, d1 = 1'b0, d2 = 1'b0, d3 = 1'b0, d4 = 1'b0;
  logic       d5 = 1'b0, d6 = 1'b0, d7 = 1'b0, d8 = 1'b0;
  logic       reload;

  assign ph   = {din[7], din[8], din[9], din[10], din[11], din[12], din[13], din[14]};
  assign m    = din[6:2];
  assign ms   = din[1];
  assign tsel = din[0];

  function automatic logic [4:0] clamp(input logic [4:0] value);
    return value < 5'd7 ? 5'd7 : value > 5'd16 ? 5'd16 : value;
  endfunction

  // reload at 1 (ms = 0) or 0 (ms = 1), and always at 0
  assign reload = (count == 5'd0) || (count == 5'd1 && !ms_held);

  always @(posedge ph[0]) begin
    count   <= reload ? clamp(m) : count - 5'd1;
    ms_held <= reload ? ms : ms_held;
    high    <= reload ? 2'd3 : (high != 0 ? high - 2'd1 : 2'd0);
    q1      <= q;
  end
  assign q = (high != 0);

  // register: d_i = q1 on ph(4+i) for i < 4, d0 on ph(i-4) for i >= 4, d8 = d0 a cycle later
  always @(posedge ph[4]) begin
    d0 <= q1;
    d8 <= d0;
  end
  always @(posedge ph[5]) d1 <= q1;
  always @(posedge ph[6]) d2 <= q1;
  always @(posedge ph[7]) d3 <= q1;
  always @(posedge ph[0]) d4 <= d0;
  always @(posedge ph[1]) d5 <= d0;
  always @(posedge ph[2]) d6 <= d0;
  always @(posedge ph[3]) d7 <= d0;

  assign dout = {q, tsel ? d8 : d0, d1, d2, d3, d4, d5, d6, d7};

endmodule
