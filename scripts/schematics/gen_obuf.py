#!/usr/bin/env python3
# Output buffer schematic

from schgen import FreeSheet

s = FreeSheet()

# list the ports
for n, k in [("vdd", "iopin"), ("vss", "iopin"), ("in", "ipin"), ("en", "ipin"), ("clk_out", "opin")]:
    s.port(k, n)

# place the input inverters, the enable NAND and the driver
s.inv("0", 0, 0, "in", "n1", 0.5, 1.0, note="0.5/1: small load on the ring phase")
s.inv("1", 300, 0, "n1", "n2", 1.0, 2.0)
s.fet("p", "MPG1", 600, 0, 3.0, 0.15, "n2", "n3", "vdd", "vdd", "gate: NAND with en, output low when off")
s.fet("p", "MPG2", 900, 0, 3.0, 0.15, "en", "n3", "vdd", "vdd")
s.fet("n", "MNG1", 600, 160, 3.0, 0.15, "n2", "n3", "ng", "vss")
s.fet("n", "MNG2", 600, 320, 3.0, 0.15, "en", "ng", "vss", "vss")
s.inv("3", 1200, 0, "n3", "clk_out", 8.0, 16.0, note="8/16: fanout about 3 into 100 fF")

# add the wire loads
s.wire_cap("n3", 1500, 0, "5f", "NAND to driver, 20 um")
s.wire_cap("clk_out", 1800, 0, "10f", "output strap to the serializer, 60 um")

# write the schematic
s.write("obuf")
