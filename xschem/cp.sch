v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp: current-steering charge pump with dummy branch, Icp = 2 uA x (10 + trim), 42 uA at trim = 11} -600 -400 0 0 0.18 0.18 {}
T {icp_ref (20 uA, V/R from bias) sets 2 uA units; array A feeds the pmos diode that copies Icp to the UP source,} -600 -378 0 0 0.18 0.18 {}
T {array B is the DN source; UP/DN steer to vctrl or to vd, which the unity-gain OTA (ibn_ota) holds at vctrl} -600 -356 0 0 0.18 0.18 {}
C {iopin.sym} -600 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -160 0 0 {name=p3 lab=up}
C {ipin.sym} -600 -140 0 0 {name=p4 lab=upb}
C {ipin.sym} -600 -120 0 0 {name=p5 lab=dn}
C {ipin.sym} -600 -100 0 0 {name=p6 lab=dnb}
C {ipin.sym} -600 -80 0 0 {name=p7 lab=trim4}
C {ipin.sym} -600 -60 0 0 {name=p8 lab=trim3}
C {ipin.sym} -600 -40 0 0 {name=p9 lab=trim2}
C {ipin.sym} -600 -20 0 0 {name=p10 lab=trim1}
C {ipin.sym} -600 0 0 0 {name=p11 lab=trim0}
C {ipin.sym} -600 20 0 0 {name=p12 lab=icp_ref}
C {ipin.sym} -600 40 0 0 {name=p13 lab=ibn_ota}
C {iopin.sym} -600 60 0 0 {name=p14 lab=vctrl}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNR L=4 W=2 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=icp_ref}
C {lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=icp_ref}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {icp_ref termination: 10 units = 20 uA diode; unit 2/4: 2 uA at about 0.2 V overdrive, long for output resistance and matching} 50 -60 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MNA0 L=4 W=2 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l5 sig_type=std_logic lab=icp_ref}
C {lab_pin.sym} 320 -30 0 1 {name=l6 sig_type=std_logic lab=a_f}
C {lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {array A (to the UP mirror): fixed 10 units = 20 uA} 350 -60 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MSA0 L=0.15 W=1 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -30 0 1 {name=l10 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 620 30 0 1 {name=l11 sig_type=std_logic lab=a_f}
C {lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {always-on switch: same drop as the trim switches} 650 -60 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MNA1 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l13 sig_type=std_logic lab=icp_ref}
C {lab_pin.sym} 920 -30 0 1 {name=l14 sig_type=std_logic lab=a_t0}
C {lab_pin.sym} 920 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {trim0: 1 units = 2 uA} 950 -60 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MSA1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l17 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 1220 -30 0 1 {name=l18 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1220 30 0 1 {name=l19 sig_type=std_logic lab=a_t0}
C {lab_pin.sym} 1220 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {trim switch, 1/0.15 a unit: under 10 mV drop} 1250 -60 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MNA2 L=4 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l21 sig_type=std_logic lab=icp_ref}
C {lab_pin.sym} 1520 -30 0 1 {name=l22 sig_type=std_logic lab=a_t1}
C {lab_pin.sym} 1520 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MSA2 L=0.15 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l25 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 1820 -30 0 1 {name=l26 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1820 30 0 1 {name=l27 sig_type=std_logic lab=a_t1}
C {lab_pin.sym} 1820 0 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MNA3 L=4 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 0 0 0 {name=l29 sig_type=std_logic lab=icp_ref}
C {lab_pin.sym} 2120 -30 0 1 {name=l30 sig_type=std_logic lab=a_t2}
C {lab_pin.sym} 2120 30 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 0 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MSA3 L=0.15 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 260 0 0 {name=l33 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 20 230 0 1 {name=l34 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 290 0 1 {name=l35 sig_type=std_logic lab=a_t2}
C {lab_pin.sym} 20 260 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=MNA4 L=4 W=2 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 260 0 0 {name=l37 sig_type=std_logic lab=icp_ref}
C {lab_pin.sym} 320 230 0 1 {name=l38 sig_type=std_logic lab=a_t3}
C {lab_pin.sym} 320 290 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 260 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=MSA4 L=0.15 W=1 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 260 0 0 {name=l41 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 620 230 0 1 {name=l42 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 620 290 0 1 {name=l43 sig_type=std_logic lab=a_t3}
C {lab_pin.sym} 620 260 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 260 0 0 {name=MNA5 L=4 W=2 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 260 0 0 {name=l45 sig_type=std_logic lab=icp_ref}
C {lab_pin.sym} 920 230 0 1 {name=l46 sig_type=std_logic lab=a_t4}
C {lab_pin.sym} 920 290 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 260 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 260 0 0 {name=MSA5 L=0.15 W=1 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 260 0 0 {name=l49 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 1220 230 0 1 {name=l50 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1220 290 0 1 {name=l51 sig_type=std_logic lab=a_t4}
C {lab_pin.sym} 1220 260 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 260 0 0 {name=MNB0 L=4 W=2 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 260 0 0 {name=l53 sig_type=std_logic lab=icp_ref}
C {lab_pin.sym} 1520 230 0 1 {name=l54 sig_type=std_logic lab=b_f}
C {lab_pin.sym} 1520 290 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 260 0 1 {name=l56 sig_type=std_logic lab=vss}
T {array B (DN source): fixed 10 units = 20 uA} 1550 200 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 260 0 0 {name=MSB0 L=0.15 W=1 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 260 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 230 0 1 {name=l58 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1820 290 0 1 {name=l59 sig_type=std_logic lab=b_f}
C {lab_pin.sym} 1820 260 0 1 {name=l60 sig_type=std_logic lab=vss}
T {always-on switch: same drop as the trim switches} 1850 200 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 260 0 0 {name=MNB1 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 260 0 0 {name=l61 sig_type=std_logic lab=icp_ref}
C {lab_pin.sym} 2120 230 0 1 {name=l62 sig_type=std_logic lab=b_t0}
C {lab_pin.sym} 2120 290 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 260 0 1 {name=l64 sig_type=std_logic lab=vss}
T {trim0: 1 units = 2 uA} 2150 200 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MSB1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 520 0 0 {name=l65 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 20 490 0 1 {name=l66 sig_type=std_logic lab=nd}
C {lab_pin.sym} 20 550 0 1 {name=l67 sig_type=std_logic lab=b_t0}
C {lab_pin.sym} 20 520 0 1 {name=l68 sig_type=std_logic lab=vss}
T {trim switch, 1/0.15 a unit: under 10 mV drop} 50 460 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 520 0 0 {name=MNB2 L=4 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 520 0 0 {name=l69 sig_type=std_logic lab=icp_ref}
C {lab_pin.sym} 320 490 0 1 {name=l70 sig_type=std_logic lab=b_t1}
C {lab_pin.sym} 320 550 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 520 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 520 0 0 {name=MSB2 L=0.15 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 520 0 0 {name=l73 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 620 490 0 1 {name=l74 sig_type=std_logic lab=nd}
C {lab_pin.sym} 620 550 0 1 {name=l75 sig_type=std_logic lab=b_t1}
C {lab_pin.sym} 620 520 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 520 0 0 {name=MNB3 L=4 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 520 0 0 {name=l77 sig_type=std_logic lab=icp_ref}
C {lab_pin.sym} 920 490 0 1 {name=l78 sig_type=std_logic lab=b_t2}
C {lab_pin.sym} 920 550 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 520 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 520 0 0 {name=MSB3 L=0.15 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 520 0 0 {name=l81 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 1220 490 0 1 {name=l82 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1220 550 0 1 {name=l83 sig_type=std_logic lab=b_t2}
C {lab_pin.sym} 1220 520 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 520 0 0 {name=MNB4 L=4 W=2 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 520 0 0 {name=l85 sig_type=std_logic lab=icp_ref}
C {lab_pin.sym} 1520 490 0 1 {name=l86 sig_type=std_logic lab=b_t3}
C {lab_pin.sym} 1520 550 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 520 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 520 0 0 {name=MSB4 L=0.15 W=1 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 520 0 0 {name=l89 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 1820 490 0 1 {name=l90 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1820 550 0 1 {name=l91 sig_type=std_logic lab=b_t3}
C {lab_pin.sym} 1820 520 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 520 0 0 {name=MNB5 L=4 W=2 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 520 0 0 {name=l93 sig_type=std_logic lab=icp_ref}
C {lab_pin.sym} 2120 490 0 1 {name=l94 sig_type=std_logic lab=b_t4}
C {lab_pin.sym} 2120 550 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 520 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=MSB5 L=0.15 W=1 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 780 0 0 {name=l97 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 20 750 0 1 {name=l98 sig_type=std_logic lab=nd}
C {lab_pin.sym} 20 810 0 1 {name=l99 sig_type=std_logic lab=b_t4}
C {lab_pin.sym} 20 780 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 780 0 0 {name=MPD L=2 W=6 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 780 0 0 {name=l101 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 810 0 1 {name=l102 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 750 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 780 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {UP mirror diode: 8 x 6/2, long for output resistance; carries Icp from array A} 350 720 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 780 0 0 {name=MPU L=2 W=6 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 780 0 0 {name=l105 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 620 810 0 1 {name=l106 sig_type=std_logic lab=pu}
C {lab_pin.sym} 620 750 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 780 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {UP source, copy of MPD: Vsd near MPD Vsg at vctrl = vmid} 650 720 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 780 0 0 {name=MPSU L=0.35 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 780 0 0 {name=l109 sig_type=std_logic lab=upb}
C {lab_pin.sym} 920 810 0 1 {name=l110 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 920 750 0 1 {name=l111 sig_type=std_logic lab=pu}
C {lab_pin.sym} 920 780 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {UP steering to vctrl, lvt 3/0.35: a standard pfet turns on only with the gate near 0 V, which leaves a long both-off gap} 950 720 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 780 0 0 {name=MPSD L=0.35 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 780 0 0 {name=l113 sig_type=std_logic lab=up}
C {lab_pin.sym} 1220 810 0 1 {name=l114 sig_type=std_logic lab=vd}
C {lab_pin.sym} 1220 750 0 1 {name=l115 sig_type=std_logic lab=pu}
C {lab_pin.sym} 1220 780 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {UP steering to the dummy node} 1250 720 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 780 0 0 {name=MNSU L=0.35 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 780 0 0 {name=l117 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1520 750 0 1 {name=l118 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1520 810 0 1 {name=l119 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1520 780 0 1 {name=l120 sig_type=std_logic lab=vss}
T {DN steering to vctrl, 3/0.35: same gate area as the UP switches, so up/upb and dn/dnb see equal loads} 1550 720 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 780 0 0 {name=MNSD L=0.35 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 780 0 0 {name=l121 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1820 750 0 1 {name=l122 sig_type=std_logic lab=vd}
C {lab_pin.sym} 1820 810 0 1 {name=l123 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1820 780 0 1 {name=l124 sig_type=std_logic lab=vss}
T {DN steering to the dummy node} 1850 720 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 780 0 0 {name=MOB L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 780 0 0 {name=l125 sig_type=std_logic lab=ibn_ota}
C {lab_pin.sym} 2120 750 0 1 {name=l126 sig_type=std_logic lab=ibn_ota}
C {lab_pin.sym} 2120 810 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 780 0 1 {name=l128 sig_type=std_logic lab=vss}
T {ibn_ota termination: 10 uA diode, 2/1} 2150 720 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=MOT L=1 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1040 0 0 {name=l129 sig_type=std_logic lab=ibn_ota}
C {lab_pin.sym} 20 1010 0 1 {name=l130 sig_type=std_logic lab=ot}
C {lab_pin.sym} 20 1070 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1040 0 1 {name=l132 sig_type=std_logic lab=vss}
T {OTA tail: 2 x 2/1 = 20 uA, so vd can take 20 uA either way} 50 980 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1040 0 0 {name=MO1 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 1040 0 0 {name=l133 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 320 1010 0 1 {name=l134 sig_type=std_logic lab=o1}
C {lab_pin.sym} 320 1070 0 1 {name=l135 sig_type=std_logic lab=ot}
C {lab_pin.sym} 320 1040 0 1 {name=l136 sig_type=std_logic lab=vss}
T {OTA + input (vctrl): lvt 8/0.5 near weak inversion, for a low input range} 350 980 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1040 0 0 {name=MO2 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 1040 0 0 {name=l137 sig_type=std_logic lab=vd}
C {lab_pin.sym} 620 1010 0 1 {name=l138 sig_type=std_logic lab=vd}
C {lab_pin.sym} 620 1070 0 1 {name=l139 sig_type=std_logic lab=ot}
C {lab_pin.sym} 620 1040 0 1 {name=l140 sig_type=std_logic lab=vss}
T {OTA - input tied to its output vd (unity gain)} 650 980 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1040 0 0 {name=MPO1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 1040 0 0 {name=l141 sig_type=std_logic lab=o1}
C {lab_pin.sym} 920 1070 0 1 {name=l142 sig_type=std_logic lab=o1}
C {lab_pin.sym} 920 1010 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 1040 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {OTA mirror load 4/0.5} 950 980 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1040 0 0 {name=MPO2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1040 0 0 {name=l145 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1220 1070 0 1 {name=l146 sig_type=std_logic lab=vd}
C {lab_pin.sym} 1220 1010 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1040 0 1 {name=l148 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1040 0 0 {name=C1 model=cap_mim_m3_1 W=23.41 L=23.41 MF=2 spiceprefix=X}
C {lab_pin.sym} 1500 1010 0 1 {name=l149 sig_type=std_logic lab=vd}
C {lab_pin.sym} 1500 1070 0 1 {name=l150 sig_type=std_logic lab=vss}
T {dummy node reservoir 2.2 pF: 42 uA for 0.2 ns moves vd by 4 mV; sets the OTA dominant pole} 1530 980 0 0 0.18 0.18 {}
C {capa.sym} 1800 1040 0 0 {name=cw_vctrl value=10f}
C {lab_pin.sym} 1800 1010 0 1 {name=l151 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1800 1070 0 1 {name=l152 sig_type=std_logic lab=vss}
T {pump output to lpf, about 100 um of metal} 1830 980 0 0 0.18 0.18 {}
C {capa.sym} 2100 1040 0 0 {name=cw_pu value=3f}
C {lab_pin.sym} 2100 1010 0 1 {name=l153 sig_type=std_logic lab=pu}
C {lab_pin.sym} 2100 1070 0 1 {name=l154 sig_type=std_logic lab=vss}
T {UP source to its two switches} 2130 980 0 0 0.18 0.18 {}
C {capa.sym} 0 1300 0 0 {name=cw_nd value=3f}
C {lab_pin.sym} 0 1270 0 1 {name=l155 sig_type=std_logic lab=nd}
C {lab_pin.sym} 0 1330 0 1 {name=l156 sig_type=std_logic lab=vss}
T {DN array to its two switches} 30 1240 0 0 0.18 0.18 {}
C {capa.sym} 300 1300 0 0 {name=cw_vbp value=5f}
C {lab_pin.sym} 300 1270 0 1 {name=l157 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 300 1330 0 1 {name=l158 sig_type=std_logic lab=vss}
T {MPD to MPU gate run} 330 1240 0 0 0.18 0.18 {}
T {Laid out by scripts/schematics/gen_cp.py; edit the script and run it again.} -600 -560 0 0 0.25 0.25 {}
