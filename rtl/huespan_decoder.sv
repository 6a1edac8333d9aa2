// Selector and interpolator decoder

`timescale 1ns / 1ps

module huespan_decoder (
  input  logic [7:0]  code,    // p = phi[23:16]
  output logic [7:0]  sel,
  output logic        tsel,
  output logic [31:0] w
);

  logic [2:0] index;
  logic [4:0] step;
  logic [5:0] count;

  assign index = code[7:5];
  assign step  = code[4:0];

  // select the pair d_i, d_(i+1); even bits feed ae, odd bits ao
  always_comb begin
    sel = '0;
    sel[index]        = 1'b1;
    sel[index + 3'd1] = 1'b1;
  end

  // d8 replaces d0 when the pair is (d7, d0)
  assign tsel = (index == 3'd7);

  // count the slices on ao: s toward d_(i+1) for even i, 32 - s away from d_i for odd i
  assign count = index[0] ? 6'd32 - {1'b0, step} : {1'b0, step};

  always_comb begin
    for (int j = 0; j < 32; j++)
      w[j] = (6'(j) < count);
  end

endmodule
