pchg_memory: fb after M = 7 and after M = 8 with the summing-node precharge (ss_hot, 400 MHz, w = 16)
* Run from benches/interp: ngspice -b pchg_memory.sp
* div, creg, psel and pi as in the core: ring phases are eight 60 ps PULSE edges spaced T/8,
* each through a kit inverter pair; m = 7 and ms toggles at every q rise (creg bit 0 fed back
* through an inverter), so the counts alternate 7 and 8. The code is index 7 (sel7, sel0, tsel),
* w = 16, so ae carries d8, the last phase to fall, which sets the precharge's turn-on margin.
* Printed: fb - d1 after each kind of count and their difference, vdd - sum before d1,
* and both pchg margins: precharge on after the last d falls, and off before the first d rises.

.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/ss.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/ss/specialized_cells.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_high__cap_high__lin.spice
.temp 125
.include ../../build/div.spice
.include ../../build/creg.spice
.include ../../build/psel.spice
.include ../../build/pi.spice
.option method=trap klu
.param vdd=1.71 fr=400e6 tp={1/fr}

.subckt phdrv in out vdd vss
XN1 a in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1 a in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 out a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2 out a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

* PFD flop clock input, about 10 fF
.subckt pfdload a vdd vss
XP1 y a vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XN1 y a vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
.ends

Vdd vdd 0 {vdd}
Vss vss 0 0
V0 s0 0 PULSE(0 {vdd} {0*tp/8} 60p 60p {tp/2-60p} {tp})
Xph0 s0 ph0 vdd vss phdrv
V1 s1 0 PULSE(0 {vdd} {1*tp/8} 60p 60p {tp/2-60p} {tp})
Xph1 s1 ph1 vdd vss phdrv
V2 s2 0 PULSE(0 {vdd} {2*tp/8} 60p 60p {tp/2-60p} {tp})
Xph2 s2 ph2 vdd vss phdrv
V3 s3 0 PULSE(0 {vdd} {3*tp/8} 60p 60p {tp/2-60p} {tp})
Xph3 s3 ph3 vdd vss phdrv
V4 s4 0 PULSE(0 {vdd} {4*tp/8} 60p 60p {tp/2-60p} {tp})
Xph4 s4 ph4 vdd vss phdrv
V5 s5 0 PULSE(0 {vdd} {5*tp/8} 60p 60p {tp/2-60p} {tp})
Xph5 s5 ph5 vdd vss phdrv
V6 s6 0 PULSE(0 {vdd} {6*tp/8} 60p 60p {tp/2-60p} {tp})
Xph6 s6 ph6 vdd vss phdrv
V7 s7 0 PULSE(0 {vdd} {7*tp/8} 60p 60p {tp/2-60p} {tp})
Xph7 s7 ph7 vdd vss phdrv

* m = 7; ms toggles through creg bit 0
Vhi hi 0 {vdd}
XNT msn ms vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPT msn ms vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xdiv vdd vss ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vss vss hi hi hi ms tsel q d0 d1 d2 d3 d4 d5 d6 d7 pchg div

* codes: sel7 and sel0 hot, tsel = 1, w = 16 (w15..w0 high)
Xcreg vdd vss q
+ hi vss vss vss vss vss vss hi hi vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi msn
+ sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 tsel w31 w30 w29 w28 w27 w26 w25 w24 w23 w22 w21 w20
+ w19 w18 w17 w16 w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 ms creg
XSEL vdd vss d0 d1 d2 d3 d4 d5 d6 d7 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 ae ao psel
XPI vdd vss ae ao w31 w30 w29 w28 w27 w26 w25 w24 w23 w22 w21 w20 w19 w18 w17 w16
+ w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0 pchg fb pi
XLD fb vdd vss pfdload

.control
set num_threads=1
let tp = 2.5e-9
let vh = 1.71/2
let tstop = 64*tp
tran 2p $&tstop 0 20p
rusage all
* judge counts 3 to 6: the divider and codes start from power-up
let fails = 0
let dly = vector(4)
let per = vector(4)
let droop = vector(4)
let mon = vector(4)
let moff = vector(4)
let k = 0
while k < 4
  let n = k + 3
  let tq = -1
  let tqn = -1
  meas tran tq when v(q)=$&vh rise=$&n
  let n1 = n + 1
  meas tran tqn when v(q)=$&vh rise=$&n1
  let td1 = -1
  let tfb = -1
  let td = -1
  meas tran td1 when v(d1)=$&vh rise=1 td=$&tq
  meas tran tfb when v(fb)=$&vh rise=1 td=$&tq
  * the precharge gate: off (rising) after q, on (falling) after the last d of the count
  let toff = -1
  let ton = -1
  meas tran toff when v(xpi.pchgn)=$&vh rise=1 td=$&tq
  meas tran ton when v(xpi.pchgn)=$&vh fall=1 td=$&tq
  let tl = -1
  meas tran tl when v(d0)=$&vh fall=1 td=$&tq
  let tl7 = -1
  meas tran tl7 when v(d7)=$&vh fall=1 td=$&tq
  let ts = td1 - 20p
  meas tran vs find v(xpi.sum) at=$&ts
  if (tq lt 0) or (tqn lt 0) or (td1 lt 0) or (tfb lt 0) or (toff lt 0) or (ton lt 0) or (tl lt 0) or (tl7 lt 0)
    let fails = fails + 1
  end
  let last = tl
  if tl7 gt tl
    let last = tl7
  end
  let p = (tqn - tq) / tp
  let y = (tfb - td1) * 1e12
  let r = (1.71 - vs) / 1.71 * 100
  let a = (ton - last) * 1e12
  let b = (td1 - toff) * 1e12
  let per[k] = p
  let dly[k] = y
  let droop[k] = r
  let mon[k] = a
  let moff[k] = b
  echo count $&n cycles_next $&p fb_minus_d1_ps $&y vdd_minus_sum_pct $&r on_margin_ps $&a off_margin_ps $&b
  let k = k + 1
end
if fails gt 0
  echo "pchg_memory: missing edges"
  quit 1
end
echo "pchg_memory: see the per-count lines; the difference is taken by count length below"
quit
.endc
.end
