* huespan ring frequency at the lock point with one quantity moved
* point.spice sets the band, vlock (vctrl), vsup (supply of ring, bias and loads) and the
* offsets dvbp and dvbn, which the ring's probe sources add to the ring-side gates of vbp and
* vbn. ibn from the bias block. The gains come from runs either side of the lock point.
* Each phase drives a divider input stage (Wn 1, Wp 2 um) and 5 fF; ph0 also the output
* buffer's first inverter, as in the ring bench.
.include header.spice
.include cells.spice
.include point.spice
.option method=trap

vdd vdd 0 {vsup}
vpd pd 0 0
vb3 band3 0 {band3*vsup}
vb2 band2 0 {band2*vsup}
vb1 band1 0 {band1*vsup}
vb0 band0 0 {band0*vsup}
vctl vctrl 0 {vlock}

xbias vdd 0 pd ibn_vco ibn_ota icp_ref vmid vlo vhi bias
rota ibn_ota 0 10k
rref icp_ref 0 10k
xvco vdd 0 vctrl ibn_vco band3 band2 band1 band0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vco

* phase loads
.subckt ldinv in out vd wn=1 wp=2
xn out in 0 0 sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp out in vd vd sky130_fd_pr__pfet_01v8 W={wp} L=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
cout out 0 3f
.ends
xl0 ph0 q0 vdd ldinv
xl1 ph1 q1 vdd ldinv
xl2 ph2 q2 vdd ldinv
xl3 ph3 q3 vdd ldinv
xl4 ph4 q4 vdd ldinv
xl5 ph5 q5 vdd ldinv
xl6 ph6 q6 vdd ldinv
xl7 ph7 q7 vdd ldinv
xlo ph0 qo vdd ldinv wn=0.5 wp=1
cw0 ph0 0 5f
cw1 ph1 0 5f
cw2 ph2 0 5f
cw3 ph3 0 5f
cw4 ph4 0 5f
cw5 ph5 0 5f
cw6 ph6 0 5f
cw7 ph7 0 5f

.ic v(xvco.a1)=0 v(xvco.b1)={vsup}

* 5 ps steps; the frequency is taken over 20 to 40 ns, where the bias has settled
.tran 1p 40n 0 5p
.save v(ph0)
.control
set num_threads=1
run
wrdata ring.dat v(ph0)
.endc
.end
