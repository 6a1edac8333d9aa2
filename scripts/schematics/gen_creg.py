#!/usr/bin/env python3
# Code register schematic

from schgen import RowSheet

N = 41
s = RowSheet()

# list the ports and the title
ports = [("io", "vdd"), ("io", "vss"), ("i", "q")] + \
        [("i", "c_in%d" % k) for k in range(N - 1, -1, -1)] + \
        [("o", "c_out%d" % k) for k in range(N - 1, -1, -1)]
s.pins(ports)
s.title("creg: 41 TSPC flops on q rising (c[40:33] = sel, c[32] = tsel, c[31:0] = w); "
        "one inverter of load on q, then four clock branches")

# build the clock tree: q -> one inverter -> four branch inverters, ~10 flops each
s.inv("q", "qb", 0.84, 1.68, why="q input inverter: the only load on q (~4 fF); n 0.84 / p 1.68 drives four branch inverters")
s.capw("qb", "3f", "~20 um to the four branch drivers")
branches = 4
for b in range(branches):
    s.inv("qb", "ckq%d" % b, 1.5, 3.0,
          why="clock branch %d: n 1.5 / p 3.0 drives ten or eleven flop clocks (~55 fF) with ~80 ps edges" % b)
    s.capw("ckq%d" % b, "6f", "ten flops in a row, ~40 um at ~0.15 fF/um")

# place the flops, each on the clock branch k mod 4
for k in range(N - 1, -1, -1):
    b = k % branches
    s.tspc("f%d" % k, "c_in%d" % k, "ckq%d" % b, "cs%d" % k, "c_out%d" % k, keeper=True,
           why="flop c%d on branch %d; weak long keeper (0.42/1.0) holds the output node while q is low (~17 ns); output inverter n 0.5 / p 1.0 drives ~5 fF plus wire" % (k, b))
    s.capw("c_out%d" % k, "3f", "~20 um route to the selector, interpolator or div")

# write the schematic
s.write("creg")
