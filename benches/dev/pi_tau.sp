* pi summing-node time constant and static current
* Run from any folder: ngspice -b <repo>/benches/dev/pi_tau.sp

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/pi.spice
.temp 27
.option num_threads=1 method=trap klu

.param vdd=1.8

Vdd vdd 0 {vdd}
Vpi vddp 0 {vdd}

* ae and ao together: one 20 ns pulse with 60 ps edges from a kit driver
Vph s 0 PULSE(0 {vdd} 5n 60p 60p 20n 60n)
XP1 sb s vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1 sb s 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP2 a sb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XN2 a sb 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* half the slices on each input, precharge off
XPI vddp 0 a a vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 fb pi
* PFD flop clock input, about 10 fF
XPL y fb vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNL y fb 0 0 sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58

.control
set num_threads=1
tran 2p 45n 0 20p
let t90 = -1
let t10 = -1
meas tran t90 when v(xpi.sum)=1.62 fall=1
meas tran t10 when v(xpi.sum)=0.18 fall=1
meas tran ta when v(a)=0.9 rise=1
meas tran tfb when v(fb)=0.9 rise=1
meas tran ilow avg i(vpi) from=20n to=24n
meas tran ihigh avg i(vpi) from=40n to=44n
if t10 lt 0
  echo "pi_tau: measurement failed"
  quit 1
end
let tau_ns = 1e9 * (t10 - t90) / ln(9)
let fb_delay_ns = 1e9 * (tfb - ta)
let idd_in_high_na = -1e9 * ilow
let idd_in_low_na = -1e9 * ihigh
echo "tau_ns = $&tau_ns"
echo "fb_delay_ns = $&fb_delay_ns"
echo "idd_in_high_na = $&idd_in_high_na"
echo "idd_in_low_na = $&idd_in_low_na"
quit
.endc
.end
