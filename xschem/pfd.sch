v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd: tri-state phase-frequency detector, two precharged single-phase flops (data tied high)} -600 -400 0 0 0.18 0.18 {}
T {and an AND reset (nand, nand): the reset path keeps up and dn both on about 0.24 ns each cycle (no dead zone);} -600 -378 0 0 0.18 0.18 {}
T {en = 0 holds both flops reset. Each pair comes out through matched paths (TG + inverter against two inverters);} -600 -356 0 0 0.18 0.18 {}
T {up/upb cross low and dn/dnb cross high, so the pump switches make before they break} -600 -334 0 0 0.18 0.18 {}
C {iopin.sym} -600 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -160 0 0 {name=p3 lab=ref}
C {ipin.sym} -600 -140 0 0 {name=p4 lab=fb}
C {ipin.sym} -600 -120 0 0 {name=p5 lab=en}
C {opin.sym} -600 -100 0 0 {name=p6 lab=up}
C {opin.sym} -600 -80 0 0 {name=p7 lab=upb}
C {opin.sym} -600 -60 0 0 {name=p8 lab=dn}
C {opin.sym} -600 -40 0 0 {name=p9 lab=dnb}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1U L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=ref}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=u_n1}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {flop stage 1: a = 1 while clk low and no reset; 0.84/0.15 pair in series} 50 -60 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MP2U L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l5 sig_type=std_logic lab=rst}
C {lab_pin.sym} 320 30 0 1 {name=l6 sig_type=std_logic lab=u_a}
C {lab_pin.sym} 320 -30 0 1 {name=l7 sig_type=std_logic lab=u_n1}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN1U L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l9 sig_type=std_logic lab=rst}
C {lab_pin.sym} 620 -30 0 1 {name=l10 sig_type=std_logic lab=u_a}
C {lab_pin.sym} 620 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {reset pull-down of a, 1.26/0.15} 650 -60 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MP3U L=0.15 W=2.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l13 sig_type=std_logic lab=u_a}
C {lab_pin.sym} 920 30 0 1 {name=l14 sig_type=std_logic lab=u_b}
C {lab_pin.sym} 920 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {flop stage 2: b precharged high while a = 0 (reset); 2.1/0.15 for a fast reset edge} 950 -60 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MN2U L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l17 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1220 -30 0 1 {name=l18 sig_type=std_logic lab=u_b}
C {lab_pin.sym} 1220 30 0 1 {name=l19 sig_type=std_logic lab=u_n2}
C {lab_pin.sym} 1220 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {b discharges on the clk rise while a = 1: two 0.84/0.15 in series} 1250 -60 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MN3U L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l21 sig_type=std_logic lab=u_a}
C {lab_pin.sym} 1520 -30 0 1 {name=l22 sig_type=std_logic lab=u_n2}
C {lab_pin.sym} 1520 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MPKU L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l25 sig_type=std_logic lab=u_q}
C {lab_pin.sym} 1820 30 0 1 {name=l26 sig_type=std_logic lab=u_b}
C {lab_pin.sym} 1820 -30 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {weak keeper 0.42/1 holds b high between edges (10 ns at 50 MHz)} 1850 -60 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MNQU L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 0 0 0 {name=l29 sig_type=std_logic lab=u_b}
C {lab_pin.sym} 2120 -30 0 1 {name=l30 sig_type=std_logic lab=u_q}
C {lab_pin.sym} 2120 30 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 0 0 1 {name=l32 sig_type=std_logic lab=vss}
T {q = not b: flop state, feeds the reset AND} 2150 -60 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MPQU L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 260 0 0 {name=l33 sig_type=std_logic lab=u_b}
C {lab_pin.sym} 20 290 0 1 {name=l34 sig_type=std_logic lab=u_q}
C {lab_pin.sym} 20 230 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 260 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=MNTU L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 260 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 230 0 1 {name=l38 sig_type=std_logic lab=u_m}
C {lab_pin.sym} 320 290 0 1 {name=l39 sig_type=std_logic lab=u_b}
C {lab_pin.sym} 320 260 0 1 {name=l40 sig_type=std_logic lab=vss}
T {always-on TG: stands in for the inverter of the other path} 350 200 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 260 0 0 {name=MPTU L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 260 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 290 0 1 {name=l42 sig_type=std_logic lab=u_m}
C {lab_pin.sym} 620 230 0 1 {name=l43 sig_type=std_logic lab=u_b}
C {lab_pin.sym} 620 260 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 260 0 0 {name=MNOU L=0.15 W=2.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 260 0 0 {name=l45 sig_type=std_logic lab=u_m}
C {lab_pin.sym} 920 230 0 1 {name=l46 sig_type=std_logic lab=up}
C {lab_pin.sym} 920 290 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 260 0 1 {name=l48 sig_type=std_logic lab=vss}
T {up = not b: TG + inverter; 2.52/0.84 n/p: fast fall, slow rise, so up and upb cross low and the pump pfets make before they break} 950 200 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 260 0 0 {name=MPOU L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 260 0 0 {name=l49 sig_type=std_logic lab=u_m}
C {lab_pin.sym} 1220 290 0 1 {name=l50 sig_type=std_logic lab=up}
C {lab_pin.sym} 1220 230 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 260 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 260 0 0 {name=MNCU L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 260 0 0 {name=l53 sig_type=std_logic lab=u_b}
C {lab_pin.sym} 1520 230 0 1 {name=l54 sig_type=std_logic lab=u_c}
C {lab_pin.sym} 1520 290 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 260 0 1 {name=l56 sig_type=std_logic lab=vss}
T {own first inverter of the upb path, unloaded by the reset logic} 1550 200 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 260 0 0 {name=MPCU L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 260 0 0 {name=l57 sig_type=std_logic lab=u_b}
C {lab_pin.sym} 1820 290 0 1 {name=l58 sig_type=std_logic lab=u_c}
C {lab_pin.sym} 1820 230 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 260 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 260 0 0 {name=MNBU L=0.15 W=2.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 260 0 0 {name=l61 sig_type=std_logic lab=u_c}
C {lab_pin.sym} 2120 230 0 1 {name=l62 sig_type=std_logic lab=upb}
C {lab_pin.sym} 2120 290 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 260 0 1 {name=l64 sig_type=std_logic lab=vss}
T {upb = b: two inverters, same last stage} 2150 200 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=MPBU L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 520 0 0 {name=l65 sig_type=std_logic lab=u_c}
C {lab_pin.sym} 20 550 0 1 {name=l66 sig_type=std_logic lab=upb}
C {lab_pin.sym} 20 490 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 520 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 520 0 0 {name=MNK1U L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 520 0 0 {name=l69 sig_type=std_logic lab=up}
C {lab_pin.sym} 320 490 0 1 {name=l70 sig_type=std_logic lab=upb}
C {lab_pin.sym} 320 550 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 520 0 1 {name=l72 sig_type=std_logic lab=vss}
T {weak cross-coupled pair 0.42/0.3 keeps each pair complementary} 350 460 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 520 0 0 {name=MPK1U L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 520 0 0 {name=l73 sig_type=std_logic lab=up}
C {lab_pin.sym} 620 550 0 1 {name=l74 sig_type=std_logic lab=upb}
C {lab_pin.sym} 620 490 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 520 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 520 0 0 {name=MNK2U L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 520 0 0 {name=l77 sig_type=std_logic lab=upb}
C {lab_pin.sym} 920 490 0 1 {name=l78 sig_type=std_logic lab=up}
C {lab_pin.sym} 920 550 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 520 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 520 0 0 {name=MPK2U L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 520 0 0 {name=l81 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1220 550 0 1 {name=l82 sig_type=std_logic lab=up}
C {lab_pin.sym} 1220 490 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 520 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 520 0 0 {name=MP1D L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 520 0 0 {name=l85 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1520 550 0 1 {name=l86 sig_type=std_logic lab=d_n1}
C {lab_pin.sym} 1520 490 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 520 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 520 0 0 {name=MP2D L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 520 0 0 {name=l89 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1820 550 0 1 {name=l90 sig_type=std_logic lab=d_a}
C {lab_pin.sym} 1820 490 0 1 {name=l91 sig_type=std_logic lab=d_n1}
C {lab_pin.sym} 1820 520 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 520 0 0 {name=MN1D L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 520 0 0 {name=l93 sig_type=std_logic lab=rst}
C {lab_pin.sym} 2120 490 0 1 {name=l94 sig_type=std_logic lab=d_a}
C {lab_pin.sym} 2120 550 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 520 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=MP3D L=0.15 W=2.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 780 0 0 {name=l97 sig_type=std_logic lab=d_a}
C {lab_pin.sym} 20 810 0 1 {name=l98 sig_type=std_logic lab=d_b}
C {lab_pin.sym} 20 750 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 780 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 780 0 0 {name=MN2D L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 780 0 0 {name=l101 sig_type=std_logic lab=fb}
C {lab_pin.sym} 320 750 0 1 {name=l102 sig_type=std_logic lab=d_b}
C {lab_pin.sym} 320 810 0 1 {name=l103 sig_type=std_logic lab=d_n2}
C {lab_pin.sym} 320 780 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 780 0 0 {name=MN3D L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 780 0 0 {name=l105 sig_type=std_logic lab=d_a}
C {lab_pin.sym} 620 750 0 1 {name=l106 sig_type=std_logic lab=d_n2}
C {lab_pin.sym} 620 810 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 780 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 780 0 0 {name=MPKD L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 780 0 0 {name=l109 sig_type=std_logic lab=d_q}
C {lab_pin.sym} 920 810 0 1 {name=l110 sig_type=std_logic lab=d_b}
C {lab_pin.sym} 920 750 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 780 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 780 0 0 {name=MNQD L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 780 0 0 {name=l113 sig_type=std_logic lab=d_b}
C {lab_pin.sym} 1220 750 0 1 {name=l114 sig_type=std_logic lab=d_q}
C {lab_pin.sym} 1220 810 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 780 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 780 0 0 {name=MPQD L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 780 0 0 {name=l117 sig_type=std_logic lab=d_b}
C {lab_pin.sym} 1520 810 0 1 {name=l118 sig_type=std_logic lab=d_q}
C {lab_pin.sym} 1520 750 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 780 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 780 0 0 {name=MNTD L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 780 0 0 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 750 0 1 {name=l122 sig_type=std_logic lab=d_m}
C {lab_pin.sym} 1820 810 0 1 {name=l123 sig_type=std_logic lab=d_b}
C {lab_pin.sym} 1820 780 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 780 0 0 {name=MPTD L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 780 0 0 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 810 0 1 {name=l126 sig_type=std_logic lab=d_m}
C {lab_pin.sym} 2120 750 0 1 {name=l127 sig_type=std_logic lab=d_b}
C {lab_pin.sym} 2120 780 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=MNOD L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1040 0 0 {name=l129 sig_type=std_logic lab=d_m}
C {lab_pin.sym} 20 1010 0 1 {name=l130 sig_type=std_logic lab=dn}
C {lab_pin.sym} 20 1070 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1040 0 1 {name=l132 sig_type=std_logic lab=vss}
T {dn = not b: 0.42/5 n/p: fast rise, slow fall, so dn and dnb cross high for the pump nfets} 50 980 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1040 0 0 {name=MPOD L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1040 0 0 {name=l133 sig_type=std_logic lab=d_m}
C {lab_pin.sym} 320 1070 0 1 {name=l134 sig_type=std_logic lab=dn}
C {lab_pin.sym} 320 1010 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 1040 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1040 0 0 {name=MNCD L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1040 0 0 {name=l137 sig_type=std_logic lab=d_b}
C {lab_pin.sym} 620 1010 0 1 {name=l138 sig_type=std_logic lab=d_c}
C {lab_pin.sym} 620 1070 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1040 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 1040 0 0 {name=MPCD L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 1040 0 0 {name=l141 sig_type=std_logic lab=d_b}
C {lab_pin.sym} 920 1070 0 1 {name=l142 sig_type=std_logic lab=d_c}
C {lab_pin.sym} 920 1010 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 1040 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1040 0 0 {name=MNBD L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1040 0 0 {name=l145 sig_type=std_logic lab=d_c}
C {lab_pin.sym} 1220 1010 0 1 {name=l146 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1220 1070 0 1 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1040 0 1 {name=l148 sig_type=std_logic lab=vss}
T {dnb} 1250 980 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1040 0 0 {name=MPBD L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1040 0 0 {name=l149 sig_type=std_logic lab=d_c}
C {lab_pin.sym} 1520 1070 0 1 {name=l150 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1520 1010 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 1040 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1040 0 0 {name=MNK1D L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1040 0 0 {name=l153 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1820 1010 0 1 {name=l154 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1820 1070 0 1 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1040 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1040 0 0 {name=MPK1D L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 1040 0 0 {name=l157 sig_type=std_logic lab=dn}
C {lab_pin.sym} 2120 1070 0 1 {name=l158 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 2120 1010 0 1 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 1040 0 1 {name=l160 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MNK2D L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1300 0 0 {name=l161 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 20 1270 0 1 {name=l162 sig_type=std_logic lab=dn}
C {lab_pin.sym} 20 1330 0 1 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1300 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 1300 0 0 {name=MPK2D L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1300 0 0 {name=l165 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 320 1330 0 1 {name=l166 sig_type=std_logic lab=dn}
C {lab_pin.sym} 320 1270 0 1 {name=l167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 1300 0 1 {name=l168 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1300 0 0 {name=MNR1a L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1300 0 0 {name=l169 sig_type=std_logic lab=u_q}
C {lab_pin.sym} 620 1270 0 1 {name=l170 sig_type=std_logic lab=y}
C {lab_pin.sym} 620 1330 0 1 {name=l171 sig_type=std_logic lab=R1_x}
C {lab_pin.sym} 620 1300 0 1 {name=l172 sig_type=std_logic lab=vss}
T {y = nand(uq, dq)} 650 1240 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1300 0 0 {name=MNR1b L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 1300 0 0 {name=l173 sig_type=std_logic lab=d_q}
C {lab_pin.sym} 920 1270 0 1 {name=l174 sig_type=std_logic lab=R1_x}
C {lab_pin.sym} 920 1330 0 1 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1300 0 1 {name=l176 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1300 0 0 {name=MPR1a L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1300 0 0 {name=l177 sig_type=std_logic lab=u_q}
C {lab_pin.sym} 1220 1330 0 1 {name=l178 sig_type=std_logic lab=y}
C {lab_pin.sym} 1220 1270 0 1 {name=l179 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1300 0 1 {name=l180 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1300 0 0 {name=MPR1b L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1300 0 0 {name=l181 sig_type=std_logic lab=d_q}
C {lab_pin.sym} 1520 1330 0 1 {name=l182 sig_type=std_logic lab=y}
C {lab_pin.sym} 1520 1270 0 1 {name=l183 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 1300 0 1 {name=l184 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1300 0 0 {name=MNR2a L=0.15 W=2.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1300 0 0 {name=l185 sig_type=std_logic lab=y}
C {lab_pin.sym} 1820 1270 0 1 {name=l186 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1820 1330 0 1 {name=l187 sig_type=std_logic lab=R2_x}
C {lab_pin.sym} 1820 1300 0 1 {name=l188 sig_type=std_logic lab=vss}
T {rst = nand(y, en): drives four reset gates} 1850 1240 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1300 0 0 {name=MNR2b L=0.15 W=2.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 1300 0 0 {name=l189 sig_type=std_logic lab=en}
C {lab_pin.sym} 2120 1270 0 1 {name=l190 sig_type=std_logic lab=R2_x}
C {lab_pin.sym} 2120 1330 0 1 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 1300 0 1 {name=l192 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1560 0 0 {name=MPR2a L=0.15 W=2.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1560 0 0 {name=l193 sig_type=std_logic lab=y}
C {lab_pin.sym} 20 1590 0 1 {name=l194 sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 1530 0 1 {name=l195 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1560 0 1 {name=l196 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 1560 0 0 {name=MPR2b L=0.15 W=2.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1560 0 0 {name=l197 sig_type=std_logic lab=en}
C {lab_pin.sym} 320 1590 0 1 {name=l198 sig_type=std_logic lab=rst}
C {lab_pin.sym} 320 1530 0 1 {name=l199 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 1560 0 1 {name=l200 sig_type=std_logic lab=vdd}
C {capa.sym} 600 1560 0 0 {name=cw_rst value=4f}
C {lab_pin.sym} 600 1530 0 1 {name=l201 sig_type=std_logic lab=rst}
C {lab_pin.sym} 600 1590 0 1 {name=l202 sig_type=std_logic lab=vss}
T {rst to both flops, about 40 um} 630 1500 0 0 0.18 0.18 {}
C {capa.sym} 900 1560 0 0 {name=cw_up value=5f}
C {lab_pin.sym} 900 1530 0 1 {name=l203 sig_type=std_logic lab=up}
C {lab_pin.sym} 900 1590 0 1 {name=l204 sig_type=std_logic lab=vss}
T {up to the pump, about 50 um} 930 1500 0 0 0.18 0.18 {}
C {capa.sym} 1200 1560 0 0 {name=cw_upb value=5f}
C {lab_pin.sym} 1200 1530 0 1 {name=l205 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1200 1590 0 1 {name=l206 sig_type=std_logic lab=vss}
T {upb to the pump, about 50 um} 1230 1500 0 0 0.18 0.18 {}
C {capa.sym} 1500 1560 0 0 {name=cw_dn value=5f}
C {lab_pin.sym} 1500 1530 0 1 {name=l207 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1500 1590 0 1 {name=l208 sig_type=std_logic lab=vss}
T {dn to the pump, about 50 um} 1530 1500 0 0 0.18 0.18 {}
C {capa.sym} 1800 1560 0 0 {name=cw_dnb value=5f}
C {lab_pin.sym} 1800 1530 0 1 {name=l209 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1800 1590 0 1 {name=l210 sig_type=std_logic lab=vss}
T {dnb to the pump, about 50 um} 1830 1500 0 0 0.18 0.18 {}
T {Laid out by scripts/schematics/gen_pfd.py; edit the script and run it again.} -600 -560 0 0 0.25 0.25 {}
