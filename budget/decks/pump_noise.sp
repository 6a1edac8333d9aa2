* huespan pump noise at the lock point
* point.spice sets the lock point's trim and vctrl (vlock).
* Both switches of each pump held on, as in the PFD's reset pulse; vctrl held at the lock point
* through a 0 V meter whose current a noiseless CCVS turns into the output (1 V per A).
* xa: the bias block feeds icp_ref and ibn_ota (pump and bias); xb: bench sources at the bias
* block's nominal 20 uA and 10 uA (pump alone). The difference is the bias block's share.
.include header.spice
.include cells.spice
.include point.spice
.option method=trap

vdd vdd 0 {vdd}
vpd pd 0 0
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 {vdd}
vdnb dnb 0 0

* trim of the lock point
vt4 trim4 0 {trim4*vdd}
vt3 trim3 0 {trim3*vdd}
vt2 trim2 0 {trim2*vdd}
vt1 trim1 0 {trim1*vdd}
vt0 trim0 0 {trim0*vdd}

* pump with the bias block
xbias vdd 0 pd ibn_vco ibn_ota icp_ref vmid vlo vhi bias
xcpa vdd 0 up upb dn dnb trim4 trim3 trim2 trim1 trim0 icp_ref ibn_ota vca cp
vha ha 0 dc {vlock} ac 1
vma ha vca 0
hoa outa 0 vma 1
rva ibn_vco 0 10k

* pump alone
irb vdd rb 20u
iob vdd ob 10u
xcpb vdd 0 up upb dn dnb trim4 trim3 trim2 trim1 trim0 rb ob vcb cp
vhb hb 0 dc {vlock} ac 1
vmb hb vcb 0
hob outb 0 vmb 1

.control
set num_threads=1
op
print i(vma) i(vmb) v(icp_ref)
noise v(outa) vha dec 20 1k 100meg
setplot previous
wrdata pump_bias.dat onoise_spectrum
destroy all
noise v(outb) vhb dec 20 1k 100meg
setplot previous
wrdata pump_alone.dat onoise_spectrum
destroy all
.endc
.end
