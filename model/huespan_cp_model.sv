// Charge pump model

`timescale 1ns / 1fs

// Icp = icp_unit * (10 + trim). icp_unit comes from the pump's gain (charge a cycle per
// second of phase offset) in a phase-offset sweep of pfd and cp, not from its DC current.
module huespan_cp_model
  import huespan_model_pkg::*;
(
  input logic [4:0] trim,
  input logic       bias_pd
);

  function automatic real icp();
    if (bias_pd) return 0.0;
    return icp_unit * (10.0 + real'(trim));
  endfunction

  // current into vctrl
  function automatic real current(logic up, logic dn);
    real i;
    i = -i_leak;
    if (up) i += icp() * (1.0 + 0.5 * mismatch);
    if (dn) i -= icp() * (1.0 - 0.5 * mismatch);
    return i;
  endfunction

endmodule
