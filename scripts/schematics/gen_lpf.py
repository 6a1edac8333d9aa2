#!/usr/bin/env python3
# Loop filter schematic

from schgen import GridSheet

s = GridSheet(cols=6)

# write the title and list the ports
s.title("lpf: second-order loop filter, R 12 kOhm + C1 55 pF || C2 1.1 pF, with a 3:1 vctrl preset\n"
        "pre_mid, pre_lo or pre_hi (one-hot, or all low) puts vmid, vlo or vhi on vctrl and on the R-C1 node;\n"
        "the complements are made here, and every pfet well sits on vdd so no junction opens inside the window")
s.ports([("iopin", "vdd"), ("iopin", "vss"), ("iopin", "vctrl"), ("ipin", "vmid"), ("ipin", "vlo"),
         ("ipin", "vhi"), ("ipin", "pre_mid"), ("ipin", "pre_lo"), ("ipin", "pre_hi")])

# place the filter R, C1 and C2
s.res("R1", "res_high_po_1p41", "vctrl", "nc", "vss", 50.9,
      c="R = 12.0 kOhm: 230 Ohm/um x 50.9 um + 280 Ohm heads; 1.41 um wide, same model/width as the pump reference (DR-10)")
s.mim("C1", "nc", "vss", 30.13, 30.13, 30,
      c="C1 = 55 pF: 30 units of 30.13 um square at 1.83 pF (2.0 fF/um2 + edge); bottom plate on vss")
s.mim("C2", "vctrl", "vss", 23.41, 23.41, 1,
      c="C2 = 1.1 pF: one 23.41 um square unit, ripple pole at 1/(2 pi R C2) = 12 MHz")

# make the complements of the preset selects
for tap in ("mid", "lo", "hi"):
    s.inv("PB" + tap.upper(), "pre_" + tap, "pre_%sb" % tap,
          c="pre_%sb: minimum inverter, it drives two switch gates of about 10 fF" % tap)

# add the preset switches, one pair a tap
for tap in ("mid", "lo"):
    t = tap.upper()
    s.tg("V" + t, "v" + tap, "vctrl", "pre_" + tap, "pre_%sb" % tap, wn=2, wp=4, l=0.5,
         c="v%s to vctrl: 2/0.5 n + 4/0.5 p; L 0.5 keeps the off leakage at 125 C in the pA" % tap)
    s.tg("C" + t, "v" + tap, "nc", "pre_" + tap, "pre_%sb" % tap, wn=6, wp=12, l=0.5,
         c="v%s to the R-C1 node: 6/0.5 n + 12/0.5 p, about 5 kOhm at ss_hot against the tap's own "
           "90-140 kOhm, which sets the settling" % tap)

# add the hi tap's switches with low-threshold pfets
s.fet("MNVHI", "nfet_01v8", "vctrl", "pre_hi", "vhi", "vss", 2, 0.5,
      c="vhi to vctrl: 2/0.5 n + 4/0.5 lvt p; L 0.5 keeps the off leakage at 125 C in the pA")
s.fet("MPVHI", "pfet_01v8_lvt", "vctrl", "pre_hib", "vhi", "vdd", 4, 0.5,
      c="lvt: at ss, -40 C, 1.71 V vhi leaves the nfet 0.62 V and a standard pfet 1.09 V of drive, "
        "both near the cold slow threshold, and the preset from 0 V missed the 82 us wait")
s.fet("MNCHI", "nfet_01v8", "nc", "pre_hi", "vhi", "vss", 6, 0.5,
      c="vhi to the R-C1 node: 6/0.5 n + 12/0.5 lvt p, as vctrl's pair")
s.fet("MPCHI", "pfet_01v8_lvt", "nc", "pre_hib", "vhi", "vdd", 12, 0.5,
      c="lvt for the same reason as MPVHI")

# add the wire loads
s.cw("vctrl", "20f", "vctrl route to cp and vco, about 200 um of metal at 0.1 fF/um")
s.cw("nc", "5f", "R to C1 array, about 50 um of metal")

# write the schematic
s.write("lpf")
