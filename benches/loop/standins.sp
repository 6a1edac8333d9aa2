* Huespan behavioural stand-ins

* Behavioural stand-ins with the ports of the transistor blocks, used only while the loop was
* first closed and one block at a time was swapped for its transistors. The loop bench takes
* them with --standins, and the settling run of the two-run form takes the ring and the divider
* path from here. The bench writes the corner's levels for VHALF and VFULL, and for PI_DELAY the
* interpolator's delay line, fitted to the transistor path at the corner.

.model sb_adc adc_bridge(in_low=VHALF in_high=VHALF rise_delay=20p fall_delay=20p)
.model sb_dac dac_bridge(out_low=0 out_high=VFULL t_rise=50p t_fall=50p)
.model sb_dff d_dff(clk_delay=60p set_delay=60p reset_delay=60p rise_delay=20p fall_delay=20p)
.model sb_and d_and(rise_delay=200p fall_delay=20p)
.model sb_or d_or(rise_delay=20p fall_delay=20p)
.model sb_inv d_inverter(rise_delay=10p fall_delay=10p)
.model sb_dff_fast d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=5p fall_delay=5p)
.model sb_and_fast d_and(rise_delay=5p fall_delay=5p)
.model sb_or_fast d_or(rise_delay=5p fall_delay=5p)
.model sb_xor_fast d_xor(rise_delay=5p fall_delay=5p)
.model sb_buf_fast d_buffer(rise_delay=5p fall_delay=5p)
.model sb_one d_pullup
.model sb_zero d_pulldown

* ideal references: currents into the receivers' diodes, taps as fractions of vdd
.subckt bias vdd vss pd ibn_vco ibn_ota icp_ref vmid vlo vhi
ivco vdd ibn_vco 20u
iota vdd ibn_ota 10u
iref vdd icp_ref 20u
emid vmid vss vdd vss 0.5
elo vlo vss vdd vss 0.36111
ehi vhi vss vdd vss 0.63889
.ends bias

* tri-state PFD: two flops with a delayed AND reset
.subckt pfd vdd vss ref fb en up upb dn dnb
abr [ref fb en] [dref dfb den] sb_adc
aone one sb_one
azero zero sb_zero
aenb den denb sb_inv
aupf one dref zero rst dup dupb sb_dff
adnf one dfb zero rst ddn ddnb sb_dff
aand [dup ddn] rstand sb_and
aor [rstand denb] rst sb_or
adac [dup dupb ddn ddnb] [up upb dn dnb] sb_dac
.ends pfd

* pump: ideal steered currents, Icp = 2 uA * (10 + trim)
.subckt cp vdd vss up upb dn dnb trim4 trim3 trim2 trim1 trim0 icp_ref ibn_ota vctrl
rref icp_ref vss 10k
rota ibn_ota vss 10k
bcp vss vctrl i = 2u*(10 + 16*u(v(trim4)-VHALF) + 8*u(v(trim3)-VHALF) + 4*u(v(trim2)-VHALF) + 2*u(v(trim1)-VHALF) + u(v(trim0)-VHALF))
+ * (0.5*(1+tanh(20*(v(up)-VHALF))) - 0.5*(1+tanh(20*(v(dn)-VHALF))))
.ends cp

* filter with ideal parts
.subckt lpf vdd vss vctrl vmid vlo vhi pre_mid pre_lo pre_hi
r1 vctrl nc 12k
c1 nc vss 55p
c2 vctrl vss 1.1p
.ends lpf

* ring: a phase integrator, th in cycles, ph(k) = sin(2 pi th - k pi/4) through a tanh limiter,
* f = fband * (1 + 0.35 * (vctrl - 0.9)) with fband = 350 MHz * 1.06^band
* The phase is integrated as a straight line, which trap keeps exact at any time step. A
* quadrature pair under trap runs slow by (w h)^2/12, 0.13 % at 25 ps, which is 26 ps of fb
* drift a reference cycle.
.subckt vco vdd vss vctrl ibn band3 band2 band1 band0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
rbn ibn vss 10k
.func wband() {2*pi*350e6*pow(1.06, 8*u(v(band3)-VHALF) + 4*u(v(band2)-VHALF) + 2*u(v(band1)-VHALF) + u(v(band0)-VHALF))}
bw wr vss v = 1e-9*wband()*(1 + 0.35*(v(vctrl) - 0.9))
bth vss th i = 1p*1e9*v(wr)/(2*pi)
cth th vss 1p
bph0 ph0 vss v = VHALF*(1 + tanh(6*sin(2*pi*v(th) - 0*pi/4)))
bph1 ph1 vss v = VHALF*(1 + tanh(6*sin(2*pi*v(th) - 1*pi/4)))
bph2 ph2 vss v = VHALF*(1 + tanh(6*sin(2*pi*v(th) - 2*pi/4)))
bph3 ph3 vss v = VHALF*(1 + tanh(6*sin(2*pi*v(th) - 3*pi/4)))
bph4 ph4 vss v = VHALF*(1 + tanh(6*sin(2*pi*v(th) - 4*pi/4)))
bph5 ph5 vss v = VHALF*(1 + tanh(6*sin(2*pi*v(th) - 5*pi/4)))
bph6 ph6 vss v = VHALF*(1 + tanh(6*sin(2*pi*v(th) - 6*pi/4)))
bph7 ph7 vss v = VHALF*(1 + tanh(6*sin(2*pi*v(th) - 7*pi/4)))
.ends vco

* divider: XSPICE gates, so that the only co-simulated inputs are the logic's; a counter on ph0
* that takes (m, ms) at its reload, q high for three ring cycles, and the eight-phase register
.subckt div vdd vss ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 m4 m3 m2 m1 m0 ms tsel q d0 d1 d2 d3 d4 d5 d6 d7 pchg
abr [ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 m4 m3 m2 m1 m0 ms tsel] [p0 p1 p2 p3 p4 p5 p6 p7 dm4 dm3 dm2 dm1 dm0 dms dtsel] sb_adc
alow low sb_zero

* reload at 0, or at 1 when the count's ms was 0
azero [nc4 nc3 nc2 nc1 nc0] zero sb_and_fast
aone [nc4 nc3 nc2 nc1 c0] one sb_and_fast
aoneh [one nmsh] oneh sb_and_fast
areload [zero oneh] reload sb_or_fast
anreload reload nreload sb_inv

* count down: bit i toggles when every lower bit is 0
ab1 nc0 b1 sb_buf_fast
ab2 [nc0 nc1] b2 sb_and_fast
ab3 [nc0 nc1 nc2] b3 sb_and_fast
ab4 [nc0 nc1 nc2 nc3] b4 sb_and_fast
adec1 [c1 b1] dec1 sb_xor_fast
adec2 [c2 b2] dec2 sb_xor_fast
adec3 [c3 b3] dec3 sb_xor_fast
adec4 [c4 b4] dec4 sb_xor_fast

* next count: m at the reload, else the decrement
al0 [reload dm0] l0 sb_and_fast
ak0 [nreload nc0] k0 sb_and_fast
an0 [l0 k0] n0 sb_or_fast
al1 [reload dm1] l1 sb_and_fast
ak1 [nreload dec1] k1 sb_and_fast
an1 [l1 k1] n1 sb_or_fast
al2 [reload dm2] l2 sb_and_fast
ak2 [nreload dec2] k2 sb_and_fast
an2 [l2 k2] n2 sb_or_fast
al3 [reload dm3] l3 sb_and_fast
ak3 [nreload dec3] k3 sb_and_fast
an3 [l3 k3] n3 sb_or_fast
al4 [reload dm4] l4 sb_and_fast
ak4 [nreload dec4] k4 sb_and_fast
an4 [l4 k4] n4 sb_or_fast
alms [reload dms] lms sb_and_fast
akms [nreload msh] kms sb_and_fast
anms [lms kms] nms sb_or_fast
afc0 n0 p0 low low c0 nc0 sb_dff_fast
afc1 n1 p0 low low c1 nc1 sb_dff_fast
afc2 n2 p0 low low c2 nc2 sb_dff_fast
afc3 n3 p0 low low c3 nc3 sb_dff_fast
afc4 n4 p0 low low c4 nc4 sb_dff_fast
afms nms p0 low low msh nmsh sb_dff_fast

* q high for three ring cycles from the reload
ah1a [h1 h0] h1k sb_and_fast
ah1n [reload h1k] nh1 sb_or_fast
ah0a [h1 nh0] h0k sb_and_fast
ah0n [reload h0k] nh0n sb_or_fast
afh1 nh1 p0 low low h1 nh1q sb_dff_fast
afh0 nh0n p0 low low h0 nh0 sb_dff_fast
aq [h1 h0] dq sb_or_fast
afq1 dq p0 low low q1 nq1 sb_dff_fast

* register: d_i = q1 on ph(4+i) for i < 4, d0 on ph(i-4) for i >= 4, d8 = d0 a cycle later
afr0 q1 p4 low low r0 nr0 sb_dff_fast
afr8 r0 p4 low low r8 nr8 sb_dff_fast
afr1 q1 p5 low low r1 nr1 sb_dff_fast
afr2 q1 p6 low low r2 nr2 sb_dff_fast
afr3 q1 p7 low low r3 nr3 sb_dff_fast
afr4 r0 p0 low low r4 nr4 sb_dff_fast
afr5 r0 p1 low low r5 nr5 sb_dff_fast
afr6 r0 p2 low low r6 nr6 sb_dff_fast
afr7 r0 p3 low low r7 nr7 sb_dff_fast
antsel dtsel ntsel sb_inv
at8 [dtsel r8] t8 sb_and_fast
at0 [ntsel r0] t0 sb_and_fast
aout0 [t8 t0] r0m sb_or_fast
adac [dq r0m r1 r2 r3 r4 r5 r6 r7] [q d0 d1 d2 d3 d4 d5 d6 d7] sb_dac
* the stand-in interpolator has no precharge
rpchg pchg vss 100k
.ends div

* selector: ideal two-hot multiplexers
.subckt psel vdd vss d0 d1 d2 d3 d4 d5 d6 d7 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 ae ao
bae ae vss v = u(v(sel0)-VHALF)*v(d0) + u(v(sel2)-VHALF)*v(d2) + u(v(sel4)-VHALF)*v(d4) + u(v(sel6)-VHALF)*v(d6)
bao ao vss v = u(v(sel1)-VHALF)*v(d1) + u(v(sel3)-VHALF)*v(d3) + u(v(sel5)-VHALF)*v(d5) + u(v(sel7)-VHALF)*v(d7)
.ends psel

* interpolator: weighted sum of ae and ao through one RC, then a comparator
.subckt pi vdd vss ae ao w31 w30 w29 w28 w27 w26 w25 w24 w23 w22 w21 w20 w19 w18 w17 w16 w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0 pchg fb
bmix mix vss v = (v(ae)*(32 - (u(v(w0)-VHALF) + u(v(w1)-VHALF) + u(v(w2)-VHALF) + u(v(w3)-VHALF) + u(v(w4)-VHALF) + u(v(w5)-VHALF) + u(v(w6)-VHALF) + u(v(w7)-VHALF) + u(v(w8)-VHALF) + u(v(w9)-VHALF) + u(v(w10)-VHALF) + u(v(w11)-VHALF) + u(v(w12)-VHALF) + u(v(w13)-VHALF) + u(v(w14)-VHALF) + u(v(w15)-VHALF) + u(v(w16)-VHALF) + u(v(w17)-VHALF) + u(v(w18)-VHALF) + u(v(w19)-VHALF) + u(v(w20)-VHALF) + u(v(w21)-VHALF) + u(v(w22)-VHALF) + u(v(w23)-VHALF) + u(v(w24)-VHALF) + u(v(w25)-VHALF) + u(v(w26)-VHALF) + u(v(w27)-VHALF) + u(v(w28)-VHALF) + u(v(w29)-VHALF) + u(v(w30)-VHALF) + u(v(w31)-VHALF))) + v(ao)*(u(v(w0)-VHALF) + u(v(w1)-VHALF) + u(v(w2)-VHALF) + u(v(w3)-VHALF) + u(v(w4)-VHALF) + u(v(w5)-VHALF) + u(v(w6)-VHALF) + u(v(w7)-VHALF) + u(v(w8)-VHALF) + u(v(w9)-VHALF) + u(v(w10)-VHALF) + u(v(w11)-VHALF) + u(v(w12)-VHALF) + u(v(w13)-VHALF) + u(v(w14)-VHALF) + u(v(w15)-VHALF) + u(v(w16)-VHALF) + u(v(w17)-VHALF) + u(v(w18)-VHALF) + u(v(w19)-VHALF) + u(v(w20)-VHALF) + u(v(w21)-VHALF) + u(v(w22)-VHALF) + u(v(w23)-VHALF) + u(v(w24)-VHALF) + u(v(w25)-VHALF) + u(v(w26)-VHALF) + u(v(w27)-VHALF) + u(v(w28)-VHALF) + u(v(w29)-VHALF) + u(v(w30)-VHALF) + u(v(w31)-VHALF)))/32
rsum mix sum 3.1k
csum sum vss 0.6p
bcmp cmp vss v = VHALF*(1 + tanh(30*(v(sum) - VHALF)))
* matched delay line: the path delay of the transistor divider, selector and interpolator
rline cmp line_in 50
tline line_in vss line_out vss z0=50 td=PI_DELAY
rterm line_out vss 50
bfb fb vss v = VHALF*(1 + tanh(30*(2*v(line_out) - VHALF)))
.ends pi

* code register: 41 ideal flops on q rising
.subckt creg vdd vss q c_in40 c_in39 c_in38 c_in37 c_in36 c_in35 c_in34 c_in33 c_in32 c_in31 c_in30 c_in29 c_in28 c_in27 c_in26 c_in25 c_in24 c_in23 c_in22 c_in21 c_in20 c_in19 c_in18 c_in17 c_in16 c_in15 c_in14 c_in13 c_in12 c_in11 c_in10 c_in9 c_in8 c_in7 c_in6 c_in5 c_in4 c_in3 c_in2 c_in1 c_in0 c_out40 c_out39 c_out38 c_out37 c_out36 c_out35 c_out34 c_out33 c_out32 c_out31 c_out30 c_out29 c_out28 c_out27 c_out26 c_out25 c_out24 c_out23 c_out22 c_out21 c_out20 c_out19 c_out18 c_out17 c_out16 c_out15 c_out14 c_out13 c_out12 c_out11 c_out10 c_out9 c_out8 c_out7 c_out6 c_out5 c_out4 c_out3 c_out2 c_out1 c_out0
aq [q] [dq] sb_adc
aone one sb_one
azero zero sb_zero
abr0 [c_in0] [dc0] sb_adc
aff0 dc0 dq zero zero dout0 nc0 sb_dff
adb0 [dout0] [c_out0] sb_dac
abr1 [c_in1] [dc1] sb_adc
aff1 dc1 dq zero zero dout1 nc1 sb_dff
adb1 [dout1] [c_out1] sb_dac
abr2 [c_in2] [dc2] sb_adc
aff2 dc2 dq zero zero dout2 nc2 sb_dff
adb2 [dout2] [c_out2] sb_dac
abr3 [c_in3] [dc3] sb_adc
aff3 dc3 dq zero zero dout3 nc3 sb_dff
adb3 [dout3] [c_out3] sb_dac
abr4 [c_in4] [dc4] sb_adc
aff4 dc4 dq zero zero dout4 nc4 sb_dff
adb4 [dout4] [c_out4] sb_dac
abr5 [c_in5] [dc5] sb_adc
aff5 dc5 dq zero zero dout5 nc5 sb_dff
adb5 [dout5] [c_out5] sb_dac
abr6 [c_in6] [dc6] sb_adc
aff6 dc6 dq zero zero dout6 nc6 sb_dff
adb6 [dout6] [c_out6] sb_dac
abr7 [c_in7] [dc7] sb_adc
aff7 dc7 dq zero zero dout7 nc7 sb_dff
adb7 [dout7] [c_out7] sb_dac
abr8 [c_in8] [dc8] sb_adc
aff8 dc8 dq zero zero dout8 nc8 sb_dff
adb8 [dout8] [c_out8] sb_dac
abr9 [c_in9] [dc9] sb_adc
aff9 dc9 dq zero zero dout9 nc9 sb_dff
adb9 [dout9] [c_out9] sb_dac
abr10 [c_in10] [dc10] sb_adc
aff10 dc10 dq zero zero dout10 nc10 sb_dff
adb10 [dout10] [c_out10] sb_dac
abr11 [c_in11] [dc11] sb_adc
aff11 dc11 dq zero zero dout11 nc11 sb_dff
adb11 [dout11] [c_out11] sb_dac
abr12 [c_in12] [dc12] sb_adc
aff12 dc12 dq zero zero dout12 nc12 sb_dff
adb12 [dout12] [c_out12] sb_dac
abr13 [c_in13] [dc13] sb_adc
aff13 dc13 dq zero zero dout13 nc13 sb_dff
adb13 [dout13] [c_out13] sb_dac
abr14 [c_in14] [dc14] sb_adc
aff14 dc14 dq zero zero dout14 nc14 sb_dff
adb14 [dout14] [c_out14] sb_dac
abr15 [c_in15] [dc15] sb_adc
aff15 dc15 dq zero zero dout15 nc15 sb_dff
adb15 [dout15] [c_out15] sb_dac
abr16 [c_in16] [dc16] sb_adc
aff16 dc16 dq zero zero dout16 nc16 sb_dff
adb16 [dout16] [c_out16] sb_dac
abr17 [c_in17] [dc17] sb_adc
aff17 dc17 dq zero zero dout17 nc17 sb_dff
adb17 [dout17] [c_out17] sb_dac
abr18 [c_in18] [dc18] sb_adc
aff18 dc18 dq zero zero dout18 nc18 sb_dff
adb18 [dout18] [c_out18] sb_dac
abr19 [c_in19] [dc19] sb_adc
aff19 dc19 dq zero zero dout19 nc19 sb_dff
adb19 [dout19] [c_out19] sb_dac
abr20 [c_in20] [dc20] sb_adc
aff20 dc20 dq zero zero dout20 nc20 sb_dff
adb20 [dout20] [c_out20] sb_dac
abr21 [c_in21] [dc21] sb_adc
aff21 dc21 dq zero zero dout21 nc21 sb_dff
adb21 [dout21] [c_out21] sb_dac
abr22 [c_in22] [dc22] sb_adc
aff22 dc22 dq zero zero dout22 nc22 sb_dff
adb22 [dout22] [c_out22] sb_dac
abr23 [c_in23] [dc23] sb_adc
aff23 dc23 dq zero zero dout23 nc23 sb_dff
adb23 [dout23] [c_out23] sb_dac
abr24 [c_in24] [dc24] sb_adc
aff24 dc24 dq zero zero dout24 nc24 sb_dff
adb24 [dout24] [c_out24] sb_dac
abr25 [c_in25] [dc25] sb_adc
aff25 dc25 dq zero zero dout25 nc25 sb_dff
adb25 [dout25] [c_out25] sb_dac
abr26 [c_in26] [dc26] sb_adc
aff26 dc26 dq zero zero dout26 nc26 sb_dff
adb26 [dout26] [c_out26] sb_dac
abr27 [c_in27] [dc27] sb_adc
aff27 dc27 dq zero zero dout27 nc27 sb_dff
adb27 [dout27] [c_out27] sb_dac
abr28 [c_in28] [dc28] sb_adc
aff28 dc28 dq zero zero dout28 nc28 sb_dff
adb28 [dout28] [c_out28] sb_dac
abr29 [c_in29] [dc29] sb_adc
aff29 dc29 dq zero zero dout29 nc29 sb_dff
adb29 [dout29] [c_out29] sb_dac
abr30 [c_in30] [dc30] sb_adc
aff30 dc30 dq zero zero dout30 nc30 sb_dff
adb30 [dout30] [c_out30] sb_dac
abr31 [c_in31] [dc31] sb_adc
aff31 dc31 dq zero zero dout31 nc31 sb_dff
adb31 [dout31] [c_out31] sb_dac
abr32 [c_in32] [dc32] sb_adc
aff32 dc32 dq zero zero dout32 nc32 sb_dff
adb32 [dout32] [c_out32] sb_dac
abr33 [c_in33] [dc33] sb_adc
aff33 dc33 dq zero zero dout33 nc33 sb_dff
adb33 [dout33] [c_out33] sb_dac
abr34 [c_in34] [dc34] sb_adc
aff34 dc34 dq zero zero dout34 nc34 sb_dff
adb34 [dout34] [c_out34] sb_dac
abr35 [c_in35] [dc35] sb_adc
aff35 dc35 dq zero zero dout35 nc35 sb_dff
adb35 [dout35] [c_out35] sb_dac
abr36 [c_in36] [dc36] sb_adc
aff36 dc36 dq zero zero dout36 nc36 sb_dff
adb36 [dout36] [c_out36] sb_dac
abr37 [c_in37] [dc37] sb_adc
aff37 dc37 dq zero zero dout37 nc37 sb_dff
adb37 [dout37] [c_out37] sb_dac
abr38 [c_in38] [dc38] sb_adc
aff38 dc38 dq zero zero dout38 nc38 sb_dff
adb38 [dout38] [c_out38] sb_dac
abr39 [c_in39] [dc39] sb_adc
aff39 dc39 dq zero zero dout39 nc39 sb_dff
adb39 [dout39] [c_out39] sb_dac
abr40 [c_in40] [dc40] sb_adc
aff40 dc40 dq zero zero dout40 nc40 sb_dff
adb40 [dout40] [c_out40] sb_dac
.ends creg

* output buffer: a comparator
.subckt obuf vdd vss in en clk_out
bout clk_out vss v = VHALF*(1 + tanh(30*(v(in) - VHALF))) * u(v(en) - VHALF)
.ends obuf
