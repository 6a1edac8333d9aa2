// Ring oscillator model

`timescale 1ns / 1fs

module huespan_vco_model
  import huespan_model_pkg::*;
(
  input logic [3:0] band,
  input logic       bias_pd
);

  // ring phase in cycles of ph0, and the last phase edge in eighths of a cycle
  real    theta = 0.0;
  longint edge_count = 0;

  // Share of the fixed current still missing after power-up. Below the starving devices'
  // threshold the ring runs on the fixed current alone, so the band's frequency at 0 V is
  // taken as that current's part of the frequency at any vctrl.
  real    shortfall = 0.0;
  real    t_on = 0.0;

  // start the fixed current from zero at time t
  function automatic void power_up(real t);
    t_on = t;
    shortfall = (tau_bias > 0.0) ? 1.0 : 0.0;
  endfunction

  // the shortfall at time t, held over the interval that follows
  function automatic void settle(real t);
    shortfall = (tau_bias > 0.0 && t > t_on) ? $exp(-(t - t_on) / tau_bias) : 0.0;
    if (tau_bias > 0.0 && t <= t_on) shortfall = 1.0;
  endfunction

  // the band's curve, then drift and pushing, less the fixed current's shortfall
  function automatic real frequency(real vctrl);
    if (bias_pd) return 0.0;
    return ring_at(int'(band), vctrl) - shortfall * ring_at(int'(band), 0.0);
  endfunction

  // Phase gained over h seconds, given the integral of vctrl over them. The frequency is taken
  // at vctrl's mean: exact on a straight piece of the curve, and for a bend the error is the
  // curvature times vctrl's variance over h, which between two ring edges is far below a
  // femtosecond.
  function automatic real phase_gain(real h, real vctrl_area);
    if (h <= 0.0) return 0.0;
    return h * frequency(vctrl_area / h);
  endfunction

  function automatic void advance(real h, real vctrl_area);
    theta += phase_gain(h, vctrl_area);
  endfunction

  // ring phase of the next edge of any of the eight phases; ph_j rises at j/8
  function automatic real next_edge_phase();
    return real'(edge_count + 1) / 8.0;
  endfunction

  // take the edge: returns its phase index j
  function automatic int take_edge();
    edge_count += 1;
    return int'(edge_count % 8);
  endfunction

endmodule
