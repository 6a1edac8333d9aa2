* psel break-before-make and keeper hold, one select change within each mux
* Run from any folder: ngspice -b <repo>/benches/dev/psel_bbm.sp

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/psel.spice
.include ../../build/pi.spice
.temp 27
.option num_threads=1 method=trap klu

.param vdd=1.8

Vdd vdd 0 {vdd}

* divided phases held: d0, d1 high and d2, d3 low, so a make-before-break
* overlap would pull ae and ao toward mid-rail
Vhi dh 0 {vdd}
Rd0 dh d0 1k
Rd1 dh d1 1k
Rd2 0 d2 1k
Rd3 0 d3 1k
Rd4 0 d4 1k
Rd5 0 d5 1k
Rd6 0 d6 1k
Rd7 0 d7 1k

* code change i = 0 -> 2: sel0, sel1 fall and sel2, sel3 rise together
Vfall sf 0 PULSE({vdd} 0 5n 100p 100p 20n 40n)
Vrise sr 0 PULSE(0 {vdd} 5n 100p 100p 20n 40n)
Rs0 sf sel0 1k
Rs1 sf sel1 1k
Rs2 sr sel2 1k
Rs3 sr sel3 1k
Rs4 0 sel4 1k
Rs5 0 sel5 1k
Rs6 0 sel6 1k
Rs7 0 sel7 1k

XSEL vdd 0 d0 d1 d2 d3 d4 d5 d6 d7 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 ae ao psel
* pi load, half the slices on each input, precharge off
XPI vdd 0 ae ao vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 fb pi

.control
set num_threads=1
tran 1p 15n 0 5p
let toff = -1
let ton = -1
meas tran toff when v(xsel.en0)=0.9 fall=1
meas tran ton when v(xsel.en2)=0.9 rise=1
meas tran tpoff when v(xsel.enb0)=0.9 rise=1
meas tran tpon when v(xsel.enb2)=0.9 fall=1
meas tran aemin min v(ae) from=4n to=15n
meas tran aemax max v(ae) from=4n to=15n
if ton lt 0
  echo "psel_bbm: measurement failed"
  quit 1
end
* margin from the last device turning off to the first turning on
let lastoff = toff
if tpoff gt toff
  let lastoff = tpoff
end
let firston = ton
if tpon lt ton
  let firston = tpon
end
let bbm_ps = 1e12 * (firston - lastoff)
let make_delay_ps = 1e12 * (firston - 5.05e-9)
echo "bbm_ps = $&bbm_ps"
echo "make_delay_ps = $&make_delay_ps"
echo "ae_min_v = $&aemin"
echo "ae_max_v = $&aemax"
quit
.endc
.end
