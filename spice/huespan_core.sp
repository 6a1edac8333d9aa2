* Huespan core

* The analog core of the PLL: every block below is a transistor subcircuit netlisted from
* its schematic. The logic (accumulator, decoder, presets) sits outside and drives m/ms and
* the code word c_in[40:0] = {sel[7:0], tsel, w[31:0]}, which creg retimes on q.
.subckt huespan_core vdd vss ref clk_out vctrl
+ m4 m3 m2 m1 m0 ms
+ c_in40 c_in39 c_in38 c_in37 c_in36 c_in35 c_in34 c_in33 c_in32 c_in31 c_in30 c_in29 c_in28 c_in27 c_in26 c_in25 c_in24 c_in23 c_in22 c_in21 c_in20 c_in19 c_in18 c_in17 c_in16 c_in15 c_in14 c_in13 c_in12 c_in11 c_in10 c_in9 c_in8 c_in7 c_in6 c_in5 c_in4 c_in3 c_in2 c_in1 c_in0
+ band3 band2 band1 band0
+ trim4 trim3 trim2 trim1 trim0
+ pfd_en pre_mid pre_lo pre_hi obuf_en bias_pd

* references and taps
xbias vdd vss bias_pd ibn_vco ibn_ota icp_ref vmid vlo vhi bias

* phase detector, pump and filter; the filter's preset selector takes one of the three taps
xpfd vdd vss ref fb pfd_en up upb dn dnb pfd
xcp vdd vss up upb dn dnb trim4 trim3 trim2 trim1 trim0 icp_ref ibn_ota vctrl cp
xlpf vdd vss vctrl vmid vlo vhi pre_mid pre_lo pre_hi lpf

* eight-phase ring
xvco vdd vss vctrl ibn_vco band3 band2 band1 band0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vco

* fractional divider: counter and phase register, code register, selector, interpolator
xdiv vdd vss ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 m4 m3 m2 m1 m0 ms tsel q d0 d1 d2 d3 d4 d5 d6 d7 pchg div
xcreg vdd vss q c_in40 c_in39 c_in38 c_in37 c_in36 c_in35 c_in34 c_in33 c_in32 c_in31 c_in30 c_in29 c_in28 c_in27 c_in26 c_in25 c_in24 c_in23 c_in22 c_in21 c_in20 c_in19 c_in18 c_in17 c_in16 c_in15 c_in14 c_in13 c_in12 c_in11 c_in10 c_in9 c_in8 c_in7 c_in6 c_in5 c_in4 c_in3 c_in2 c_in1 c_in0
+ sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 tsel w31 w30 w29 w28 w27 w26 w25 w24 w23 w22 w21 w20 w19 w18 w17 w16 w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0 creg
xpsel vdd vss d0 d1 d2 d3 d4 d5 d6 d7 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 ae ao psel
xpi vdd vss ae ao w31 w30 w29 w28 w27 w26 w25 w24 w23 w22 w21 w20 w19 w18 w17 w16 w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0 pchg fb pi

* output clock to the serializer; disabled copies load ph1..ph7 as the buffer loads ph0, so
* the eight phases see equal loads
xobuf vdd vss ph0 obuf_en clk_out obuf
xobuf_load1 vdd vss ph1 vss nc_load1 obuf
xobuf_load2 vdd vss ph2 vss nc_load2 obuf
xobuf_load3 vdd vss ph3 vss nc_load3 obuf
xobuf_load4 vdd vss ph4 vss nc_load4 obuf
xobuf_load5 vdd vss ph5 vss nc_load5 obuf
xobuf_load6 vdd vss ph6 vss nc_load6 obuf
xobuf_load7 vdd vss ph7 vss nc_load7 obuf
.ends huespan_core
