cp_dc: charge pump UP and DN currents versus vctrl (tt, 27 C, 1.8 V)
* Run in benches/dev: ngspice -b cp_dc.sp
* The pump alone: icp_ref 20 uA and ibn_ota 10 uA from bench sources (the bias block's
* nominal outputs); vctrl held by a source and swept 0.3 to 1.5 V; switches static.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/cp.spice
.option num_threads=1
.temp 27
vdd vdd 0 1.8
iru vdd ru 20u
iou vdd ou 10u
ird vdd rd 20u
iod vdd od 10u
vhi hi 0 1.8
vt4 trim4 0 0
vt3 trim3 0 1.8
vt2 trim2 0 0
vt1 trim1 0 1.8
vt0 trim0 0 1.8
vc vctrl 0 0.9
vcd vctrl vcd 0
xu vdd 0 hi 0 0 hi trim4 trim3 trim2 trim1 trim0 ru ou vctrl cp
xd vdd 0 0 hi hi 0 trim4 trim3 trim2 trim1 trim0 rd od vcd cp
* xi: both sources steered to the dummy node (idle), to read how well the OTA holds vd at vctrl
iri vdd ri 20u
ioi vdd oi 10u
vci vctrl vci 0
xi vdd 0 0 hi 0 hi trim4 trim3 trim2 trim1 trim0 ri oi vci cp
.control
set num_threads=1
let codes = vector(3)
let codes[0] = 11
let codes[1] = 0
let codes[2] = 31
let n = 0
while n < 3
  let code = codes[n]
  let b4 = 1.8*(floor(code/16) % 2)
  let b3 = 1.8*(floor(code/8) % 2)
  let b2 = 1.8*(floor(code/4) % 2)
  let b1 = 1.8*(floor(code/2) % 2)
  let b0 = 1.8*(code % 2)
  alter vt4 dc = b4
  alter vt3 dc = b3
  alter vt2 dc = b2
  alter vt1 dc = b1
  alter vt0 dc = b0
  dc vc 0.1 1.7 0.01
  let iup = i(vc) + i(vcd) - i(vci)
  let idn = i(vcd)
  let vsw = v(vctrl)
  let dvd = v(xi.vd) - v(vctrl)
  let k = 0
  let kmid = 80
  let iup0 = iup[kmid]
  let idn0 = idn[kmid]
  echo trim = $&code
  echo iup_vmid = $&iup0
  echo idn_vmid = $&idn0
  let ok = (abs(iup/iup0 - 1) lt 0.1) * (abs(idn/idn0 - 1) lt 0.1) * (abs(iup - idn) lt 0.05*(iup + idn)/2)
  let lo = kmid
  while lo > 0
    if ok[lo - 1] = 0
      break
    end
    let lo = lo - 1
  end
  let hi = kmid
  while hi < length(ok) - 1
    if ok[hi + 1] = 0
      break
    end
    let hi = hi + 1
  end
  if ok[kmid] = 0
    echo compliance_lo = failed
    echo compliance_hi = failed
  else
    let vlo = vsw[lo]
    let vhi = vsw[hi]
    echo compliance_lo = $&vlo
    echo compliance_hi = $&vhi
  end
  let mis6 = (iup[50]-idn[50])/idn[50]
  let mis12 = (iup[110]-idn[110])/idn[110]
  let mis9 = (iup0-idn0)/idn0
  echo mismatch_0v6 = $&mis6
  echo mismatch_0v9 = $&mis9
  echo mismatch_1v2 = $&mis12
  let o6 = dvd[50]
  let o9 = dvd[80]
  let o12 = dvd[110]
  echo vdummy_minus_vctrl_0v6_0v9_1v2 = $&o6 $&o9 $&o12
  let n = n + 1
end
.endc
.end
