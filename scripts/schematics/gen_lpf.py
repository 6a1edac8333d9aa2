#!/usr/bin/env python3
# Loop filter schematic

from schgen import GridSheet

s = GridSheet(cols=4)

# write the title and list the ports
s.title("lpf: second-order loop filter, R 12 kOhm + C1 55 pF || C2 1.1 pF, with vctrl preset\n"
        "set = 1 (setb = 0) ties vctrl and the R-C1 node to vset; the block has no vdd,\n"
        "so the preset pfets sit in a well tied to vset (no forward bias while vctrl is within vset +- 0.4 V)")
s.ports([("iopin", "vss"), ("iopin", "vctrl"), ("ipin", "vset"), ("ipin", "set"), ("ipin", "setb")])

# place the filter R, C1 and C2
s.res("R1", "res_high_po_1p41", "vctrl", "nc", "vss", 50.9,
      c="R = 12.0 kOhm: 230 Ohm/um x 50.9 um + 280 Ohm heads; 1.41 um wide, same model/width as the pump reference (DR-10)")
s.mim("C1", "nc", "vss", 30.13, 30.13, 30,
      c="C1 = 55 pF: 30 units of 30.13 um square at 1.83 pF (2.0 fF/um2 + edge); bottom plate on vss")
s.mim("C2", "vctrl", "vss", 23.41, 23.41, 1,
      c="C2 = 1.1 pF: one 23.41 um square unit, ripple pole at 1/(2 pi R C2) = 12 MHz")

# add the preset switches
s.tg("S1", "vset", "vctrl", "set", "setb", wn=2, wp=4, pb="vset",
     c="preset of vctrl: 2/0.15 n + 4/0.15 p, about 1 kOhm on against 1.1 pF and the pump node")
s.tg("S2", "vset", "nc", "set", "setb", wn=4, wp=8, pb="vset",
     c="preset of the R-C1 node: 4/0.15 n + 8/0.15 p, about 0.5 kOhm x 55 pF = 30 ns")

# add the wire loads
s.cw("vctrl", "20f", "vctrl route to cp and vco, about 200 um of metal at 0.1 fF/um")
s.cw("nc", "5f", "R to C1 array, about 50 um of metal")

# write the schematic
s.write("lpf")
