v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -2000 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -1980 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -1960 0 0 {name=p3 lab=in}
C {ipin.sym} -400 -1940 0 0 {name=p4 lab=en}
C {opin.sym} -400 -1920 0 0 {name=p5 lab=clk_out}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {0.5/1: small load on the ring phase} 50 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MN0 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 160 0 0 {name=l5 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 130 0 1 {name=l6 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 190 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 160 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MP1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l9 sig_type=std_logic lab=n1}
C {lab_pin.sym} 320 30 0 1 {name=l10 sig_type=std_logic lab=n2}
C {lab_pin.sym} 320 -30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 160 0 0 {name=MN1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 160 0 0 {name=l13 sig_type=std_logic lab=n1}
C {lab_pin.sym} 320 130 0 1 {name=l14 sig_type=std_logic lab=n2}
C {lab_pin.sym} 320 190 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 160 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPG1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l17 sig_type=std_logic lab=n2}
C {lab_pin.sym} 620 30 0 1 {name=l18 sig_type=std_logic lab=n3}
C {lab_pin.sym} 620 -30 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {gate: NAND with en, output low when off} 650 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MPG2 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l21 sig_type=std_logic lab=en}
C {lab_pin.sym} 920 30 0 1 {name=l22 sig_type=std_logic lab=n3}
C {lab_pin.sym} 920 -30 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 160 0 0 {name=MNG1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 160 0 0 {name=l25 sig_type=std_logic lab=n2}
C {lab_pin.sym} 620 130 0 1 {name=l26 sig_type=std_logic lab=n3}
C {lab_pin.sym} 620 190 0 1 {name=l27 sig_type=std_logic lab=ng}
C {lab_pin.sym} 620 160 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 320 0 0 {name=MNG2 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 320 0 0 {name=l29 sig_type=std_logic lab=en}
C {lab_pin.sym} 620 290 0 1 {name=l30 sig_type=std_logic lab=ng}
C {lab_pin.sym} 620 350 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 320 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP3 L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l33 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1220 30 0 1 {name=l34 sig_type=std_logic lab=clk_out}
C {lab_pin.sym} 1220 -30 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {8/16: fanout about 3 into 100 fF} 1250 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 160 0 0 {name=MN3 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 160 0 0 {name=l37 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1220 130 0 1 {name=l38 sig_type=std_logic lab=clk_out}
C {lab_pin.sym} 1220 190 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 160 0 1 {name=l40 sig_type=std_logic lab=vss}
C {capa.sym} 1500 0 0 0 {name=cw_n3 value=5f}
C {lab_pin.sym} 1500 -30 0 1 {name=l41 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1500 30 0 1 {name=l42 sig_type=std_logic lab=vss}
T {NAND to driver, 20 um} 1550 -10 0 0 0.2 0.2 {}
C {capa.sym} 1800 0 0 0 {name=cw_clk_out value=10f}
C {lab_pin.sym} 1800 -30 0 1 {name=l43 sig_type=std_logic lab=clk_out}
C {lab_pin.sym} 1800 30 0 1 {name=l44 sig_type=std_logic lab=vss}
T {output strap to the serializer, 60 um} 1850 -10 0 0 0.2 0.2 {}
T {Laid out by scripts/schematics/gen_obuf.py; edit the script and run it again.} -400 -2160 0 0 0.25 0.25 {}
