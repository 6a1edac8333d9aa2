div_phases: divided-phase spacing and q-to-d0 delay at 800 and 400 MHz, tsel 0 and 1 (tt, 27 C, 1.8 V)
* Run from benches/dev: ngspice -b div_phases.sp
* Ring phases: eight 60 ps PULSE edges spaced T/8, each through a kit-device inverter pair.
* q drives the real creg, whose c_out32 is div's tsel (c_in32 = tsel value, others low);
* d0..d7 carry 10 fF each (the selector's gates and wire). m = 8, ms = 0 (M = 8).
* Measured on the third count: d_k - d_(k-1) - T/8 for k = 1..7; with tsel = 1 the d0
* output carries d8, and d8 - d7 - T/8 is printed. q rise to d0 rise (d8 rise), and that
* minus 1.5 T (2.5 T): the flop-and-mux delay.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/div.spice
.include ../../build/creg.spice
.option temp=27
.param fr=800e6 tp={1/fr} tselv=0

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

Vm4 m4 0 0
Vm3 m3 0 1.8
Vm2 m2 0 0
Vm1 m1 0 0
Vm0 m0 0 0
Vms ms 0 0
Vtin tin 0 {tselv}

Xdiv vdd vss ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 m4 m3 m2 m1 m0 ms tsel q d0 d1 d2 d3 d4 d5 d6 d7 pchg div
Xcreg vdd vss q
+ vss vss vss vss vss vss vss vss tin vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ c40 c39 c38 c37 c36 c35 c34 c33 tsel c31 c30 c29 c28 c27 c26 c25 c24 c23 c22 c21 c20
+ c19 c18 c17 c16 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 creg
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
let nfail = 0
foreach f 800e6 400e6
  foreach ts 0 1.8
    alterparam fr=$f
    alterparam tselv=$ts
    reset
    let tp = 1/$f
    let tsn = $ts/1.8
    let tstop = 30*tp
    let tstep = tp/50
    tran $&tstep $&tstop
    let tq = -1
    meas tran tq when v(q)=0.9 rise=3
    if tq lt 0
      echo q missing at $f
      let nfail = nfail + 1
      break
    end
    let errmax = 0
    let tprev = 0
    foreach k 0 1 2 3 4 5 6 7
      let tk = -1
      meas tran tk when v(d$k)=0.9 rise=1 td=$&tq
      if tk lt 0
        echo d$k missing at $f
        let nfail = nfail + 1
      end
      if $k eq 0
        let t0 = tk
      end
      if ($k gt 1) or (($k eq 1) and (tsn eq 0))
        let e = (tk - tprev - tp/8)*1e12
        echo f = $f tsel = $&tsn spacing_err_d$k = $&e ps
        if abs(e) gt errmax
          let errmax = abs(e)
        end
      end
      let tprev = tk
    end
    let dly = (t0 - tq)*1e12
    if tsn eq 0
      let extra = (t0 - tq - 1.5*tp)*1e12
      echo f = $f tsel = 0 q_to_d0_ps = $&dly flop_mux_delay_ps = $&extra
    else
      * the d0 output carries d8 = d0 + T
      let extra = (t0 - tq - 2.5*tp)*1e12
      let e = (t0 - tprev - tp/8)*1e12
      if abs(e) gt errmax
        let errmax = abs(e)
      end
      echo f = $f tsel = 1 q_to_d8_ps = $&dly flop_mux_delay_ps = $&extra
      echo f = $f tsel = 1 spacing_err_d8 = $&e ps
    end
    echo f = $f tsel = $&tsn spacing_err_max_ps = $&errmax
  end
end
echo failures = $&nfail
.endc
.end
