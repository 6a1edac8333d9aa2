bias_dc: bias operating point, power-down and start-up from a vdd ramp (tt, 27 C, 1.8 V)
* Run in benches/dev: ngspice -b bias_dc.sp
* Loads: icp_ref and ibn_ota into the real charge pump (build/cp.spice, trim 11, switches
* idle, vctrl held at 0.9 V); ibn_vco into a 2/1 nmos diode (the oscillator's receiver).
* xr: a lone loop-filter resistor (same device as lpf R1) to read R_filter at this corner.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/bias.spice
.include ../../build/cp.spice
.option num_threads=1
.temp 27
.param vsup=1.8
vdd vdd 0 dc {vsup} pwl(0 0 1u {vsup})
vpd pd 0 0
xb vdd 0 pd ivco iota icp vmid vlo vhi bias
vmv ivco ivco_l 0
vmo iota iota_l 0
vmr icp icp_l 0
xnv ivco_l ivco_l 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vc vc 0 0.9
xcp vdd 0 0 vdd 0 vdd 0 vdd 0 vdd vdd icp_l iota_l vc cp
vr rf 0 1
xr rf 0 0 sky130_fd_pr__res_high_po_1p41 L=50.9 mult=1 m=1
.control
set num_threads=1
option method=trap
op
let i_vco = i(vmv)
let i_ota = i(vmo)
let i_cpref = i(vmr)
let r_filter = 1/(-i(vr))
let icp_x_r = i_cpref*2.1*r_filter
let v_mid = v(vmid)
let v_lo = v(vlo)
let v_hi = v(vhi)
let vhi_minus_vlo = v(vhi) - v(vlo)
let i_total_supply = -i(vdd)
echo ibn_vco = $&i_vco
echo ibn_ota = $&i_ota
echo icp_ref = $&i_cpref
echo r_filter = $&r_filter
echo icp_x_rfilter_trim11 = $&icp_x_r
echo vmid = $&v_mid
echo vlo = $&v_lo
echo vhi = $&v_hi
echo vhi_minus_vlo = $&vhi_minus_vlo
echo i_supply_bias_and_cp = $&i_total_supply
alter vpd dc = 1.8
op
let pd_i_vco = i(vmv)
let pd_i_ota = i(vmo)
let pd_i_cpref = i(vmr)
let pd_i_supply = -i(vdd)
echo pd_ibn_vco = $&pd_i_vco
echo pd_ibn_ota = $&pd_i_ota
echo pd_icp_ref = $&pd_i_cpref
echo pd_i_supply = $&pd_i_supply
alter vpd dc = 0
* start-up: vdd ramps 0 to 1.8 V in 1 us
tran 5n 6u uic
meas tran su_vco find i(vmv) at=6u
meas tran su_cpref find i(vmr) at=6u
meas tran su_vmid find v(vmid) at=6u
meas tran t_start when i(vmv)=18u cross=1
echo startup_ibn_vco_at_6us = $&su_vco
echo startup_icp_ref_at_6us = $&su_cpref
echo startup_vmid_at_6us = $&su_vmid
echo startup_ibn_vco_at_18uA = $&t_start
.endc
.end
