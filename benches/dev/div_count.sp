div_count: every (m, ms) pattern, measured count M = q period / T (tt, 27 C, 1.8 V)
* Run from benches/dev: ngspice -b div_count.sp
* Ring phases: eight 60 ps PULSE edges spaced T/8, each through a kit-device inverter pair.
* d0..d7 carry 10 fF each (the selector's gates and wire).
* q drives one inverter n 0.84 / p 1.68 and 3 fF: exactly creg's q input (creg itself is
* left out to halve the run time; div_phases.sp runs with the real creg).
* Patterns: all 64 (m, ms) values, each set 3 T before the reload that should take it,
* scheduled from the expected counts (a wrong count shifts the schedule and shows up as
* a torn or missing pattern). Each count is checked against the pattern present before
* its reload (a pattern changing across the reload is only range-checked).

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
Vm0 m0 0 PWL({0*tp} 0 {11*tp} 0 {11.08*tp} 1.8 {18*tp} 1.8 {18.08*tp} 0 {25*tp} 0 {25.08*tp} 1.8 
+ {32*tp} 1.8 {32.08*tp} 0 {39*tp} 0 {39.08*tp} 1.8 {46*tp} 1.8 {46.08*tp} 0 {53*tp} 0 {53.08*tp} 1.8 
+ {60*tp} 1.8 {60.08*tp} 0 {68*tp} 0 {68.08*tp} 1.8 {77*tp} 1.8 {77.08*tp} 0 {87*tp} 0 {87.08*tp} 1.8 
+ {98*tp} 1.8 {98.08*tp} 0 {110*tp} 0 {110.08*tp} 1.8 {123*tp} 1.8 {123.08*tp} 0 {137*tp} 0 
+ {137.08*tp} 1.8 {152*tp} 1.8 {152.08*tp} 0 {168*tp} 0 {168.08*tp} 1.8 {184*tp} 1.8 {184.08*tp} 0 
+ {200*tp} 0 {200.08*tp} 1.8 {216*tp} 1.8 {216.08*tp} 0 {232*tp} 0 {232.08*tp} 1.8 {248*tp} 1.8 
+ {248.08*tp} 0 {264*tp} 0 {264.08*tp} 1.8 {280*tp} 1.8 {280.08*tp} 0 {296*tp} 0 {296.08*tp} 1.8 
+ {312*tp} 1.8 {312.08*tp} 0 {328*tp} 0 {328.08*tp} 1.8 {344*tp} 1.8 {344.08*tp} 0 {360*tp} 0 
+ {360.08*tp} 1.8 {376*tp} 1.8 {376.08*tp} 0 {392*tp} 0 {392.08*tp} 1.8 {408*tp} 1.8 {408.08*tp} 0 
+ {416*tp} 0 {416.08*tp} 1.8 {424*tp} 1.8 {424.08*tp} 0 {432*tp} 0 {432.08*tp} 1.8 {440*tp} 1.8 
+ {440.08*tp} 0 {448*tp} 0 {448.08*tp} 1.8 {456*tp} 1.8 {456.08*tp} 0 {464*tp} 0 {464.08*tp} 1.8 
+ {472*tp} 1.8 {472.08*tp} 0 {481*tp} 0 {481.08*tp} 1.8 {491*tp} 1.8 {491.08*tp} 0 {502*tp} 0 
+ {502.08*tp} 1.8 {514*tp} 1.8 {514.08*tp} 0 {527*tp} 0 {527.08*tp} 1.8 {541*tp} 1.8 {541.08*tp} 0 
+ {556*tp} 0 {556.08*tp} 1.8 {572*tp} 1.8 {572.08*tp} 0 {588*tp} 0 {588.08*tp} 1.8 {604*tp} 1.8 
+ {604.08*tp} 0 {620*tp} 0 {620.08*tp} 1.8 {636*tp} 1.8 {636.08*tp} 0 {652*tp} 0 {652.08*tp} 1.8 
+ {668*tp} 1.8 {668.08*tp} 0 {684*tp} 0 {684.08*tp} 1.8 {700*tp} 1.8 {700.08*tp} 0 {716*tp} 0 
+ {716.08*tp} 1.8 {732*tp} 1.8 {732.08*tp} 0 {748*tp} 0 {748.08*tp} 1.8 {764*tp} 1.8 {764.08*tp} 0 
+ {780*tp} 0 {780.08*tp} 1.8 {796*tp} 1.8 {796.08*tp} 0 {812*tp} 0 {812.08*tp} 1.8 {828*tp} 1.8 
+ {828.08*tp} 0)
Vm1 m1 0 PWL({0*tp} 0 {18*tp} 0 {18.08*tp} 1.8 {32*tp} 1.8 {32.08*tp} 0 {46*tp} 0 {46.08*tp} 1.8 
+ {60*tp} 1.8 {60.08*tp} 0 {77*tp} 0 {77.08*tp} 1.8 {98*tp} 1.8 {98.08*tp} 0 {123*tp} 0 {123.08*tp} 1.8 
+ {152*tp} 1.8 {152.08*tp} 0 {184*tp} 0 {184.08*tp} 1.8 {216*tp} 1.8 {216.08*tp} 0 {248*tp} 0 
+ {248.08*tp} 1.8 {280*tp} 1.8 {280.08*tp} 0 {312*tp} 0 {312.08*tp} 1.8 {344*tp} 1.8 {344.08*tp} 0 
+ {376*tp} 0 {376.08*tp} 1.8 {408*tp} 1.8 {408.08*tp} 0 {424*tp} 0 {424.08*tp} 1.8 {440*tp} 1.8 
+ {440.08*tp} 0 {456*tp} 0 {456.08*tp} 1.8 {472*tp} 1.8 {472.08*tp} 0 {491*tp} 0 {491.08*tp} 1.8 
+ {514*tp} 1.8 {514.08*tp} 0 {541*tp} 0 {541.08*tp} 1.8 {572*tp} 1.8 {572.08*tp} 0 {604*tp} 0 
+ {604.08*tp} 1.8 {636*tp} 1.8 {636.08*tp} 0 {668*tp} 0 {668.08*tp} 1.8 {700*tp} 1.8 {700.08*tp} 0 
+ {732*tp} 0 {732.08*tp} 1.8 {764*tp} 1.8 {764.08*tp} 0 {796*tp} 0 {796.08*tp} 1.8 {828*tp} 1.8 
+ {828.08*tp} 0)
Vm2 m2 0 PWL({0*tp} 0 {32*tp} 0 {32.08*tp} 1.8 {60*tp} 1.8 {60.08*tp} 0 {98*tp} 0 {98.08*tp} 1.8 
+ {152*tp} 1.8 {152.08*tp} 0 {216*tp} 0 {216.08*tp} 1.8 {280*tp} 1.8 {280.08*tp} 0 {344*tp} 0 
+ {344.08*tp} 1.8 {408*tp} 1.8 {408.08*tp} 0 {440*tp} 0 {440.08*tp} 1.8 {472*tp} 1.8 {472.08*tp} 0 
+ {514*tp} 0 {514.08*tp} 1.8 {572*tp} 1.8 {572.08*tp} 0 {636*tp} 0 {636.08*tp} 1.8 {700*tp} 1.8 
+ {700.08*tp} 0 {764*tp} 0 {764.08*tp} 1.8 {828*tp} 1.8 {828.08*tp} 0)
Vm3 m3 0 PWL({0*tp} 0 {60*tp} 0 {60.08*tp} 1.8 {152*tp} 1.8 {152.08*tp} 0 {280*tp} 0 {280.08*tp} 1.8 
+ {408*tp} 1.8 {408.08*tp} 0 {472*tp} 0 {472.08*tp} 1.8 {572*tp} 1.8 {572.08*tp} 0 {700*tp} 0 
+ {700.08*tp} 1.8 {828*tp} 1.8 {828.08*tp} 0)
Vm4 m4 0 PWL({0*tp} 0 {152*tp} 0 {152.08*tp} 1.8 {408*tp} 1.8 {408.08*tp} 0 {572*tp} 0 {572.08*tp} 1.8 
+ {828*tp} 1.8 {828.08*tp} 0)
Vms ms 0 PWL({0*tp} 0 {408*tp} 0 {408.08*tp} 1.8 {828*tp} 1.8 {828.08*tp} 0)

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
let tp = 1/800e6
let tstop = 844*tp
tran 25p $&tstop
let seen = vector(64)*0
let nbad = 0
let nrange = 0
let ncount = 0
let n = 2
while n < 200
  let ta = -1
  let tb = -1
  meas tran ta when v(q)=0.9 rise=$&n
  let n1 = n + 1
  meas tran tb when v(q)=0.9 rise=$&n1
  if tb lt 0
    break
  end
  let m = floor((tb - ta)/tp + 0.5)
  * pattern before the reload edge, read 0.3 ns and 1.5 ns before q's crossing
  let tr1 = ta - 0.3n
  let tr2 = ta - 1.5n
  let code1 = 0
  let code2 = 0
  let w = 1
  foreach bit m0 m1 m2 m3 m4 ms
    meas tran va find v($bit) at=$&tr1
    meas tran vb find v($bit) at=$&tr2
    let code1 = code1 + w*(va gt 0.9)
    let code2 = code2 + w*(vb gt 0.9)
    let w = 2*w
  end
  let mm = code1 - 32*(code1 gt 31)
  let mss = code1 gt 31
  let ld = mm + (7 - mm)*(mm lt 7) - (mm - 16)*(mm gt 16)
  let expect = ld + mss*(mm lt 16)
  let ok = m eq expect
  if code1 ne code2
    let ok = 1
    echo torn pattern at $&ta : count = $&m
  else
    echo m = $&mm ms = $&mss count = $&m expect = $&expect
    let seen[code1] = 1
  end
  if (m lt 7) or (m gt 16)
    let nrange = nrange + 1
  end
  if ok eq 0
    let nbad = nbad + 1
  end
  let ncount = ncount + 1
  let n = n + 1
end
let covered = mean(seen)*64
echo counts_checked = $&ncount
echo patterns_covered = $&covered
echo wrong_counts = $&nbad
echo out_of_range = $&nrange
let failures = nbad + nrange + (64 - covered)
echo failures = $&failures
.endc
.end
