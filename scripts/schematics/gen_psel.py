#!/usr/bin/env python3
# Phase selector schematic

from schgen import FreeSheet

s = FreeSheet()

# list the ports
for n in ["vdd", "vss"]:
    s.port("iopin", n)
for k in range(8):
    s.port("ipin", "d%d" % k)
for k in range(7, -1, -1):
    s.port("ipin", "sel%d" % k)
s.port("opin", "ae")
s.port("opin", "ao")
s.text(-400, -2300, "Break-before-make: an enable turns on only after its sel bit has passed the delay chain,")
s.text(-400, -2270, "and turns off one NAND delay after sel falls, so two gates of one mux never overlap.")

# place one column a phase input
for k in range(8):
    x = k * 1400
    bus = "se" if k % 2 == 0 else "so"
    first = (k == 0)
    # delay sel -> dl through 4 long-channel inverters
    nets = ["sel%d" % k, "da%d" % k, "db%d" % k, "dc%d" % k, "dl%d" % k]
    for st in range(4):
        s.inv("D%d_%d" % (k, st), x + st * 300, 0, nets[st], nets[st + 1], 0.42, 0.84, l=0.5,
              note=("L 0.5: about 80 ps a stage, 4 stages set the make delay" if first and st == 0 else None))
    # gate the enable: NAND(sel, dl) -> enb
    s.fet("p", "MPA%d" % k, x, 400, 0.84, 0.15, "sel%d" % k, "enb%d" % k, "vdd", "vdd",
          "NAND turns the gate off at once when sel falls" if first else None)
    s.fet("p", "MPB%d" % k, x + 300, 400, 0.84, 0.15, "dl%d" % k, "enb%d" % k, "vdd", "vdd")
    s.fet("n", "MNA%d" % k, x, 560, 0.84, 0.15, "sel%d" % k, "enb%d" % k, "ns%d" % k, "vss")
    s.fet("n", "MNB%d" % k, x, 720, 0.84, 0.15, "dl%d" % k, "ns%d" % k, "vss", "vss")
    # invert enb -> en
    s.inv("E%d" % k, x + 600, 400, "enb%d" % k, "en%d" % k, 0.84, 1.68,
          note=("drives both TG gates of one input" if first else None))
    # pass d_k to its mux bus through a transmission gate
    s.fet("n", "MTN%d" % k, x + 900, 400, 2.5, 0.15, "en%d" % k, bus, "d%d" % k, "vss",
          "TG 2.5/5: 176 ps bus rise at ss_hot into the buffer and four TG drains" if first else None)
    s.fet("p", "MTP%d" % k, x + 900, 560, 5.0, 0.15, "enb%d" % k, bus, "d%d" % k, "vdd")
    s.wire_cap("d%d" % k, x + 1200, 400, "20f", "130 um of met2 from the register, 0.15 fF/um" if first else "130 um from the register")

# hold the mux buses with weak keepers
for i, bus in enumerate(["se", "so"]):
    x = i * 800
    s.inv("K%s" % bus, x, 1200, bus, bus + "k", 0.42, 0.42,
          note=("keeper sense: minimum, small load on " + bus))
    s.inv("W%s" % bus, x + 300, 1200, bus + "k", bus, 0.42, 0.42, l=2.0,
          note="weak feedback, L 2: about 10 uA, the TG overrides it")
s.wire_cap("se", 1800, 1200, "4f", "four TG drains on a 25 um local bus")
s.wire_cap("so", 2100, 1200, "4f", "four TG drains on a 25 um local bus")

# buffer both buses into the slices: two identical non-inverting buffers
for i, (bus, out) in enumerate([("se", "ae"), ("so", "ao")]):
    x = i * 800
    first = (i == 0)
    s.fet("p", "MPB1%s" % out, x, 1700, 4.0, 0.15, bus, out + "b", "vdd", "vdd",
          "stage 1 p 4/0.15: only the falling input edge, which fb ignores, rests on it" if first else None)
    s.fet("n", "MNB1%s" % out, x, 1860, 6.0, 0.5, bus, out + "b", "vss", "vss",
          "stage 1 n 6/0.5: sigma(Vt) 1.9 mV at 0.19 ps/mV of a 200 ps input; 3 sigma even/odd skew 1.9 ps with stage 2" if first else None)
    s.inv("B2%s" % out, x + 300, 1700, out + "b", out, 14.0, 28.0,
          note=("stage 2 n 14 / p 28: 59 ps rise, 54 ps fall into 32 slices and 30 fF at ss_hot" if first else None))

# write the schematic
s.write("psel")
