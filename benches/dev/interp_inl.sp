* psel + pi interpolation linearity, all 256 codes at 800 and 400 MHz
* Run from any folder: ngspice -b <repo>/benches/dev/interp_inl.sp
* (includes resolve next to this deck; tables interp_inl_800.txt and
* interp_inl_400.txt are written to the working folder)

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/psel.spice
.include ../../build/pi.spice
.temp 27
.option num_threads=1 method=trap klu

* ring period T; one code every tc (16 T at 800 MHz, 8 T at 400 MHz)
.param T=1.25n tc=20n t0=6n tw=1n vdd=1.8
.param ncode=256 nseg=32

* kit buffer with the register's output drive, about 70 ps edges into psel
.subckt phdrv a z vdd vss
XP1 b a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1 b a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP2 z b vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2 z b vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

* PFD flop clock input, about 10 fF
.subckt pfdload a vdd vss
XP1 y a vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XN1 y a vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
.ends

Vdd vdd 0 {vdd}
Vss vss 0 0

* divided phases: d_k rises at t0 + k T/8 in every code slot, high 3 T;
* for i = 7 (codes 224..255) the d0 input carries d8 = d0 + T; slot 0 is
* a warm-up with code 0, so code k is in slot k + 1
Vd0a s0 s0b PULSE(0 {vdd} {t0} 50p 50p {3*T-50p} {tc} 225)
Vd0b s0b 0 PULSE(0 {vdd} {225*tc+t0+T} 50p 50p {3*T-50p} {tc} 32)
Vd1 s1 0 PULSE(0 {vdd} {t0+1*T/8} 50p 50p {3*T-50p} {tc})
Vd2 s2 0 PULSE(0 {vdd} {t0+2*T/8} 50p 50p {3*T-50p} {tc})
Vd3 s3 0 PULSE(0 {vdd} {t0+3*T/8} 50p 50p {3*T-50p} {tc})
Vd4 s4 0 PULSE(0 {vdd} {t0+4*T/8} 50p 50p {3*T-50p} {tc})
Vd5 s5 0 PULSE(0 {vdd} {t0+5*T/8} 50p 50p {3*T-50p} {tc})
Vd6 s6 0 PULSE(0 {vdd} {t0+6*T/8} 50p 50p {3*T-50p} {tc})
Vd7 s7 0 PULSE(0 {vdd} {t0+7*T/8} 50p 50p {3*T-50p} {tc})
* two inversions: the buffer is non-inverting
XB0 s0 d0 vdd vss phdrv
XB1 s1 d1 vdd vss phdrv
XB2 s2 d2 vdd vss phdrv
XB3 s3 d3 vdd vss phdrv
XB4 s4 d4 vdd vss phdrv
XB5 s5 d5 vdd vss phdrv
XB6 s6 d6 vdd vss phdrv
XB7 s7 d7 vdd vss phdrv

* select: sel[i] and sel[i+1 mod 8] hot for the 32 codes of index i;
* codes change tw after each slot starts, while every phase is low; each
* source is offset by a few ps, because edges that coincide to within
* rounding at microsecond times stop the run (timestep too small)
Vs0 r0 0 PULSE({vdd} 0 {1*nseg*tc+tc+tw+0*3p+100p} 100p 100p {6*nseg*tc-100p} {8*nseg*tc})
Vs1 r1 0 PULSE(0 {vdd} {0*nseg*tc+tc+tw+1*3p+100p} 100p 100p {2*nseg*tc-100p} {8*nseg*tc})
Vs2 r2 0 PULSE(0 {vdd} {1*nseg*tc+tc+tw+2*3p+100p} 100p 100p {2*nseg*tc-100p} {8*nseg*tc})
Vs3 r3 0 PULSE(0 {vdd} {2*nseg*tc+tc+tw+3*3p+100p} 100p 100p {2*nseg*tc-100p} {8*nseg*tc})
Vs4 r4 0 PULSE(0 {vdd} {3*nseg*tc+tc+tw+4*3p+100p} 100p 100p {2*nseg*tc-100p} {8*nseg*tc})
Vs5 r5 0 PULSE(0 {vdd} {4*nseg*tc+tc+tw+5*3p+100p} 100p 100p {2*nseg*tc-100p} {8*nseg*tc})
Vs6 r6 0 PULSE(0 {vdd} {5*nseg*tc+tc+tw+6*3p+100p} 100p 100p {2*nseg*tc-100p} {8*nseg*tc})
Vs7 r7 0 PULSE(0 {vdd} {6*nseg*tc+tc+tw+7*3p+100p} 100p 100p {2*nseg*tc-100p} {8*nseg*tc})
* 1 kohm: the code register's output resistance
Rs0 r0 sel0 1k
Rs1 r1 sel1 1k
Rs2 r2 sel2 1k
Rs3 r3 sel3 1k
Rs4 r4 sel4 1k
Rs5 r5 sel5 1k
Rs6 r6 sel6 1k
Rs7 r7 sel7 1k

* thermometer w: count s for even i, 32 - s for odd i, so w[j] is high
* from code j+1 to code 63-j of every pair of index segments
.subckt wsrc w vdd j=0
Vw u 0 PULSE(0 {vdd} {(j+2)*tc+tw+j*3p} 100p 100p {(63-2*j)*tc-100p} {64*tc})
Rw u w 1k
.ends
XW0 w0 vdd wsrc j=0
XW1 w1 vdd wsrc j=1
XW2 w2 vdd wsrc j=2
XW3 w3 vdd wsrc j=3
XW4 w4 vdd wsrc j=4
XW5 w5 vdd wsrc j=5
XW6 w6 vdd wsrc j=6
XW7 w7 vdd wsrc j=7
XW8 w8 vdd wsrc j=8
XW9 w9 vdd wsrc j=9
XW10 w10 vdd wsrc j=10
XW11 w11 vdd wsrc j=11
XW12 w12 vdd wsrc j=12
XW13 w13 vdd wsrc j=13
XW14 w14 vdd wsrc j=14
XW15 w15 vdd wsrc j=15
XW16 w16 vdd wsrc j=16
XW17 w17 vdd wsrc j=17
XW18 w18 vdd wsrc j=18
XW19 w19 vdd wsrc j=19
XW20 w20 vdd wsrc j=20
XW21 w21 vdd wsrc j=21
XW22 w22 vdd wsrc j=22
XW23 w23 vdd wsrc j=23
XW24 w24 vdd wsrc j=24
XW25 w25 vdd wsrc j=25
XW26 w26 vdd wsrc j=26
XW27 w27 vdd wsrc j=27
XW28 w28 vdd wsrc j=28
XW29 w29 vdd wsrc j=29
XW30 w30 vdd wsrc j=30
XW31 w31 vdd wsrc j=31

* precharge: from the last phase's fall (d8 at t0 + 4 T) to 1.5 T before d0
Vpc pc 0 PULSE(0 {vdd} {t0+4*T+100p} 50p 50p {tc-5.5*T-150p} {tc})
Rpc pc pchg 1k

* device under test
XSEL vdd vss d0 d1 d2 d3 d4 d5 d6 d7 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 ae ao psel
XPI vdd vss ae ao w31 w30 w29 w28 w27 w26 w25 w24 w23 w22 w21 w20 w19 w18 w17 w16
+ w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0 pchg fb pi
XLD fb vdd vss pfdload

.control
set num_threads=1
set ncodes = 256
set tcode = 20e-9
save fb ae ao d0 x.xpi.sum
let anyfail = 0
foreach per 1.25e-9 2.5e-9
  alterparam T = $per
  reset
  let tstop = ($ncodes + 1) * $tcode + 10e-9
  tran 2p $&tstop 0 20p
  let T = $per
  let step = T / 256
  let tk = vector($ncodes)
  let code = vector($ncodes)
  let fails = 0
  let k = 0
  while k < $ncodes
    * edge time inside its own code slot; measured from the slot's start,
    * because meas keeps six digits and absolute times would be 1 ps coarse
    let ts = (k + 1) * $tcode
    let tr = -1
    meas tran tr trig at=$&ts targ v(fb) val=0.9 rise=1 td=$&ts
    if tr lt 0
      let fails = fails + 1
    end
    let tk[k] = tr
    let k = k + 1
  end
  * each edge must sit inside its own slot, 5 to 19 ns after the slot starts
  let early = tk lt 5e-9
  let late = tk gt 19e-9
  let misplaced = (mean(early) + mean(late)) * length(tk)
  let dev = tk - code * step
  let inl = (dev - mean(dev)) / step
  let dnl = vector($ncodes)
  let k = 1
  while k < $ncodes
    let dnl[k] = (tk[k] - tk[k-1]) / step - 1
    let k = k + 1
  end
  let inlpk = vecmax(abs(inl))
  let dnlpk = vecmax(abs(dnl))
  let fmhz = 1e-6 / T
  let offset_ns = mean(dev) * 1e9
  if fmhz gt 600
    set tag = 800
  else
    set tag = 400
  end
  echo "edges_missing_$tag = $&fails"
  if fails + misplaced gt 0
    let anyfail = 1
  end
  echo "edges_misplaced_$tag = $&misplaced"
  echo "inl_{$tag}_steps = $&inlpk"
  echo "dnl_{$tag}_steps = $&dnlpk"
  echo "offset_{$tag}_ns = $&offset_ns"
  * write the table (code, t in ps, inl and dnl in steps) in a plot of its own
  let tps = tk * 1e12
  set tranplot = $curplot
  setplot new
  let code = {$tranplot}.code
  let t_ps = {$tranplot}.tps
  let inl_steps = {$tranplot}.inl
  let dnl_steps = {$tranplot}.dnl
  setscale code
  set wr_singlescale
  set wr_vecnames
  wrdata interp_inl_{$tag}.txt t_ps inl_steps dnl_steps
  setplot $tranplot
end
if anyfail gt 0
  echo "interp_inl: missing or misplaced fb edges"
  quit 1
end
quit
.endc
.end
