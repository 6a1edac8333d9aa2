* huespan ring noise sources at the lock point
* xa: the ring with ibn from the bias block; xb: the ring with a bench current set to xa's ibn
* after the first op (ring alone). weights.spice holds wa and wb, each the sum of the ring's
* gain (Hz/V) times vbp and vbn from the offset runs, so their noise is the ring's frequency
* noise with the two nodes' correlation kept. point.spice sets the band and vctrl (vlock).
* The op holds the ring at its metastable point, which moves neither vbp nor vbn.
* hd, fd, ld, lf: copies of the stage's header, footer and latch header and footer at the
* op's vbp and vbn, drains held in saturation (header 1.35 V, footer 0.45 V), current read by
* a noiseless CCVS. Their gate sources are set from the op before the noise runs.
.include header.spice
.include cells.spice
.include point.spice
.include weights.spice
.option method=trap

vdd vdd 0 {vdd}
vpd pd 0 0
vb3 band3 0 {band3*vdd}
vb2 band2 0 {band2*vdd}
vb1 band1 0 {band1*vdd}
vb0 band0 0 {band0*vdd}

* ring with the bias block
xbias vdd 0 pd ibn_vco ibn_ota icp_ref vmid vlo vhi bias
rota ibn_ota 0 10k
rref icp_ref 0 10k
vca ca 0 dc {vlock} ac 1
vmi ibn_vco ibn_a 0
xa vdd 0 ca ibn_a band3 band2 band1 band0 a0 a1 a2 a3 a4 a5 a6 a7 vco

* ring alone
vcb cb 0 dc {vlock} ac 1
ib vdd ibb 20u
xb vdd 0 cb ibb band3 band2 band1 band0 b0 b1 b2 b3 b4 b5 b6 b7 vco

* starving devices at their bias
vgp gp 0 1
vgn gn 0 0.5
vdh dh 0 1.35
vdf df 0 0.45
vdd2 vd2 0 {vdd}
vmh dh dhm 0
vmf df dfm 0
vml dh dlm 0
vmn df dnm 0
xhd dhm gp vd2 vd2 sky130_fd_pr__pfet_01v8_lvt L=0.5 W=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.009 nrs=0.009 sa=0 sb=0 sd=0 mult=1 m=1
xfd dfm gn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0 mult=1 m=1
xld dlm gp vd2 vd2 sky130_fd_pr__pfet_01v8_lvt L=0.5 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0.012 nrs=0.012 sa=0 sb=0 sd=0 mult=1 m=1
xlf dnm gn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.024 nrs=0.024 sa=0 sb=0 sd=0 mult=1 m=1
hh oh 0 vmh 1
hf of 0 vmf 1
hl ol 0 vml 1
hn on 0 vmn 1
vdummy dum 0 dc 0 ac 1
rdum dum 0 1k

.control
set num_threads=1
op
let vbp = v(xa.vbp)
let vbn = v(xa.vbn)
let ibn = i(vmi)
print v(xa.vbp) v(xa.vbn) i(vmi) i(vmh) i(vmf) i(vml) i(vmn)
alter vgp dc = vbp
alter vgn dc = vbn
alter ib dc = ibn
op
print v(gp) v(gn) v(xa.vbp) v(xa.vbn) v(xb.vbp) v(xb.vbn) v(wa) v(wb) i(vmh) i(vmf) i(vml) i(vmn)
noise v(wa) vca dec 20 1k 2g
setplot previous
wrdata ring_bias.dat onoise_spectrum
destroy all
noise v(wb) vcb dec 20 1k 2g
setplot previous
wrdata ring_alone.dat onoise_spectrum
destroy all
noise v(oh) vdummy dec 20 1k 2g
setplot previous
wrdata ring_header.dat onoise_spectrum
destroy all
noise v(of) vdummy dec 20 1k 2g
setplot previous
wrdata ring_footer.dat onoise_spectrum
destroy all
noise v(ol) vdummy dec 20 1k 2g
setplot previous
wrdata ring_latch_header.dat onoise_spectrum
destroy all
noise v(on) vdummy dec 20 1k 2g
setplot previous
wrdata ring_latch_footer.dat onoise_spectrum
destroy all
.endc
.end
