#!/usr/bin/env python3
# Phase interpolator schematic

from schgen import FreeSheet

RL = 35          # slice resistor length (um), res_high_po_0p35
CW, CL = 27, 27  # summing capacitor sides (um)
PW = 16          # precharge pmos width (um)

s = FreeSheet()

# list the ports
for n in ["vdd", "vss", "ae", "ao"]:
    s.port("iopin" if n in ("vdd", "vss") else "ipin", n)
for j in range(31, -1, -1):
    s.port("ipin", "w%d" % j)
s.port("ipin", "pchg")
s.port("opin", "fb")
s.text(-400, -2300, "Slice j drives ao when w[j] = 1, ae when w[j] = 0. Both tri-state inverters of a slice")
s.text(-400, -2270, "load ae and ao whatever w is, so the phase inputs see a fixed load.")

# place the 32 slices: w complement, two tri-state inverters, one resistor to sum
for j in range(32):
    x = j * 800
    first = (j == 0)
    w, wb, xn = "w%d" % j, "wb%d" % j, "x%d" % j
    s.inv("W%d" % j, x, 0, w, wb, 0.42, 0.84, note=("local w complement" if first else None))
    for col, (inp, pen, nen) in enumerate([("ae", w, wb), ("ao", wb, w)]):
        cx = x + 250 + col * 250
        tag = "%s%d" % (inp[1], j)
        s.fet("p", "MPD" + tag, cx, 0, 1.3, 0.15, inp, "pa" + tag, "vdd", "vdd",
              ("data pmos 1.3: about 1.7 kohm stacked, under 5% of R" if first and col == 0 else None))
        s.fet("p", "MPE" + tag, cx, 160, 1.3, 0.15, pen, xn, "pa" + tag, "vdd")
        s.fet("n", "MNE" + tag, cx, 320, 0.65, 0.15, nen, xn, "na" + tag, "vss")
        s.fet("n", "MND" + tag, cx, 480, 0.65, 0.15, inp, "na" + tag, "vss", "vss",
              ("data nmos 0.65: about 1.3 kohm stacked" if first and col == 0 else None))
    s.res("R%d" % j, x + 100, 700, RL, xn, "sum", "vss",
          note=("L %g: about 40 kohm, R/32 with C sets tau" % RL if first else None))

# add the summing capacitor, the wire loads and the output inverters
y = 1200
s.mim("C1", 0, y, CW, CL, "sum", "vss",
      note="%gx%g um, about 1.5 pF: tau = R/32 x C about 2 ns (over 3 phase spacings at 400 MHz)" % (CW, CL))
s.wire_cap("sum", 300, y, "20f", "32 resistor ends on a 150 um met2 bus")
s.wire_cap("ae", 600, y, "30f", "ae bus across 32 slices, 200 um of met2")
s.wire_cap("ao", 900, y, "30f", "ao bus across 32 slices, 200 um of met2")
s.inv("O1", 1200, y, "sum", "fs1", 0.42, 0.84, note="first stage small: little load on the summing node")
s.inv("O2", 1500, y, "fs1", "fs2", 0.84, 1.68)
s.inv("O3", 1800, y, "fs2", "fb", 1.5, 3.0, note="fb rises with the divided phases (three inversions after the slices)")
s.wire_cap("fb", 2100, y, "10f", "route to the PFD, 60 um")

# precharge the summing node while every divided phase is low
y = 1700
s.inv("PG", 0, y, "pchg", "pchgn", 1.0, 2.0, note="drives the precharge gate, about 30 fF")
s.fet("p", "MPRE", 300, y, PW, 0.15, "pchgn", "sum", "vdd", "vdd",
      note="p %g: sum within 0.2 %% of vdd 3.75 ns after the last phase falls (M = 7, 400 MHz, ss_hot)" % PW)
s.wire_cap("pchgn", 600, y, "3f", "local gate route, 20 um")

# write the schematic
s.write("pi")
