// Phase detector model

`timescale 1ns / 1fs

// Tri-state: ref sets up, fb sets dn, and once both are high the AND resets both after
// t_reset. With en low the flops are held in reset.
module huespan_pfd_model
  import huespan_model_pkg::*;
(
  input logic en
);

  logic up = 1'b0;
  logic dn = 1'b0;
  real  t_clear = -1.0;

  function automatic void hold();
    up = 1'b0;
    dn = 1'b0;
    t_clear = -1.0;
  endfunction

  function automatic void ref_edge(real t);
    if (!en) return;
    up = 1'b1;
    if (dn && t_clear < 0.0) t_clear = t + t_reset;
  endfunction

  function automatic void fb_edge(real t);
    if (!en) return;
    dn = 1'b1;
    if (up && t_clear < 0.0) t_clear = t + t_reset;
  endfunction

endmodule
