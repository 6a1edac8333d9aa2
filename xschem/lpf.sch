v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lpf: second-order loop filter, R 12 kOhm + C1 55 pF || C2 1.1 pF, with a 3:1 vctrl preset} -600 -400 0 0 0.18 0.18 {}
T {pre_mid, pre_lo or pre_hi (one-hot, or all low) puts vmid, vlo or vhi on vctrl and on the R-C1 node;} -600 -378 0 0 0.18 0.18 {}
T {the complements are made here, and every pfet well sits on vdd so no junction opens inside the window} -600 -356 0 0 0.18 0.18 {}
C {iopin.sym} -600 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -180 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -160 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -600 -140 0 0 {name=p4 lab=vmid}
C {ipin.sym} -600 -120 0 0 {name=p5 lab=vlo}
C {ipin.sym} -600 -100 0 0 {name=p6 lab=vhi}
C {ipin.sym} -600 -80 0 0 {name=p7 lab=pre_mid}
C {ipin.sym} -600 -60 0 0 {name=p8 lab=pre_lo}
C {ipin.sym} -600 -40 0 0 {name=p9 lab=pre_hi}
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
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MNPBMID L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l8 sig_type=std_logic lab=pre_mid}
C {lab_pin.sym} 920 -30 0 1 {name=l9 sig_type=std_logic lab=pre_midb}
C {lab_pin.sym} 920 30 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l11 sig_type=std_logic lab=vss}
T {pre_midb: minimum inverter, it drives two switch gates of about 10 fF} 950 -60 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPPBMID L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l12 sig_type=std_logic lab=pre_mid}
C {lab_pin.sym} 1220 30 0 1 {name=l13 sig_type=std_logic lab=pre_midb}
C {lab_pin.sym} 1220 -30 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MNPBLO L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l16 sig_type=std_logic lab=pre_lo}
C {lab_pin.sym} 1520 -30 0 1 {name=l17 sig_type=std_logic lab=pre_lob}
C {lab_pin.sym} 1520 30 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=l19 sig_type=std_logic lab=vss}
T {pre_lob: minimum inverter, it drives two switch gates of about 10 fF} 1550 -60 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MPPBLO L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 260 0 0 {name=l20 sig_type=std_logic lab=pre_lo}
C {lab_pin.sym} 20 290 0 1 {name=l21 sig_type=std_logic lab=pre_lob}
C {lab_pin.sym} 20 230 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 260 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=MNPBHI L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 260 0 0 {name=l24 sig_type=std_logic lab=pre_hi}
C {lab_pin.sym} 320 230 0 1 {name=l25 sig_type=std_logic lab=pre_hib}
C {lab_pin.sym} 320 290 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 260 0 1 {name=l27 sig_type=std_logic lab=vss}
T {pre_hib: minimum inverter, it drives two switch gates of about 10 fF} 350 200 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 260 0 0 {name=MPPBHI L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 260 0 0 {name=l28 sig_type=std_logic lab=pre_hi}
C {lab_pin.sym} 620 290 0 1 {name=l29 sig_type=std_logic lab=pre_hib}
C {lab_pin.sym} 620 230 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 260 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 260 0 0 {name=MNVMID L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 260 0 0 {name=l32 sig_type=std_logic lab=pre_mid}
C {lab_pin.sym} 920 230 0 1 {name=l33 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 920 290 0 1 {name=l34 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 920 260 0 1 {name=l35 sig_type=std_logic lab=vss}
T {vmid to vctrl: 2/0.5 n + 4/0.5 p; L 0.5 keeps the off leakage at 125 C in the pA} 950 200 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 260 0 0 {name=MPVMID L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 260 0 0 {name=l36 sig_type=std_logic lab=pre_midb}
C {lab_pin.sym} 1220 290 0 1 {name=l37 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1220 230 0 1 {name=l38 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1220 260 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 260 0 0 {name=MNCMID L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 260 0 0 {name=l40 sig_type=std_logic lab=pre_mid}
C {lab_pin.sym} 1520 230 0 1 {name=l41 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1520 290 0 1 {name=l42 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1520 260 0 1 {name=l43 sig_type=std_logic lab=vss}
T {vmid to the R-C1 node: 6/0.5 n + 12/0.5 p, about 5 kOhm at ss_hot against the tap's own 90-140 kOhm, which sets the settling} 1550 200 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=MPCMID L=0.5 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 520 0 0 {name=l44 sig_type=std_logic lab=pre_midb}
C {lab_pin.sym} 20 550 0 1 {name=l45 sig_type=std_logic lab=nc}
C {lab_pin.sym} 20 490 0 1 {name=l46 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 20 520 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 520 0 0 {name=MNVLO L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 520 0 0 {name=l48 sig_type=std_logic lab=pre_lo}
C {lab_pin.sym} 320 490 0 1 {name=l49 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 320 550 0 1 {name=l50 sig_type=std_logic lab=vlo}
C {lab_pin.sym} 320 520 0 1 {name=l51 sig_type=std_logic lab=vss}
T {vlo to vctrl: 2/0.5 n + 4/0.5 p; L 0.5 keeps the off leakage at 125 C in the pA} 350 460 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 520 0 0 {name=MPVLO L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 520 0 0 {name=l52 sig_type=std_logic lab=pre_lob}
C {lab_pin.sym} 620 550 0 1 {name=l53 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 620 490 0 1 {name=l54 sig_type=std_logic lab=vlo}
C {lab_pin.sym} 620 520 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 520 0 0 {name=MNCLO L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 520 0 0 {name=l56 sig_type=std_logic lab=pre_lo}
C {lab_pin.sym} 920 490 0 1 {name=l57 sig_type=std_logic lab=nc}
C {lab_pin.sym} 920 550 0 1 {name=l58 sig_type=std_logic lab=vlo}
C {lab_pin.sym} 920 520 0 1 {name=l59 sig_type=std_logic lab=vss}
T {vlo to the R-C1 node: 6/0.5 n + 12/0.5 p, about 5 kOhm at ss_hot against the tap's own 90-140 kOhm, which sets the settling} 950 460 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 520 0 0 {name=MPCLO L=0.5 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 520 0 0 {name=l60 sig_type=std_logic lab=pre_lob}
C {lab_pin.sym} 1220 550 0 1 {name=l61 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1220 490 0 1 {name=l62 sig_type=std_logic lab=vlo}
C {lab_pin.sym} 1220 520 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 520 0 0 {name=MNVHI L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 520 0 0 {name=l64 sig_type=std_logic lab=pre_hi}
C {lab_pin.sym} 1520 490 0 1 {name=l65 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1520 550 0 1 {name=l66 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 1520 520 0 1 {name=l67 sig_type=std_logic lab=vss}
T {vhi to vctrl: 2/0.5 n + 4/0.5 lvt p; L 0.5 keeps the off leakage at 125 C in the pA} 1550 460 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 780 0 0 {name=MPVHI L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 780 0 0 {name=l68 sig_type=std_logic lab=pre_hib}
C {lab_pin.sym} 20 810 0 1 {name=l69 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 20 750 0 1 {name=l70 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 20 780 0 1 {name=l71 sig_type=std_logic lab=vdd}
T {lvt: at ss, -40 C, 1.71 V vhi leaves the nfet 0.62 V and a standard pfet 1.09 V of drive, both near the cold slow threshold, and the preset from 0 V missed the 82 us wait} 50 720 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 780 0 0 {name=MNCHI L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 780 0 0 {name=l72 sig_type=std_logic lab=pre_hi}
C {lab_pin.sym} 320 750 0 1 {name=l73 sig_type=std_logic lab=nc}
C {lab_pin.sym} 320 810 0 1 {name=l74 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 320 780 0 1 {name=l75 sig_type=std_logic lab=vss}
T {vhi to the R-C1 node: 6/0.5 n + 12/0.5 lvt p, as vctrl's pair} 350 720 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 780 0 0 {name=MPCHI L=0.5 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 780 0 0 {name=l76 sig_type=std_logic lab=pre_hib}
C {lab_pin.sym} 620 810 0 1 {name=l77 sig_type=std_logic lab=nc}
C {lab_pin.sym} 620 750 0 1 {name=l78 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 620 780 0 1 {name=l79 sig_type=std_logic lab=vdd}
T {lvt for the same reason as MPVHI} 650 720 0 0 0.18 0.18 {}
C {capa.sym} 900 780 0 0 {name=cw_vctrl value=20f}
C {lab_pin.sym} 900 750 0 1 {name=l80 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 900 810 0 1 {name=l81 sig_type=std_logic lab=vss}
T {vctrl route to cp and vco, about 200 um of metal at 0.1 fF/um} 930 720 0 0 0.18 0.18 {}
C {capa.sym} 1200 780 0 0 {name=cw_nc value=5f}
C {lab_pin.sym} 1200 750 0 1 {name=l82 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1200 810 0 1 {name=l83 sig_type=std_logic lab=vss}
T {R to C1 array, about 50 um of metal} 1230 720 0 0 0.18 0.18 {}
T {Laid out by scripts/schematics/gen_lpf.py; edit the script and run it again.} -600 -560 0 0 0.25 0.25 {}
