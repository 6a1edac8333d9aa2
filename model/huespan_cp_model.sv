// Charge pump model

`timescale 1ns / 1fs

// Icp = icp_unit * (10 + trim) at vmid. icp_unit comes from the pump's gain (charge a cycle per
// second of phase offset) in a phase-offset sweep of pfd and cp, not from its DC current. Away
// from vmid UP and DN follow the shares of the pump's DC sweep, which fall toward the rails.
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
  function automatic real current(logic up, logic dn, real vctrl);
    real i;
    i = -i_leak;
    if (up) i += icp() * (1.0 + 0.5 * mismatch) * pump_share(real'(trim), vctrl, 1'b1);
    if (dn) i -= icp() * (1.0 - 0.5 * mismatch) * pump_share(real'(trim), vctrl, 1'b0);
    return i;
  endfunction

endmodule
