* obuf duty cycle, delay and power at 800 MHz into the serializer clock load
* Run from any folder: ngspice -b <repo>/benches/dev/obuf_duty.sp

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/obuf.spice
.temp 27
.option num_threads=1 method=trap

.param vdd=1.8 per=1.25n

Vdd vdd 0 {vdd}
Vbuf vddb 0 {vdd}

* ring phase: 50 ps source edges through a ring-sized inverter pair
Vph s 0 PULSE(0 {vdd} 0.2n 50p 50p {per/2-50p} {per})
XP1 sb s vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1 sb s 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP2 ph sb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 ph sb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* en from the logic: on, then off at 40 ns to check the gate
Ven en 0 PWL(0 {vdd} 40n {vdd} 40.1n 0)

XBUF vddb 0 ph en clk_out obuf

* serializer clock input: a kit inverter of about 100 fF, sensed by Vld
Vld clk_out ldin 0
XPL ldy ldin vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XNL ldy ldin 0 0 sky130_fd_pr__nfet_01v8 W=25 L=0.15 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74

.control
set num_threads=1
tran 1p 50n 0 25p
* settle 20 cycles, measure over the next 10
let t1 = 20 * 1.25e-9
let t2 = 30 * 1.25e-9
let trin = -1
let tfin = -1
let tr1 = -1
let tf1 = -1
let tr2 = -1
meas tran trin when v(ph)=0.9 rise=1 from=$&t1
meas tran tfin when v(ph)=0.9 fall=1 from=$&trin
meas tran tr1 when v(clk_out)=0.9 rise=1 from=$&trin
meas tran tf1 when v(clk_out)=0.9 fall=1 from=$&tr1
meas tran tr2 when v(clk_out)=0.9 rise=1 from=$&tf1
meas tran trise trig v(clk_out) val=0.36 rise=1 from=$&trin targ v(clk_out) val=1.44 rise=1 from=$&trin
meas tran ibuf avg i(vbuf) from=$&t1 to=$&t2
* gate charge over the whole rising edge gives the load's capacitance
let qa = tr1 - 0.3e-9
let qb = tr1 + 0.3e-9
meas tran qrise integ i(vld) from=$&qa to=$&qb
meas tran offmax max v(clk_out) from=42n to=50n
if tr2 lt 0
  echo "obuf_duty: measurement failed"
  quit 1
end
let duty = 100 * (tf1 - tr1) / (tr2 - tr1)
let delay_ps = 1e12 * (tr1 - trin)
let fall_delay_ps = 1e12 * (tf1 - tfin)
let rise_ps = 1e12 * trise
let power_mw = -1e3 * 1.8 * ibuf
let load_ff = 1e15 * qrise / 1.8
echo "duty_pct = $&duty"
echo "delay_ps = $&delay_ps"
echo "fall_delay_ps = $&fall_delay_ps"
echo "rise_20_80_ps = $&rise_ps"
echo "power_mw = $&power_mw"
echo "load_ff = $&load_ff"
echo "disabled_max_v = $&offmax"
quit
.endc
.end
