// Logic and divider stand-in

`timescale 1ns / 1ps

// One Icarus instance serves a whole ngspice run, so when the divider is a stand-in it
// runs beside the loop-run logic in the same co-simulation. Ports in d_cosim order.
module standin_cosim (
  input  logic [24:0] din,
  input  logic [14:0] div_in,
  output logic [28:0] dout_hi,
  output logic [31:0] dout_lo,
  output logic [8:0]  div_out
);

  huespan_cosim logic_part (.din, .dout_hi, .dout_lo);

  standin_div div_part (.din(div_in), .dout(div_out));

endmodule
