// Divider and phase register model

`timescale 1ns / 1fs

// The counter counts ph0 edges and takes (m, ms) at the reload that starts a count; q rises
// on the ph0 edge that ends it. The register gives d_j on the ring edge 1.5 + j/8 cycles
// after that ph0 edge (d0 on ph4 one cycle late, d8 = d0 one cycle later).
module huespan_div_model
  import huespan_model_pkg::*;
(
  input logic [4:0] m,
  input logic       ms
);

  int     count_left = 8;
  int     m_count = 8;
  longint edge_q = -1000;

  // M = clamp(m, 7, 16) + ms, and 16 for any m of 16 or more
  function automatic int modulus(logic [4:0] m_in, logic ms_in);
    if (m_in[4]) return 16;
    return (m_in < 5'd7 ? 7 : int'(m_in)) + int'(ms_in);
  endfunction

  // count one ph0 edge; true when it ends the count (q rises)
  function automatic bit ph0_edge(longint ring_edge);
    count_left -= 1;
    if (count_left > 0) return 1'b0;
    m_count = modulus(m, ms);
    count_left = m_count;
    edge_q = ring_edge;
    return 1'b1;
  endfunction

  // index j of the divided phase d_j that this ring edge makes, or -1
  function automatic int divided_index(longint ring_edge);
    longint j;
    j = ring_edge - edge_q - 12;
    return (j >= 0 && j <= 8) ? int'(j) : -1;
  endfunction

endmodule
