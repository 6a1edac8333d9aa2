* vco_tune: vco frequency and supply power at one vctrl and band (tt, 27 C, 1.8 V)
* Set the point with .param vc (vctrl, V) and bnd (band code 0..15); 13 at 0.93 V gives about 802 MHz.
* Run from benches/dev after `make build/vco.spice`:  ngspice -b vco_tune.sp
* Prints f_osc (MHz, ph0 averaged over 10 cycles from its 4th rise), p_vco (mW, ring + bias +
* phase buffers, loads excluded), and the ph0-ph1, ph0-ph4 spacing in ps.
* Start-up: the operating point is found with ring node a1 forced low and b1 forced high
* (.ic xvco.a1, xvco.b1: a differential kick); released at t = 0 the ring runs from its first
* edge, 10 cycles are measured from the 4th ph0 rise. vctrl starts at its source value (a
* loop deck puts .ic on vctrl and the same two ring nodes). This start worked at every band
* and at vctrl 0.65, 0.9, 1.15 V at tt, ss (1.71 V, 125 C) and ff (1.89 V, -40 C) in
* scripts/vco_sweep.py; a1 forced low alone, and no .ic at all, also started bands 0 and 15
* at all three corners.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/vco.spice
.option method=trap
.temp 27
.param vc=0.9 bnd=13 vsup=1.8
.param b3='floor(bnd/8)' b2='floor(bnd/4)-2*floor(bnd/8)'
.param b1='floor(bnd/2)-2*floor(bnd/4)' b0='bnd-2*floor(bnd/2)'

* supplies: the vco's own (power measured on it), and one for bias and loads
Vdd vdd 0 dc={vsup}
Vdl vdl 0 dc={vsup}

* ibn: 20 uA sourced by a kit PMOS mirror, as the bias block gives it
Iref pbg 0 dc=20u
XMR1 pbg pbg vdl vdl sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR2 ibn pbg vdl vdl sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vctrl: the loop filter seen from the vco (C2 = 1.1 pF, R 12 kOhm + C1 55 pF) set by a source
Vctl vcs 0 dc={vc}
Rctl vcs vctrl 1k
C2 vctrl 0 1.1p
Rlf vctrl lfm 12k
C1 lfm 0 55p

* band code: static logic levels
Vb3 band3 0 dc={vsup*b3}
Vb2 band2 0 dc={vsup*b2}
Vb1 band1 0 dc={vsup*b1}
Vb0 band0 0 dc={vsup*b0}

XVCO vdd 0 vctrl ibn band3 band2 band1 band0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vco

* loads: the divider's phase input on every phase (Wn 1 um, Wp 2 um, L 0.15) + 5 fF wire;
* ph0 also drives the output buffer's first inverter (Wn 0.5 um, Wp 1 um)
.subckt ldinv in out vd wn=1 wp=2
XN out in 0 0 sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP out in vd vd sky130_fd_pr__pfet_01v8 W={wp} L=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
Cout out 0 3f
.ends
XL0 ph0 q0 vdl ldinv
XL1 ph1 q1 vdl ldinv
XL2 ph2 q2 vdl ldinv
XL3 ph3 q3 vdl ldinv
XL4 ph4 q4 vdl ldinv
XL5 ph5 q5 vdl ldinv
XL6 ph6 q6 vdl ldinv
XL7 ph7 q7 vdl ldinv
XLO ph0 qo vdl ldinv wn=0.5 wp=1
Cw0 ph0 0 5f
Cw1 ph1 0 5f
Cw2 ph2 0 5f
Cw3 ph3 0 5f
Cw4 ph4 0 5f
Cw5 ph5 0 5f
Cw6 ph6 0 5f
Cw7 ph7 0 5f

.ic v(xvco.a1)=0 v(xvco.b1)={vsup}

* 20 ps steps: at least 50 a cycle up to 1 GHz; 60 ns holds 16 cycles of band 0
.tran 20p 60n 0 20p
.meas tran t1 when v(ph0)='vsup/2' rise=4
.meas tran t2 when v(ph0)='vsup/2' rise=14
.meas tran f_osc param='10/(t2-t1)/1e6'
* mean supply current over a fixed window (the ring draws it evenly: 8 edges a cycle)
.meas tran i_vco avg i(vdd) from=15n to=50n
.meas tran p_vco param='-i_vco*vsup*1e3'
.meas tran t_ph1 when v(ph1)='vsup/2' rise=4
.meas tran t_ph4 when v(ph4)='vsup/2' rise=4
* ph1 and ph4 rising edges after ph0's fourth (one period is added back if they came first)
.meas tran d01_ps param='((t_ph1-t1) + (t_ph1<t1 ? 1e-6/f_osc : 0))*1e12'
.meas tran d04_ps param='((t_ph4-t1) + (t_ph4<t1 ? 1e-6/f_osc : 0))*1e12'
.meas tran t_period_ps param='1e6/f_osc'
.end
