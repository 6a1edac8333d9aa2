v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lpf: second-order loop filter, R 12 kOhm + C1 55 pF || C2 1.1 pF, with vctrl preset} -600 -400 0 0 0.18 0.18 {}
T {set = 1 (setb = 0) ties vctrl and the R-C1 node to vset; the block has no vdd,} -600 -378 0 0 0.18 0.18 {}
T {so the preset pfets sit in a well tied to vset (no forward bias while vctrl is within vset +- 0.4 V)} -600 -356 0 0 0.18 0.18 {}
C {iopin.sym} -600 -200 0 0 {name=p1 lab=vss}
C {iopin.sym} -600 -180 0 0 {name=p2 lab=vctrl}
C {ipin.sym} -600 -160 0 0 {name=p3 lab=vset}
C {ipin.sym} -600 -140 0 0 {name=p4 lab=set}
C {ipin.sym} -600 -120 0 0 {name=p5 lab=setb}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 0 0 0 {name=R1 L=50.9 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=nc}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {R = 12.0 kOhm: 230 Ohm/um x 50.9 um + 280 Ohm heads; 1.41 um wide, same model/width as the pump reference (DR-10)} 30 -60 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C1 model=cap_mim_m3_1 W=30.13 L=30.13 MF=30 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l4 sig_type=std_logic lab=nc}
C {lab_pin.sym} 300 30 0 1 {name=l5 sig_type=std_logic lab=vss}
T {C1 = 55 pF: 30 units of 30.13 um square at 1.83 pF (2.0 fF/um2 + edge); bottom plate on vss} 330 -60 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C2 model=cap_mim_m3_1 W=23.41 L=23.41 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l6 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 600 30 0 1 {name=l7 sig_type=std_logic lab=vss}
T {C2 = 1.1 pF: one 23.41 um square unit, ripple pole at 1/(2 pi R C2) = 12 MHz} 630 -60 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MNS1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l8 sig_type=std_logic lab=set}
C {lab_pin.sym} 920 -30 0 1 {name=l9 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 920 30 0 1 {name=l10 sig_type=std_logic lab=vset}
C {lab_pin.sym} 920 0 0 1 {name=l11 sig_type=std_logic lab=vss}
T {preset of vctrl: 2/0.15 n + 4/0.15 p, about 1 kOhm on against 1.1 pF and the pump node} 950 -60 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MPS1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 260 0 0 {name=l12 sig_type=std_logic lab=setb}
C {lab_pin.sym} 20 290 0 1 {name=l13 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 20 230 0 1 {name=l14 sig_type=std_logic lab=vset}
C {lab_pin.sym} 20 260 0 1 {name=l15 sig_type=std_logic lab=vset}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=MNS2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 260 0 0 {name=l16 sig_type=std_logic lab=set}
C {lab_pin.sym} 320 230 0 1 {name=l17 sig_type=std_logic lab=nc}
C {lab_pin.sym} 320 290 0 1 {name=l18 sig_type=std_logic lab=vset}
C {lab_pin.sym} 320 260 0 1 {name=l19 sig_type=std_logic lab=vss}
T {preset of the R-C1 node: 4/0.15 n + 8/0.15 p, about 0.5 kOhm x 55 pF = 30 ns} 350 200 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 260 0 0 {name=MPS2 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 260 0 0 {name=l20 sig_type=std_logic lab=setb}
C {lab_pin.sym} 620 290 0 1 {name=l21 sig_type=std_logic lab=nc}
C {lab_pin.sym} 620 230 0 1 {name=l22 sig_type=std_logic lab=vset}
C {lab_pin.sym} 620 260 0 1 {name=l23 sig_type=std_logic lab=vset}
C {capa.sym} 900 260 0 0 {name=cw_vctrl value=20f}
C {lab_pin.sym} 900 230 0 1 {name=l24 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 900 290 0 1 {name=l25 sig_type=std_logic lab=vss}
T {vctrl route to cp and vco, about 200 um of metal at 0.1 fF/um} 930 200 0 0 0.18 0.18 {}
C {capa.sym} 0 520 0 0 {name=cw_nc value=5f}
C {lab_pin.sym} 0 490 0 1 {name=l26 sig_type=std_logic lab=nc}
C {lab_pin.sym} 0 550 0 1 {name=l27 sig_type=std_logic lab=vss}
T {R to C1 array, about 50 um of metal} 30 460 0 0 0.18 0.18 {}
T {Laid out by scripts/schematics/gen_lpf.py; edit the script and run it again.} -600 -560 0 0 0.25 0.25 {}
