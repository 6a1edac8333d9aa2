// Loop-run logic for ngspice d_cosim

`timescale 1ns / 1ps

// The ngspice Icarus shim keeps one 32-bit word a port, so the 61 output bits leave on two
// ports. Their bits are adjacent in the d_cosim output list: dout_hi is dout[60:32] and
// dout_lo is dout[31:0], most significant bit first. The preset code follows din in the
// input list.
module huespan_cosim (
  input  logic [24:0] din,
  input  logic [7:0]  code_in,
  output logic [28:0] dout_hi,
  output logic [31:0] dout_lo
);

  logic [4:0]  m;
  logic        ms;
  logic [7:0]  sel;
  logic        tsel;
  logic [31:0] w;
  logic [3:0]  band;
  logic [4:0]  trim;
  logic        pfd_en, lpf_set, lpf_setb, obuf_en, bias_pd;

  huespan_loop_logic logic_core (
    .ref_clk  (din[24]),
    .rst_n    (din[23]),
    .loop_open(din[22]),
    .ratio    (din[21:9]),
    .band_in  (din[8:5]),
    .trim_in  (din[4:0]),
    .code_in,
    .m, .ms, .sel, .tsel, .w, .band, .trim,
    .pfd_en, .lpf_set, .lpf_setb, .obuf_en, .bias_pd
  );

  assign {dout_hi, dout_lo} = {m, ms, sel, tsel, w, band, trim,
                               pfd_en, lpf_set, lpf_setb, obuf_en, bias_pd};

endmodule
