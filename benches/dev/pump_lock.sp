pump_lock: bias + pfd + cp + lpf with ref and fb in phase at 50 MHz (tt, 27 C, 1.8 V)
* Run in benches/dev: ngspice -b pump_lock.sp
* ref and fb: one 50 MHz PULSE (80 ps edges), each input through its own kit-device inverter.
* lpf preset to the bias block's vmid for the first 40 ns (pre_mid), then released.
* vctrl and ibn_vco are loaded by the real oscillator (build/vco.spice, band 8, phases unloaded).
* Figures over cycles 10..19 (200..400 ns): ripple on vctrl and the mean net pump current.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/bias.spice
.include ../../build/pfd.spice
.include ../../build/cp.spice
.include ../../build/lpf.spice
.include ../../build/vco.spice
.option num_threads=1
.temp 27
.subckt drv vdd vss a y
* clock driver: 1/0.15 n, 2/0.15 p kit inverter
xn y a vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
vdd vdd 0 1.8
vpd pd 0 0
vpre pre_mid 0 pwl(0 1.8 40n 1.8 40.1n 0)
* trim = 11 (01011)
vt4 t4 0 0
vt3 t3 0 1.8
vt2 t2 0 0
vt1 t1 0 1.8
vt0 t0 0 1.8
vclk c0 0 pulse(1.8 0 5n 80p 80p 9.92n 20n)
xdr vdd 0 c0 ref drv
xdf vdd 0 c0 fb drv
xb vdd 0 pd ivco iota icp vmid vlo vhi bias
xp vdd 0 ref fb vdd up upb dn dnb pfd
xc vdd 0 up upb dn dnb t4 t3 t2 t1 t0 icp iota vcp cp
vm vcp vctrl 0
xf vdd 0 vctrl vmid vlo vhi pre_mid 0 0 lpf
xv vdd 0 vctrl ivco vdd 0 0 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vco
.control
set num_threads=1
option method=trap
tran 10p 400n
meas tran vc_pp pp v(vctrl) from=200n to=400n
meas tran vc_mean avg v(vctrl) from=200n to=400n
meas tran i_net avg i(vm) from=200n to=400n
meas tran vc_200 find v(vctrl) at=200n
meas tran vc_400 find v(vctrl) at=400n
meas tran vm_ref avg v(vmid) from=200n to=400n
meas tran t_100 trig v(ph0) val=0.9 rise=20 targ v(ph0) val=0.9 rise=120
meas tran q_cycle integ i(vm) from=380n to=400n
let ripple_50mhz_pp = vc_pp
let drift_200_400 = vc_400 - vc_200
let vctrl_minus_vmid = vc_mean - vm_ref
echo ripple_50mhz_pp = $&ripple_50mhz_pp
echo mean_net_current = $&i_net
echo net_charge_last_cycle = $&q_cycle
echo vctrl_drift_200_400ns = $&drift_200_400
echo vctrl_mean_minus_vmid = $&vctrl_minus_vmid
let fvco = 100/t_100
echo vco_frequency = $&fvco
.endc
.end
