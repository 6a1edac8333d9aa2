div_fmax: highest ring frequency with every count right, stepped 1.1 to 1.9 GHz (tt, 27 C, 1.8 V)
* Run from benches/dev: ngspice -b div_count.sp
* Ring phases: eight 60 ps PULSE edges spaced T/8, each through a kit-device inverter pair.
* d0..d7 carry 10 fF each (the selector's gates and wire).
* q drives one inverter n 0.84 / p 1.68 and 3 fF: exactly creg's q input (creg itself is
* left out to halve the run time; div_phases.sp runs with the real creg).
* Patterns: (m, ms) = (16, 0), (15, 1), (7, 0), (9, 1), (31, 1): M = 16, 16, 7, 10, 16, the
* longest carry chain, the ms reload at 0, the shortest count and the clamp. At each
* frequency every count and q's high time (3 T) are checked; the loop stops at the first
* frequency that fails. fmax = the last frequency that passed.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/div.spice
.option temp=27
.param fr=800e6 tp={1/fr}

.subckt phdrv in out vdd vss
XN1 a in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1 a in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 out a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2 out a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

Vdd vdd 0 1.8
Vss vss 0 0
V0 s0 0 PULSE(0 1.8 {0*tp/8} 60p 60p {tp/2-60p} {tp})
V1 s1 0 PULSE(0 1.8 {1*tp/8} 60p 60p {tp/2-60p} {tp})
V2 s2 0 PULSE(0 1.8 {2*tp/8} 60p 60p {tp/2-60p} {tp})
V3 s3 0 PULSE(0 1.8 {3*tp/8} 60p 60p {tp/2-60p} {tp})
V4 s4 0 PULSE(0 1.8 {4*tp/8} 60p 60p {tp/2-60p} {tp})
V5 s5 0 PULSE(0 1.8 {5*tp/8} 60p 60p {tp/2-60p} {tp})
V6 s6 0 PULSE(0 1.8 {6*tp/8} 60p 60p {tp/2-60p} {tp})
V7 s7 0 PULSE(0 1.8 {7*tp/8} 60p 60p {tp/2-60p} {tp})
Xd0 s0 ph0 vdd vss phdrv
Xd1 s1 ph1 vdd vss phdrv
Xd2 s2 ph2 vdd vss phdrv
Xd3 s3 ph3 vdd vss phdrv
Xd4 s4 ph4 vdd vss phdrv
Xd5 s5 ph5 vdd vss phdrv
Xd6 s6 ph6 vdd vss phdrv
Xd7 s7 ph7 vdd vss phdrv

* pattern bits (times in ring periods)
Vm0 m0 0 PWL({0*tp} 0 {27*tp} 0 {27.08*tp} 1.8)
Vm1 m1 0 PWL({0*tp} 0 {27*tp} 0 {27.08*tp} 1.8 {50*tp} 1.8 {50.08*tp} 0 {60*tp} 0 {60.08*tp} 1.8)
Vm2 m2 0 PWL({0*tp} 0 {27*tp} 0 {27.08*tp} 1.8 {50*tp} 1.8 {50.08*tp} 0 {60*tp} 0 {60.08*tp} 1.8)
Vm3 m3 0 PWL({0*tp} 0 {27*tp} 0 {27.08*tp} 1.8 {43*tp} 1.8 {43.08*tp} 0 {50*tp} 0 {50.08*tp} 1.8)
Vm4 m4 0 PWL({0*tp} 0 {11*tp} 0 {11.08*tp} 1.8 {27*tp} 1.8 {27.08*tp} 0 {60*tp} 0 {60.08*tp} 1.8)
Vms ms 0 PWL({0*tp} 0 {27*tp} 0 {27.08*tp} 1.8 {43*tp} 1.8 {43.08*tp} 0 {50*tp} 0 {50.08*tp} 1.8)

Xdiv vdd vss ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 m4 m3 m2 m1 m0 ms tsel q d0 d1 d2 d3 d4 d5 d6 d7 pchg div
XNq qb q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPq qb q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.49 as=0.49 pd=3.94 ps=3.94
Cqb qb 0 3f
Vtsel tsel 0 0
Cd0 d0 0 10f
Cd1 d1 0 10f
Cd2 d2 0 10f
Cd3 d3 0 10f
Cd4 d4 0 10f
Cd5 d5 0 10f
Cd6 d6 0 10f
Cd7 d7 0 10f

.control
set num_threads=1
option method=trap
let fmax = 0
foreach f 1.1e9 1.3e9 1.5e9 1.7e9 1.9e9
  alterparam fr=$f
  reset
  let tp = 1/$f
  let tstop = 83*tp
  let tstep = tp/50
  tran $&tstep $&tstop
  let nbad = 0
  let n = 2
  while n lt 7
    let ta = -1
    let tb = -1
    let tf = -1
    let n1 = n + 1
    meas tran ta when v(q)=0.9 rise=$&n
    meas tran tb when v(q)=0.9 rise=$&n1
    meas tran tf when v(q)=0.9 fall=1 td=$&ta
    if tb lt 0
      let nbad = nbad + 1
      break
    end
    let m = floor((tb - ta)/tp + 0.5)
    let h = floor((tf - ta)/tp + 0.5)
    let tr = ta - 0.3n
    let code = 0
    let w = 1
    foreach bit m0 m1 m2 m3 m4 ms
      meas tran va find v($bit) at=$&tr
      let code = code + w*(va gt 0.9)
      let w = 2*w
    end
    let mm = code - 32*(code gt 31)
    let mss = code gt 31
    let ld = mm + (7 - mm)*(mm lt 7) - (mm - 16)*(mm gt 16)
    let expect = ld + mss*(mm lt 16)
    echo f = $f m = $&mm ms = $&mss count = $&m expect = $&expect q_high_cycles = $&h
    if (m ne expect) or (h ne 3)
      let nbad = nbad + 1
    end
    let n = n + 1
  end
  echo f = $f wrong_counts = $&nbad
  if nbad gt 0
    break
  end
  let fmax = $f
end
let fmax_ghz = fmax/1e9
echo fmax_ghz = $&fmax_ghz
.endc
.end
