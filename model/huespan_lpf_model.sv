// Loop filter model

`timescale 1ns / 1fs

// vctrl carries C2 and R to C1. With the charge Q = C2 vctrl + C1 vc1 and the difference
// u = vctrl - vc1, a pump current I gives dQ/dt = I and du/dt = I / C2 - u / tau with
// tau = R C1 C2 / (C1 + C2), solved exactly over each interval of constant I.
module huespan_lpf_model
  import huespan_model_pkg::*;
(
  input logic pre_mid,
  input logic pre_lo,
  input logic pre_hi
);

  real vctrl = 0.9;
  real vc1 = 0.9;

  function automatic bit preset_on();
    return pre_mid || pre_lo || pre_hi;
  endfunction

  // the tap the preset selector puts on vctrl and C1; two taps at once share it
  function automatic real preset_level();
    real sum;
    int  count;
    sum = 0.0;
    count = 0;
    if (pre_mid) begin sum += tap_mid * vdd; count++; end
    if (pre_lo)  begin sum += tap_lo * vdd;  count++; end
    if (pre_hi)  begin sum += tap_hi * vdd;  count++; end
    return sum / count;
  endfunction

  function automatic real tau();
    return r * c1 * c2 / (c1 + c2);
  endfunction

  // state after h seconds of pump current i, and the integral of vctrl over them
  function automatic void response(input real h, input real i, output real vctrl_h,
                                   output real vc1_h, output real area);
    real c_total, q0, u0, u_end, decay, level, t;
    if (preset_on()) begin
      // the selector's resistance outweighs the pump: both nodes settle to the tap
      level = preset_level();
      decay = $exp(-h / tau_preset);
      vctrl_h = level + (vctrl - level) * decay;
      vc1_h = level + (vc1 - level) * decay;
      area = level * h + (vctrl - level) * tau_preset * (1.0 - decay);
      return;
    end
    c_total = c1 + c2;
    t = tau();
    q0 = c2 * vctrl + c1 * vc1;
    u0 = vctrl - vc1;
    u_end = i * r * c1 / c_total;
    decay = $exp(-h / t);
    vctrl_h = (q0 + i * h + c1 * (u_end + (u0 - u_end) * decay)) / c_total;
    vc1_h = (q0 + i * h - c2 * (u_end + (u0 - u_end) * decay)) / c_total;
    area = (q0 * h + 0.5 * i * h * h + c1 * (u_end * h + (u0 - u_end) * t * (1.0 - decay)))
           / c_total;
  endfunction

  function automatic void advance(real h, real i);
    real vctrl_h, vc1_h, area;
    response(h, i, vctrl_h, vc1_h, area);
    vctrl = vctrl_h;
    vc1 = vc1_h;
  endfunction

endmodule
