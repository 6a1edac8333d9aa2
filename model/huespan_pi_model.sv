// Selector and interpolator model

`timescale 1ns / 1fs

// creg takes sel, tsel and w on q. The interpolator's edge lies between the ae and ao edges
// by the share of slices on ao, plus the edge table's error for that code and the path
// delay. Torn codes are kept as they come: several hot inputs of one multiplexer give the
// mean of their edges, none gives no edge on that side.
module huespan_pi_model
  import huespan_model_pkg::*;
(
  input logic [7:0]  sel,
  input logic        tsel,
  input logic [31:0] w
);

  logic [7:0]  sel_q = 8'b0000_0011;
  logic        tsel_q = 1'b0;
  logic [31:0] w_q = '0;
  real         d_time[9];
  logic [8:0]  seen = '0;
  bit          made = 1'b1;
  real         table_error = 0.0;

  // creg on q
  function automatic void capture();
    sel_q = sel;
    tsel_q = tsel;
    w_q = w;
    seen = '0;
    made = 1'b0;
  endfunction

  // register index of multiplexer input k
  function automatic int source(int k);
    return (k == 0 && tsel_q) ? 8 : k;
  endfunction

  function automatic logic [8:0] needed();
    logic [8:0] mask;
    mask = '0;
    for (int k = 0; k < 8; k++)
      if (sel_q[k]) mask[source(k)] = 1'b1;
    return mask;
  endfunction

  function automatic int slices();
    return $countones(w_q);
  endfunction

  // code p = 32 i + s, or -1 unless sel has two adjacent hot bits and w and tsel agree
  function automatic int code();
    int i, n, s;
    n = slices();
    if ($countones(sel_q) != 2) return -1;
    i = -1;
    for (int k = 0; k < 8; k++)
      if (sel_q[k] && sel_q[(k + 1) % 8]) i = k;
    if (i < 0 || tsel_q != (i == 7)) return -1;
    if (w_q != (32'hffff_ffff >> (32 - n)) && n != 0) return -1;
    s = (i % 2 == 0) ? n : 32 - n;
    if (s < 0 || s > 31) return -1;
    return 32 * i + s;
  endfunction

  // record a divided edge; true once every selected edge of this count is in
  function automatic bit record(int j, real t);
    d_time[j] = t;
    seen[j] = 1'b1;
    return !made && needed() != '0 && (seen & needed()) == needed();
  endfunction

  // fb edge time, from the selected edges and the ring period now
  function automatic real fb_time(real period);
    real t_ae, t_ao, t_mix, share;
    int  count_ae, count_ao, p;
    t_ae = 0.0;
    t_ao = 0.0;
    count_ae = 0;
    count_ao = 0;
    for (int k = 0; k < 8; k++) begin
      if (!sel_q[k]) continue;
      if (k % 2 == 0) begin t_ae += d_time[source(k)]; count_ae++; end
      else begin t_ao += d_time[source(k)]; count_ao++; end
    end
    share = real'(slices()) / 32.0;
    if (count_ae == 0) t_mix = t_ao / count_ao;
    else if (count_ao == 0) t_mix = t_ae / count_ae;
    else t_mix = (1.0 - share) * t_ae / count_ae + share * t_ao / count_ao;
    p = code();
    table_error = (p >= 0) ? edge_error[p] * period / 256.0 : 0.0;
    t_mix += table_error;
    made = 1'b1;
    return t_mix + path_delay;
  endfunction

endmodule
