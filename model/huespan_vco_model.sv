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

  // drift with temperature
  function automatic real temperature_scale();
    return 1.0 + vco_tc * (temp - 27.0);
  endfunction

  // f = offset + gain * vctrl
  function automatic real gain();
    if (bias_pd) return 0.0;
    return vco_kv[band] * temperature_scale();
  endfunction

  function automatic real offset();
    if (bias_pd) return 0.0;
    return (vco_f0[band] - vco_kv[band] * vco_vref) * temperature_scale()
           + vco_push * (vdd - vdd_nominal);
  endfunction

  function automatic real frequency(real vctrl);
    return offset() + gain() * vctrl;
  endfunction

  // phase gained over h seconds, given the integral of vctrl over them
  function automatic real phase_gain(real h, real vctrl_area);
    return offset() * h + gain() * vctrl_area;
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
