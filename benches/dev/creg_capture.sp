creg_capture: 41 code flops on q rising, new codes 5 ns after q rise (tt, 27 C, 1.8 V)
* Run from benches/dev: ngspice -b creg_capture.sp
* q: 50 MHz, high 3 ring cycles (3.75 ns at 800 MHz), 60 ps PULSE edges through a kit-device
* inverter pair (div's q output stage). Codes: bit k toggles every 1, 2 or 4 q cycles
* (k mod 3), changing 5 ns after q's rise. Loads: 5 fF on every output (selector gates,
* interpolator slices); c_out32 (tsel) also drives a minimum inverter, as in div.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/creg.spice
.option temp=27
.param tq=20n tup=3.75n tc=5n

.subckt drv in out vdd vss
XN1 a in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP1 a in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 out a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 out a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

Vdd vdd 0 1.8
Vss vss 0 0
Vq sq 0 PULSE(0 1.8 2n 60p 60p {tup-60p} {tq})
Xq sq q vdd vss drv
Cwq q 0 8f

Vc0 c_in0 0 PULSE(0 1.8 {2n+tc+1*tq} 100p 100p {1*tq-100p} {2*tq})
Vc1 c_in1 0 PULSE(0 1.8 {2n+tc+2*tq} 100p 100p {2*tq-100p} {4*tq})
Vc2 c_in2 0 PULSE(0 1.8 {2n+tc+1*tq} 100p 100p {4*tq-100p} {8*tq})
Vc3 c_in3 0 PULSE(0 1.8 {2n+tc+1*tq} 100p 100p {1*tq-100p} {2*tq})
Vc4 c_in4 0 PULSE(0 1.8 {2n+tc+1*tq} 100p 100p {2*tq-100p} {4*tq})
Vc5 c_in5 0 PULSE(0 1.8 {2n+tc+2*tq} 100p 100p {4*tq-100p} {8*tq})
Vc6 c_in6 0 PULSE(0 1.8 {2n+tc+1*tq} 100p 100p {1*tq-100p} {2*tq})
Vc7 c_in7 0 PULSE(0 1.8 {2n+tc+2*tq} 100p 100p {2*tq-100p} {4*tq})
Vc8 c_in8 0 PULSE(0 1.8 {2n+tc+1*tq} 100p 100p {4*tq-100p} {8*tq})
Vc9 c_in9 0 PULSE(0 1.8 {2n+tc+1*tq} 100p 100p {1*tq-100p} {2*tq})
Vc10 c_in10 0 PULSE(0 1.8 {2n+tc+1*tq} 100p 100p {2*tq-100p} {4*tq})
Vc11 c_in11 0 PULSE(0 1.8 {2n+tc+2*tq} 100p 100p {4*tq-100p} {8*tq})
Vc12 c_in12 0 PULSE(0 1.8 {2n+tc+1*tq} 100p 100p {1*tq-100p} {2*tq})
Vc13 c_in13 0 PULSE(0 1.8 {2n+tc+2*tq} 100p 100p {2*tq-100p} {4*tq})
Vc14 c_in14 0 PULSE(0 1.8 {2n+tc+1*tq} 100p 100p {4*tq-100p} {8*tq})
Vc15 c_in15 0 PULSE(0 1.8 {2n+tc+1*tq} 100p 100p {1*tq-100p} {2*tq})
Vc16 c_in16 0 PULSE(0 1.8 {2n+tc+1*tq} 100p 100p {2*tq-100p} {4*tq})
Vc17 c_in17 0 PULSE(0 1.8 {2n+tc+2*tq} 100p 100p {4*tq-100p} {8*tq})
Vc18 c_in18 0 PULSE(0 1.8 {2n+tc+1*tq} 100p 100p {1*tq-100p} {2*tq})
Vc19 c_in19 0 PULSE(0 1.8 {2n+tc+2*tq} 100p 100p {2*tq-100p} {4*tq})
Vc20 c_in20 0 PULSE(0 1.8 {2n+tc+1*tq} 100p 100p {4*tq-100p} {8*tq})
Vc21 c_in21 0 PULSE(0 1.8 {2n+tc+1*tq} 100p 100p {1*tq-100p} {2*tq})
Vc22 c_in22 0 PULSE(0 1.8 {2n+tc+1*tq} 100p 100p {2*tq-100p} {4*tq})
Vc23 c_in23 0 PULSE(0 1.8 {2n+tc+2*tq} 100p 100p {4*tq-100p} {8*tq})
Vc24 c_in24 0 PULSE(0 1.8 {2n+tc+1*tq} 100p 100p {1*tq-100p} {2*tq})
Vc25 c_in25 0 PULSE(0 1.8 {2n+tc+2*tq} 100p 100p {2*tq-100p} {4*tq})
Vc26 c_in26 0 PULSE(0 1.8 {2n+tc+1*tq} 100p 100p {4*tq-100p} {8*tq})
Vc27 c_in27 0 PULSE(0 1.8 {2n+tc+1*tq} 100p 100p {1*tq-100p} {2*tq})
Vc28 c_in28 0 PULSE(0 1.8 {2n+tc+1*tq} 100p 100p {2*tq-100p} {4*tq})
Vc29 c_in29 0 PULSE(0 1.8 {2n+tc+2*tq} 100p 100p {4*tq-100p} {8*tq})
Vc30 c_in30 0 PULSE(0 1.8 {2n+tc+1*tq} 100p 100p {1*tq-100p} {2*tq})
Vc31 c_in31 0 PULSE(0 1.8 {2n+tc+2*tq} 100p 100p {2*tq-100p} {4*tq})
Vc32 c_in32 0 PULSE(0 1.8 {2n+tc+1*tq} 100p 100p {4*tq-100p} {8*tq})
Vc33 c_in33 0 PULSE(0 1.8 {2n+tc+1*tq} 100p 100p {1*tq-100p} {2*tq})
Vc34 c_in34 0 PULSE(0 1.8 {2n+tc+1*tq} 100p 100p {2*tq-100p} {4*tq})
Vc35 c_in35 0 PULSE(0 1.8 {2n+tc+2*tq} 100p 100p {4*tq-100p} {8*tq})
Vc36 c_in36 0 PULSE(0 1.8 {2n+tc+1*tq} 100p 100p {1*tq-100p} {2*tq})
Vc37 c_in37 0 PULSE(0 1.8 {2n+tc+2*tq} 100p 100p {2*tq-100p} {4*tq})
Vc38 c_in38 0 PULSE(0 1.8 {2n+tc+1*tq} 100p 100p {4*tq-100p} {8*tq})
Vc39 c_in39 0 PULSE(0 1.8 {2n+tc+1*tq} 100p 100p {1*tq-100p} {2*tq})
Vc40 c_in40 0 PULSE(0 1.8 {2n+tc+1*tq} 100p 100p {2*tq-100p} {4*tq})
Xcreg vdd vss q c_in40 c_in39 c_in38 c_in37 c_in36 c_in35 c_in34 c_in33 c_in32 c_in31 c_in30 c_in29 c_in28 c_in27 c_in26 c_in25 c_in24 c_in23 c_in22 c_in21 c_in20 c_in19 c_in18 c_in17 c_in16 c_in15 c_in14 c_in13 c_in12 c_in11 c_in10 c_in9 c_in8 c_in7 c_in6 c_in5 c_in4 c_in3 c_in2 c_in1 c_in0 c_out40 c_out39 c_out38 c_out37 c_out36 c_out35 c_out34 c_out33 c_out32 c_out31 c_out30 c_out29 c_out28 c_out27 c_out26 c_out25 c_out24 c_out23 c_out22 c_out21 c_out20 c_out19 c_out18 c_out17 c_out16 c_out15 c_out14 c_out13 c_out12 c_out11 c_out10 c_out9 c_out8 c_out7 c_out6 c_out5 c_out4 c_out3 c_out2 c_out1 c_out0 creg
Cl0 c_out0 0 5f
Cl1 c_out1 0 5f
Cl2 c_out2 0 5f
Cl3 c_out3 0 5f
Cl4 c_out4 0 5f
Cl5 c_out5 0 5f
Cl6 c_out6 0 5f
Cl7 c_out7 0 5f
Cl8 c_out8 0 5f
Cl9 c_out9 0 5f
Cl10 c_out10 0 5f
Cl11 c_out11 0 5f
Cl12 c_out12 0 5f
Cl13 c_out13 0 5f
Cl14 c_out14 0 5f
Cl15 c_out15 0 5f
Cl16 c_out16 0 5f
Cl17 c_out17 0 5f
Cl18 c_out18 0 5f
Cl19 c_out19 0 5f
Cl20 c_out20 0 5f
Cl21 c_out21 0 5f
Cl22 c_out22 0 5f
Cl23 c_out23 0 5f
Cl24 c_out24 0 5f
Cl25 c_out25 0 5f
Cl26 c_out26 0 5f
Cl27 c_out27 0 5f
Cl28 c_out28 0 5f
Cl29 c_out29 0 5f
Cl30 c_out30 0 5f
Cl31 c_out31 0 5f
Cl32 c_out32 0 5f
Cl33 c_out33 0 5f
Cl34 c_out34 0 5f
Cl35 c_out35 0 5f
Cl36 c_out36 0 5f
Cl37 c_out37 0 5f
Cl38 c_out38 0 5f
Cl39 c_out39 0 5f
Cl40 c_out40 0 5f
XNt tselb c_out32 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPt tselb c_out32 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26

.control
set num_threads=1
option method=trap
tran 20p 170n
let nfail = 0
let tcq_max = 0
let tcq_min = 1
let n = 2
while n le 8
  let tr = -1
  meas tran tr when v(q)=0.9 rise=$&n
  if tr lt 0
    echo missing q edge $&n
    let nfail = nfail + 1
    break
  end
  let tin = tr - 0.2n
  let tout = tr + 2n
  let tend = tr + 19.5n
  let k = 0
  while k lt 41
    meas tran vi find v(c_in$&k) at=$&tin
    meas tran vo find v(c_out$&k) at=$&tout
    meas tran ve find v(c_out$&k) at=$&tend
    meas tran vp find v(c_out$&k) at=$&tin
    if ((vi gt 0.9) ne (vo gt 0.9)) or ((vi gt 0.9) ne (ve gt 0.9))
      let nfail = nfail + 1
      echo wrong bit $&k after q edge $&n
    end
    if (vi gt 0.9) ne (vp gt 0.9)
      let tx = -1
      if vi gt 0.9
        meas tran tx when v(c_out$&k)=0.9 rise=1 td=$&tr
      else
        meas tran tx when v(c_out$&k)=0.9 fall=1 td=$&tr
      end
      if tx lt 0
        let nfail = nfail + 1
      else
        let d = tx - tr
        if d gt tcq_max
          let tcq_max = d
        end
        if d lt tcq_min
          let tcq_min = d
        end
      end
    end
    let k = k + 1
  end
  let n = n + 1
end
let tcq_max_ps = tcq_max*1e12
let tcq_min_ps = tcq_min*1e12
echo clk_to_q_max_ps = $&tcq_max_ps
echo clk_to_q_min_ps = $&tcq_min_ps
echo failures = $&nfail
.endc
.end
