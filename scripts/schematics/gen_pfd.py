#!/usr/bin/env python3
# Phase-frequency detector schematic

from schgen import GridSheet

WCN = 0.42            # own first inverter of the upb/dnb path, n (p is twice)
UN, UP = 2.52, 0.84   # up/upb drivers: fast fall, slow rise
DN, DP = 0.42, 5      # dn/dnb drivers: fast rise, slow fall

s = GridSheet(cols=8)

# write the title and list the ports
s.title("pfd: tri-state phase-frequency detector, two precharged single-phase flops (data tied high)\n"
        "and an AND reset (nand, nand): the reset path keeps up and dn both on about 0.24 ns each cycle (no dead zone);\n"
        "en = 0 holds both flops reset. Each pair comes out through matched paths (TG + inverter against two inverters);\n"
        "up/upb cross low and dn/dnb cross high, so the pump switches make before they break")
s.ports([("iopin", "vdd"), ("iopin", "vss"), ("ipin", "ref"), ("ipin", "fb"), ("ipin", "en"),
         ("opin", "up"), ("opin", "upb"), ("opin", "dn"), ("opin", "dnb")])

# build the up half (clocked by ref) and the dn half (clocked by fb)
for h, clk, o, ob in (("U", "ref", "up", "upb"), ("D", "fb", "dn", "dnb")):
    x = h.lower()
    first = h == "U"
    # place the precharged flop
    s.fet("MP1" + h, "pfet_01v8", x + "_n1", clk, "vdd", "vdd", 0.84, 0.15,
          c=("flop stage 1: a = 1 while clk low and no reset; 0.84/0.15 pair in series" if first else ""))
    s.fet("MP2" + h, "pfet_01v8", x + "_a", "rst", x + "_n1", "vdd", 0.84, 0.15)
    s.fet("MN1" + h, "nfet_01v8", x + "_a", "rst", "vss", "vss", 1.26, 0.15,
          c=("reset pull-down of a, 1.26/0.15" if first else ""))
    s.fet("MP3" + h, "pfet_01v8", x + "_b", x + "_a", "vdd", "vdd", 2.1, 0.15,
          c=("flop stage 2: b precharged high while a = 0 (reset); 2.1/0.15 for a fast reset edge" if first else ""))
    s.fet("MN2" + h, "nfet_01v8", x + "_b", clk, x + "_n2", "vss", 0.84, 0.15,
          c=("b discharges on the clk rise while a = 1: two 0.84/0.15 in series" if first else ""))
    s.fet("MN3" + h, "nfet_01v8", x + "_n2", x + "_a", "vss", "vss", 0.84, 0.15)
    s.fet("MPK" + h, "pfet_01v8", x + "_b", x + "_q", "vdd", "vdd", 0.42, 1,
          c=("weak keeper 0.42/1 holds b high between edges (10 ns at 50 MHz)" if first else ""))
    s.inv("Q" + h, x + "_b", x + "_q", 0.42, 0.84, c=("q = not b: flop state, feeds the reset AND" if first else ""))
    # bring out o and ob through matched paths
    s.tg("T" + h, x + "_b", x + "_m", "vdd", "vss", 0.42, 0.84,
         c=("always-on TG: stands in for the inverter of the other path" if first else ""))
    wn, wp = (UN, UP) if first else (DN, DP)
    s.inv("O" + h, x + "_m", o, wn, wp, c=(o + " = not b: TG + inverter; %g/%g n/p: fast fall, slow rise, so up and upb cross low and the pump pfets make before they break" % (wn, wp) if first
          else o + " = not b: %g/%g n/p: fast rise, slow fall, so dn and dnb cross high for the pump nfets" % (wn, wp)))
    s.inv("C" + h, x + "_b", x + "_c", WCN, 2 * WCN, c=("own first inverter of the " + ob + " path, unloaded by the reset logic" if first else ""))
    s.inv("B" + h, x + "_c", ob, wn, wp, c=(ob + " = b: two inverters, same last stage" if first else ob))
    # keep each pair complementary
    s.inv("K1" + h, o, ob, 0.42, 0.42, l=0.3, c=("weak cross-coupled pair 0.42/0.3 keeps each pair complementary" if first else ""))
    s.inv("K2" + h, ob, o, 0.42, 0.42, l=0.3)

# build the reset: rst = not(uq and dq) or not en, with no extra delay (design-notes.d/pfd.md)
s.nand2("R1", "u_q", "d_q", "y", 1.26, 1.26, c="y = nand(uq, dq)")
s.nand2("R2", "y", "en", "rst", 2.1, 2.1, c="rst = nand(y, en): drives four reset gates")

# add the wire loads
s.cw("rst", "4f", "rst to both flops, about 40 um")
s.cw("up", "5f", "up to the pump, about 50 um")
s.cw("upb", "5f", "upb to the pump, about 50 um")
s.cw("dn", "5f", "dn to the pump, about 50 um")
s.cw("dnb", "5f", "dnb to the pump, about 50 um")

# write the schematic
s.write("pfd")
