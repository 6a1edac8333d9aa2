// Analog core model

`timescale 1ns / 1fs

// Time is a real number of seconds, advanced from one event to the next: a reference edge,
// an edge of any of the ring's eight phases, the end of a PFD reset, or an fb edge. Between
// events the pump current is constant, so the filter is solved exactly and the ring's phase
// is the exact integral of its frequency; a ring edge is found by Newton's method on that
// integral. Simulation time follows each event, so the logic sees ref and fb as clocks.
module huespan_analog_model
  import huespan_model_pkg::*;
(
  output logic        ref_clk,
  output logic        fb,
  input  logic [3:0]  band,
  input  logic [4:0]  trim,
  input  logic        pre_mid,
  input  logic        pre_lo,
  input  logic        pre_hi,
  input  logic        pfd_en,
  input  logic        obuf_en,
  input  logic        bias_pd,
  input  logic [4:0]  m,
  input  logic        ms,
  input  logic [7:0]  sel,
  input  logic        tsel,
  input  logic [31:0] w
);

  localparam real Never = 1.0e30;

  huespan_pfd_model pfd (.en(pfd_en));
  huespan_cp_model  cp  (.trim, .bias_pd);
  huespan_lpf_model lpf (.pre_mid, .pre_lo, .pre_hi);
  huespan_vco_model vco (.band, .bias_pd);
  huespan_div_model div (.m, .ms);
  huespan_pi_model  pi  (.sel, .tsel, .w);

  // time now, and what the testbench reads at each fb rise
  real    t = 0.0;
  real    t_ref_rise = -1.0;
  real    t_ref_next = 0.0;
  real    t_fb_rise = -1.0;
  real    t_fb_before = -1.0;
  int     fb_count = 0;
  real    fb_ring_period = 0.0;

  // scheduled edges
  real    t_ref_toggle;
  real    fb_queue[$];

  // the edge table's share of each fb edge, so that a testbench can take the interpolator's
  // own error out of a period it checks against the logic's codes
  real    fb_error_queue[$];
  real    fb_error = 0.0;
  real    fb_error_before = 0.0;
  real    t_fb_fall = Never;

  // ph0 edges since the last fb rise, for the ring's mean period
  real    ph0_first = -1.0;
  real    ph0_last = -1.0;
  int     ph0_count = 0;

  function automatic real ref_period();
    return 1.0 / f_ref;
  endfunction

  // time from now to the next ring edge under pump current i, or Never if it lies past limit
  function automatic real ring_edge_delay(real i, real limit);
    real target, h, low, high, gap, vctrl_h, vc1_h, area;
    target = vco.next_edge_phase() - vco.theta;
    if (target <= 0.0) return 0.0;
    lpf.response(limit, i, vctrl_h, vc1_h, area);
    if (vco.phase_gain(limit, area) < target) return Never;
    low = 0.0;
    high = limit;
    h = target / vco.frequency(lpf.vctrl);
    if (!(h > low && h < high)) h = 0.5 * (low + high);
    for (int k = 0; k < 60; k++) begin
      lpf.response(h, i, vctrl_h, vc1_h, area);
      gap = vco.phase_gain(h, area) - target;
      if (gap > 0.0) high = h; else low = h;
      if (magnitude(gap) < 1e-13) break;
      h = h - gap / vco.frequency(vctrl_h);
      if (!(h > low && h < high)) h = 0.5 * (low + high);
    end
    return h;
  endfunction

  // power-up: the ring's fixed current starts again from zero
  bit     bias_off = 1'b0;

  function automatic void power_up();
    vco.power_up(t);
  endfunction

  // move every later ring edge by dt (the testbench's start offset)
  function automatic void delay_ring(real dt);
    vco.theta -= dt * vco.frequency(lpf.vctrl);
  endfunction

  function automatic void ring_edge();
    int  j, d;
    logic q_rise;
    j = vco.take_edge();
    if (j == 0) begin
      if (ph0_first < 0.0) ph0_first = t;
      ph0_last = t;
      ph0_count++;
      q_rise = div.ph0_edge(vco.edge_count);
      if (q_rise) pi.capture();
    end
    d = div.divided_index(vco.edge_count);
    if (d >= 0 && pi.record(d, t)) begin
      fb_queue.push_back(pi.fb_time(1.0 / vco.frequency(lpf.vctrl)));
      fb_error_queue.push_back(pi.table_error);
    end
  endfunction

  function automatic void fb_rise();
    fb = 1'b1;
    pfd.fb_edge(t);
    t_fb_before = t_fb_rise;
    t_fb_rise = t;
    fb_error_before = fb_error;
    fb_error = (fb_error_queue.size() > 0) ? fb_error_queue.pop_front() : 0.0;
    fb_count++;
    fb_ring_period = (ph0_count > 1) ? (ph0_last - ph0_first) / (ph0_count - 1) : 0.0;
    ph0_first = -1.0;
    ph0_count = 0;
    t_fb_fall = t + 3.0 / vco.frequency(lpf.vctrl);
  endfunction

  function automatic void ref_toggle();
    ref_clk = !ref_clk;
    if (ref_clk) begin
      t_ref_rise = t;
      t_ref_next = t + ref_period();
      pfd.ref_edge(t);
    end
    t_ref_toggle += 0.5 * ref_period();
  endfunction

  initial begin
    real i, limit, h, t_next, vctrl_h, vc1_h, area;
    int  kind;
    ref_clk = 1'b0;
    fb = 1'b0;
    t_ref_toggle = 0.5 * ref_period();
    t_ref_next = t_ref_toggle;
    vco.power_up(0.0);
    forever begin
      // the bias starts again when its power-down is released
      if (bias_off && !bias_pd) vco.power_up(t);
      bias_off = bias_pd;
      vco.settle(t);

      if (!pfd_en) pfd.hold();
      i = cp.current(pfd.up, pfd.dn, lpf.vctrl);

      // Stop the pump at the rails: it cannot drive vctrl above vdd or below ground, and a
      // ring that cannot reach its target would otherwise run up a line past the supply.
      if ((i > 0.0 && lpf.vctrl >= vdd) || (i < 0.0 && lpf.vctrl <= 0.0)) i = 0.0;

      // pick the next event: 0 ref, 1 pfd reset, 2 fb rise, 3 fb fall, 4 ring edge
      t_next = t_ref_toggle;
      kind = 0;
      if (pfd.t_clear >= 0.0 && pfd.t_clear < t_next) begin t_next = pfd.t_clear; kind = 1; end
      if (fb_queue.size() > 0 && fb_queue[0] < t_next) begin t_next = fb_queue[0]; kind = 2; end
      if (t_fb_fall < t_next) begin t_next = t_fb_fall; kind = 3; end
      limit = (t_next > t) ? t_next - t : 0.0;
      h = ring_edge_delay(i, limit);
      if (h < Never) begin t_next = t + h; kind = 4; end

      // wait for the event, so that the testbench reads the state of now, then solve the
      // interval exactly
      if (t_next * 1.0e9 > $realtime) #(t_next * 1.0e9 - $realtime);
      h = (t_next > t) ? t_next - t : 0.0;
      lpf.response(h, i, vctrl_h, vc1_h, area);
      vco.advance(h, area);
      lpf.advance(h, i);
      t = t + h;

      case (kind)
        0: ref_toggle();
        1: pfd.hold();
        2: begin void'(fb_queue.pop_front()); fb_rise(); end
        3: begin fb = 1'b0; t_fb_fall = Never; end
        default: if (vco.theta >= vco.next_edge_phase() - 1e-9) ring_edge();
      endcase

      // Wait 1 fs after a reference edge: the logic takes the edge in that time, and the next
      // interval must see its new outputs.
      if (kind == 0) #(1.0e-6);
    end
  end

  // obuf_en gates only the output buffer, which this model leaves out
  wire unused = obuf_en;

endmodule
