#!/usr/bin/env python3
# Divider schematic

from schgen import RowSheet

s = RowSheet()

# list the ports and the title
ports = [("io", "vdd"), ("io", "vss")] + [("i", "ph%d" % k) for k in range(8)] + \
        [("i", "m%d" % k) for k in (4, 3, 2, 1, 0)] + [("i", "ms"), ("i", "tsel"), ("o", "q")] + \
        [("o", "d%d" % k) for k in range(8)] + [("o", "pchg")]
s.pins(ports)
s.title("div: 5-bit TSPC down counter on ph0 (M = clamp(m) + ms, 7..16), "
        "q high 3 ring cycles, register of eight divided phases, tsel 2:1 mux on every output, "
        "pchg from d8 falling to q rising")

# buffer the phase inputs: each ph_k sees one input buffer and one counter-buffer first stage
for k in range(8):
    s.inv("ph%d" % k, "phb%d" % k, 0.5, 1.0,
          why="ph%d input buffer stage 1: n 0.5 / p 1.0, the same on all eight phases" % k)
    s.inv("phb%d" % k, "bph%d" % k, 1.0, 2.0,
          why="ph%d input buffer stage 2: n 1.0 / p 2.0 drives three flop clocks (~15 fF) with ~40 ps edges" % k)
    s.inv("ph%d" % k, "ckb%d" % k, 0.5, 1.0,
          why="ph%d counter buffer stage 1 (only ph0's is used; the others are dummies for equal phase loads)" % k)
    s.inv("ckb%d" % k, "ck%d" % k if k else "ck", 2.0, 4.0,
          why="counter buffer stage 2: n 2.0 / p 4.0 drives nine flop clocks (~45 fF + wire)" +
          ("" if k == 0 else " (dummy, output unused)"))
    s.capw("bph%d" % k, "4f", "three flop clocks ~25 um of metal1/2 at ~0.15 fF/um")
s.capw("ck", "6f", "nine counter flops spread over ~40 um at ~0.15 fF/um")

# form the load value: clamp(m) to 7..16 and ms_eff = ms & !m4 (M = 16 when m >= 16)
for k in (4, 3, 2, 1, 0):
    s.inv("m%d" % k, "mn%d" % k, 0.42, 0.84, why="m%d input inverter, minimum: static input" % k)
s.inv("ms", "msn", 0.42, 0.84, why="ms input inverter, minimum: static input")
s.inv("mn4", "ld4", 0.42, 0.84, why="L4 = m4")
s.nor(["mn3", "m4"], "ld3", why="L3 = m3 & !m4")
for k in (2, 1, 0):
    s.nor(["m%d" % k, "mn3"], "lx%d" % k, why="clamp: lx%d = !m%d & m3" % (k, k))
    s.nor(["m4", "lx%d" % k], "ld%d" % k, why="L%d = !m4 & (m%d | !m3): 7 below 8, 16 above 15" % (k, k))
s.nor(["msn", "m4"], "mse", why="ms_eff = ms & !m4: no 17")

# detect the reload: rl = (c == 0) | (c == 1 & !msl) | (c >= 17)
s.nor(["c1", "c2"], "u")
s.nor(["c3", "c4"], "v")
s.nand(["c0", "msl"], "w")
s.nand(["u", "v", "w"], "ab", why="ab = !(c[4:1] == 0 & !(c0 & msl))")
s.nor(["c0", "c1"], "z2")
s.nand(["cn0", "cn1"], "z2b")
s.nor(["c0", "c1", "c2"], "z3")
s.nand(["cn0", "cn1", "cn2"], "z3b")
s.nor(["c2", "c3"], "y23")
s.nand(["z2", "y23"], "z4b", why="z4b = c0 | c1 | c2 | c3 from the flop nodes directly (two levels, short rl path)")
s.inv("z4b", "z4", 0.5, 1.0)
s.nand(["c4", "z4b"], "bb", why="bb = !(c >= 17): states above 16 reload at once (no dead state)")
s.nand(["ab", "bb"], "rl", wn=1.0, wp=1.6, why="rl: reload at the next ck edge; n 1.0 / p 1.6 for seven gate loads")
s.inv("rl", "rlb", 0.8, 1.6, why="rlb: n 0.8 / p 1.6 for seven gate loads")

# build the next state: c - 1, or the load value on reload; the flop stores !D so D = !next
s.xor("c1", "cn1", "cn0", "c0", "dec1", why="dec1 = c1 ^ !c0")
s.xor("c2", "cn2", "z2", "z2b", "dec2")
s.xor("c3", "cn3", "z3", "z3b", "dec3")
s.xor("c4", "cn4", "z4", "z4b", "dec4")
for k in range(5):
    s.aoi22("rl", "ld%d" % k, "rlb", "cn0" if k == 0 else "dec%d" % k, "dc%d" % k,
            why="dc%d = !(rl ? L%d : c%d - 1)" % (k, k, k))
    s.tspc("fc%d" % k, "dc%d" % k, "ck", "c%d" % k, "cn%d" % k)
s.aoi22("rl", "mse", "rlb", "msl", "dms", why="ms latched at the reload")
s.tspc("fms", "dms", "ck", "msl", "msln")

# hold q high from the reload edge for exactly three ck cycles
s.tspc("fqa", "rlb", "ck", "qa", "qan")
s.tspc("fqb", "qan", "ck", "qb", "qbn")
s.nand(["rlb", "qan", "qbn"], "dq", why="dq = rl | qa | qb")
s.tspc("fq", "dq", "ck", "qn", "q", wo=(1.0, 2.0),
       why="q flop: output inverter n 1.0 / p 2.0 drives creg's clock inverter, q1's D and ~50 um of wire")
s.capw("q", "8f", "~50 um route to creg at ~0.15 fF/um")

# register q: q1 on ph0 one cycle later, then the eight phases
REG = [("q1", "q", 0)]
REG += [("r0", "q1", 4), ("r0c", "q1", 4), ("r1", "q1", 5), ("r2", "q1", 6), ("r3", "q1", 7)]
REG += [("r4", "d0c", 0), ("r5", "d0c", 1), ("r6", "d0c", 2), ("r7", "d0c", 3), ("r8", "d0c", 4)]
outs = {"q1": "q1", "r0c": "d0c"}
for name, d, ph in REG:
    qo = outs[name] if name in outs else "d%sr" % name[1:]
    wo = (0.84, 1.68) if name in ("q1", "r0c") else (1.0, 2.0)
    s.tspc("f" + name, d, "bph%d" % ph, name + "_s3", qo, wo=wo, lo=0.15 if name in ("q1", "r0c") else 0.3,
           why="register flop %s: %s sampled by ph%d%s" % (name, d, ph,
               "; output inverter n 0.84 / p 1.68 for five flop inputs" if wo[0] > 0.6 else ""))

# add dummy flop clocks so that every bph_k carries three flop clocks
nflops = {k: 0 for k in range(8)}
for _, _, ph in REG:
    nflops[ph] += 1
for k in range(8):
    for j in range(3 - nflops[k]):
        s.tspc("fdum%d_%d" % (k, j), "vss", "bph%d" % k, "dum%d_%d" % (k, j), None,
               why="dummy flop clock on bph%d (equal phase loads)" % k)
s.capw("q1", "4f", "five flop inputs over ~25 um")
s.capw("d0c", "4f", "five flop inputs over ~25 um")

# put an identical 2:1 mux on every output: tsel = 1 puts d8 on d0
s.inv("tsel", "tselb", 1.0, 2.0, why="tsel inverter n 1.0 / p 2.0: holds tselb against dm0's edge through the enable gates")
s.inv("tselb", "dm0_sel", 1.0, 2.0, why="local tsel for mux 0, n 1.0 / p 2.0: creg's route stays off the enable gates")
for net in ("tselb", "dm0_sel"):
    s.newrow("cd_%s: MIM decoupling, 4 x 4 um (about 35 fF), ten times mux 0's enable gates" % net)
    x, y = s._slot()
    s.mim_at("cd_" + net, x, y, net, "vss", 4, 4)
for k in range(8):
    sel, selb = ("dm0_sel", "tselb") if k == 0 else ("vss", "vdd")
    b = "d8r" if k == 0 else "vss"
    s.triinv("d%dr" % k, selb, sel, "dm%d" % k, wn=3.2, wp=6.4, l=0.3,
             why="mux %d input A (d%d): enabled when tsel = 0%s; stacks n 1.6 / p 3.2 drive the output stage" %
             (k, k, "" if k == 0 else ", select tied"))
    s.triinv(b, sel, selb, "dm%d" % k, wn=3.2, wp=6.4, l=0.3,
             why="mux %d input B (%s): enabled when tsel = 1" % (k, "d8" if k == 0 else "tied off"))
    s.inv("dm%d" % k, "d%d" % k, 5.0, 10.0,
          why="d%d output inverter: n 5 / p 10 drives 25 fF of wire, a TG and through it the selector's "
              "buffer and bus (~60 fF), 176 ps bus rise at ss_hot" % k)
    s.capw("d%d" % k, "5f", "~30 um route to the selector at ~0.15 fF/um")

# tap every register output with a minimum inverter: d8's tap times pchg, the others keep the loads equal
for k in range(9):
    s.inv("d%dr" % k, "d%dr_tap" % k, 0.42, 0.84,
          why="d8r tap for pchg" if k == 8 else "dummy tap on d%dr: equal register-output loads" % k)

# make pchg: high from d8 falling to q rising, while every divided phase is low
s.inv("q", "q_tap", 0.42, 0.84, why="q tap for pchg, minimum")
s.inv("d0c", "d0c_tap", 0.42, 0.84, why="d0c tap for pchg, minimum: covers the gap between q falling and d8 rising")
s.nand(["q_tap", "d0c_tap", "d8r_tap"], "pchgb", wn=1.0, wp=1.0,
       why="pchgb = q | d0c | d8: low only while all three are low")
s.inv("pchgb", "pchg", 1.0, 2.0,
      why="pchg output: n 1.0 / p 2.0 drives ~60 um of wire and the interpolator's precharge inverter")
s.capw("pchg", "9f", "~60 um route to the interpolator at ~0.15 fF/um")

# write the schematic
s.write("div")
