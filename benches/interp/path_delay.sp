path_delay: ring phase to fb through div, psel and pi at code 0 (tt, 27 C, 1.8 V, 800 MHz)
* Run from benches/interp: ngspice -b path_delay.sp
* Ring phases: eight 60 ps PULSE edges spaced T/8, each through a kit inverter pair.
* m = 8, ms = 0; code 0 (sel0, sel1, w = 0) held at the inputs through 1 kohm.
* Printed for the last three counts: ph4 at div's input (the edge that samples d0) to d0,
* to ae and to fb, at 50 %; and the precharge gate's margins at tsel = 0: off (pchgn rising)
* before d0 rises, on (pchgn falling) after d7, the last phase, falls. Supply power over
* four counts (here 100 MHz of counts, twice the loop's rate), phase drivers included.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/div.spice
.include ../../build/psel.spice
.include ../../build/pi.spice
.temp 27
.option method=trap klu
.param vdd=1.8 tp=1.25n

.subckt phdrv in out vdd vss
XN1 a in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1 a in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 out a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2 out a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

.subckt pfdload a vdd vss
XP1 y a vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XN1 y a vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
.ends

Vdd vdd 0 {vdd}
Vss vss 0 0
V0 s0 0 PULSE(0 {vdd} {0*tp/8} 60p 60p {tp/2-60p} {tp})
V1 s1 0 PULSE(0 {vdd} {1*tp/8} 60p 60p {tp/2-60p} {tp})
V2 s2 0 PULSE(0 {vdd} {2*tp/8} 60p 60p {tp/2-60p} {tp})
V3 s3 0 PULSE(0 {vdd} {3*tp/8} 60p 60p {tp/2-60p} {tp})
V4 s4 0 PULSE(0 {vdd} {4*tp/8} 60p 60p {tp/2-60p} {tp})
V5 s5 0 PULSE(0 {vdd} {5*tp/8} 60p 60p {tp/2-60p} {tp})
V6 s6 0 PULSE(0 {vdd} {6*tp/8} 60p 60p {tp/2-60p} {tp})
V7 s7 0 PULSE(0 {vdd} {7*tp/8} 60p 60p {tp/2-60p} {tp})
Xd0 s0 ph0 vdd vss phdrv
Xd1 s1 ph1 vdd vss phdrv
Xd2 s2 ph2 vdd vss phdrv
Xd3 s3 ph3 vdd vss phdrv
Xd4 s4 ph4 vdd vss phdrv
Xd5 s5 ph5 vdd vss phdrv
Xd6 s6 ph6 vdd vss phdrv
Xd7 s7 ph7 vdd vss phdrv

Vhi hi 0 {vdd}
Rs0 hi sel0 1k
Rs1 hi sel1 1k
Xdiv vdd vss ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vss hi vss vss vss vss vss q d0 d1 d2 d3 d4 d5 d6 d7 pchg div
Xsel vdd vss d0 d1 d2 d3 d4 d5 d6 d7 vss vss vss vss vss vss sel1 sel0 ae ao psel
Xpi vdd vss ae ao vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss pchg fb pi
Xld fb vdd vss pfdload

.control
set num_threads=1
tran 2p 70n 0 20p
meas tran idd avg i(vdd) from=30n to=70n
let p_mw = -idd * 1.8 * 1e3
echo supply_power_mw $&p_mw
foreach n 4 5 6
  let td = -1
  meas tran td0 when v(d0)=0.9 rise=$n
  let tstart = td0 - 1n
  meas tran tph when v(ph4)=0.9 rise=1 td=$&tstart
  meas tran tae when v(ae)=0.9 rise=1 td=$&tstart
  meas tran tfb when v(fb)=0.9 rise=1 td=$&tstart
  let a = (td0 - tph) * 1e12
  let b = (tae - tph) * 1e12
  let c = (tfb - tph) * 1e12
  echo count $n ph4_to_d0_ps $&a ph4_to_ae_ps $&b ph4_to_fb_ps $&c
  let tstart = td0 - 2.5n
  meas tran toff when v(xpi.pchgn)=0.9 rise=1 td=$&tstart
  meas tran td7 when v(d7)=0.9 fall=1 td=$&td0
  meas tran ton when v(xpi.pchgn)=0.9 fall=1 td=$&td0
  let e = (td0 - toff) * 1e12
  let f = (ton - td7) * 1e12
  echo count $n pchg_off_before_d0_ps $&e pchg_on_after_d7_ps $&f
end
quit
.endc
.end
