pfd_pulse: PFD reset pulse and up/dn widths at 0 and +-500 ps phase offset (tt, 27 C, 1.8 V)
* Run in benches/dev: ngspice -b pfd_pulse.sp
* ref and fb: 50 MHz PULSE with 80 ps edges, each through a kit-device inverter.
* Each PFD drives the real charge pump (build/cp.spice, trim 11, vctrl held at vmid).
* x0: in phase; xp: ref leads fb by 500 ps; xm: fb leads ref by 500 ps; xe: en = 0.
* up/upb are driven to cross low and dn/dnb to cross high (make-before-break in the pump),
* so their widths at 0.9 V differ; pump_width_* (charge / 42 uA) is the width the pump sees.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/pfd.spice
.include ../../build/cp.spice
.option num_threads=1
.temp 27
.subckt drv vdd vss a y
* clock driver: 1/0.15 n, 2/0.15 p kit inverter
xn y a vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
.subckt load vdd up upb dn dnb
* next stage: the charge pump with its nominal bias currents
iref vdd ref 20u
iota vdd ota 10u
vc vc 0 0.9
xcp vdd 0 up upb dn dnb 0 vdd 0 vdd vdd ref ota vc cp
.ends
vdd vdd 0 1.8
ven en 0 1.8
* source clocks are inverted by the drivers: the inverted pulse rises at 10 ns
vr r0 0 pulse(1.8 0 10n 80p 80p 9.92n 20n)
vfp f1 0 pulse(1.8 0 10.5n 80p 80p 9.92n 20n)
vfm f2 0 pulse(1.8 0 9.5n 80p 80p 9.92n 20n)
* one driver per input, so every input sees the same source
xdr0 vdd 0 r0 ref0 drv
xdf0 vdd 0 r0 fb0 drv
xdrp vdd 0 r0 refp drv
xdfp vdd 0 f1 fbp drv
xdrm vdd 0 r0 refm drv
xdfm vdd 0 f2 fbm drv
xdre vdd 0 r0 refe drv
xdfe vdd 0 r0 fbe drv
x0 vdd 0 ref0 fb0 en up0 upb0 dn0 dnb0 pfd
xp vdd 0 refp fbp en upp upbp dnp dnbp pfd
xm vdd 0 refm fbm en upm upbm dnm dnbm pfd
xe vdd 0 refe fbe 0 upe upbe dne dnbe pfd
xl0 vdd up0 upb0 dn0 dnb0 load
xlp vdd upp upbp dnp dnbp load
xlm vdd upm upbm dnm dnbm load
xle vdd upe upbe dne dnbe load
.tran 5p 50n
* second cycle: ref rises near 30 ns
.control
set num_threads=1
option method=trap
run
meas tran up_w0 trig v(up0) val=0.9 rise=2 targ v(up0) val=0.9 fall=2
meas tran dn_w0 trig v(dn0) val=0.9 rise=2 targ v(dn0) val=0.9 fall=2
meas tran up_wp trig v(upp) val=0.9 rise=2 targ v(upp) val=0.9 fall=2
meas tran dn_wp trig v(dnp) val=0.9 rise=2 targ v(dnp) val=0.9 fall=2
meas tran up_wm trig v(upm) val=0.9 rise=2 targ v(upm) val=0.9 fall=2
meas tran dn_wm trig v(dnm) val=0.9 rise=2 targ v(dnm) val=0.9 fall=2
meas tran skew_up_rise trig v(up0) val=0.9 rise=2 targ v(upb0) val=0.9 fall=2
meas tran skew_up_fall trig v(up0) val=0.9 fall=2 targ v(upb0) val=0.9 rise=2
meas tran skew_dn_rise trig v(dn0) val=0.9 rise=2 targ v(dnb0) val=0.9 fall=2
meas tran skew_dn_fall trig v(dn0) val=0.9 fall=2 targ v(dnb0) val=0.9 rise=2
meas tran tpd_ref_up trig v(ref0) val=0.9 rise=2 targ v(up0) val=0.9 rise=2
meas tran up_max_en0 max v(upe) from=20n to=50n
meas tran dn_max_en0 max v(dne) from=20n to=50n
meas tran up_r0 when v(up0)=0.9 rise=2
meas tran dn_r0 when v(dn0)=0.9 rise=2
meas tran up_f0 when v(up0)=0.9 fall=2
meas tran dn_f0 when v(dn0)=0.9 fall=2
let reset_pulse = (up_f0 + dn_f0)/2 - (up_r0 + dn_r0)/2
let w0_up_minus_dn = up_w0 - dn_w0
let excess_up_p500 = up_wp - dn_wp
let excess_dn_m500 = dn_wm - up_wm
echo reset_pulse = $&reset_pulse
echo w0_up_minus_dn = $&w0_up_minus_dn
echo excess_up_p500 = $&excess_up_p500
echo excess_dn_m500 = $&excess_dn_m500
* charge the pump puts into vctrl over one reference cycle, and the same as an equivalent
* UP-minus-DN width at the nominal 42 uA: the widths the switches actually see
meas tran q_0 integ i(v.xl0.vc) from=29.5n to=49.5n
meas tran q_p500 integ i(v.xlp.vc) from=29.5n to=49.5n
meas tran q_m500 integ i(v.xlm.vc) from=29.5n to=49.5n
let tq_0 = q_0/42u
let tq_p500 = q_p500/42u
let tq_m500 = q_m500/42u
echo pump_width_0 = $&tq_0
echo pump_width_p500 = $&tq_p500
echo pump_width_m500 = $&tq_m500
.endc
.end
