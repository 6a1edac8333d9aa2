#!/usr/bin/env python3
# Oscillator bench measurement tests

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches" / "osc"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

checks = 0


def check(name, ok):
    global checks
    checks += 1
    print(("ok   " if ok else "FAIL ") + name, flush=True)
    if not ok:
        sys.exit(1)


def fails(name, call):
    try:
        call()
    except MeasureError:
        check(name, True)
        return
    check(name, False)


def sine(freq, stop, step, phase=0.0):
    n = int(stop / step)
    t = [k * step for k in range(n)]
    return t, [0.9 + 0.9 * math.sin(2 * math.pi * freq * x + phase) for x in t]


# time a known sine's edges and frequency
t, v = sine(800e6, 20e-9, 5e-12)
edges = measure.crossings(t, v, 0.9)
check("crossings: first rising edge of a sine at 0", abs(edges[0] - 1.25e-9) < 2e-12)
check("crossings: only rising edges counted", len(edges) == 15)
f = measure.frequency(t, v, 0.9, 2e-9)
check("frequency: 800 MHz within 0.1 %", abs(f / 800e6 - 1) < 1e-3)
t, v = sine(400e6, 20e-9, 5e-12, phase=math.pi)
edges = measure.crossings(t, v, 0.9)
check("crossings: a falling start gives its rising edge half a period later", abs(edges[0] - 1.25e-9) < 2e-12)
check("frequency: 400 MHz, not 800 MHz", abs(measure.frequency(t, v, 0.9, 0) / 400e6 - 1) < 1e-3)
fails("frequency: too few edges fails", lambda: measure.frequency(t, v, 0.9, 18e-9))

# end a measurement early: a sine that doubles its frequency at 10 ns
t, v = sine(400e6, 10e-9, 5e-12)
t2, v2 = sine(800e6, 10e-9, 5e-12)
t, v = t + [10e-9 + x for x in t2[1:]], v + v2[1:]
f = measure.frequency(t, v, 0.9, 0, least_edges=4, end=10e-9)
check("frequency: end keeps the 400 MHz part (got %.1f MHz)" % (f / 1e6), abs(f / 400e6 - 1) < 1e-3)
f = measure.frequency(t, v, 0.9, 10e-9, least_edges=4)
check("frequency: start keeps the 800 MHz part (got %.1f MHz)" % (f / 1e6), abs(f / 800e6 - 1) < 1e-3)
edges = measure.crossings(t, v, 0.9)
f = measure.frequency(t, v, 0.9, 0, least_edges=2, end=edges[1])
check("frequency: an edge exactly at end is counted", abs(f / 400e6 - 1) < 1e-3)
fails("frequency: too few edges before end fails", lambda: measure.frequency(t, v, 0.9, 0, least_edges=4, end=5e-9))
fails("frequency: an end before the start fails", lambda: measure.frequency(t, v, 0.9, 5e-9, least_edges=2, end=4e-9))
fails("crossings: a non-number fails", lambda: measure.crossings([0, 1e-9, 2e-9], [0, float("nan"), 1], 0.5))
fails("crossings: time going back fails", lambda: measure.crossings([0, 2e-9, 1e-9], [0, 1, 0], 0.5))
fails("crossings: columns of unequal length fail", lambda: measure.crossings([0, 1e-9], [0], 0.5))

# find a known pump window: both fall 1/V below 0.6 V, UP alone falls 1/V above 1.2 V
vc = [0.3 + 0.01 * k for k in range(121)]
up = [20e-6 * (1 - max(0, x - 1.2) - max(0, 0.6 - x)) for x in vc]
dn = [20e-6 * (1 - max(0, 0.6 - x)) for x in vc]
lo, hi = measure.window(vc, up, dn, 0.9)
check("window: both off by 10 %% at 0.5 V (got %.4f)" % lo, abs(lo - 0.5) < 1e-6)
check("window: mismatch of 5 %% ends it at about 1.2488 V (got %.4f)" % hi, abs(hi - 1.24878) < 1e-3)
lo2, hi2 = measure.window(vc, dn, up, 0.9)
check("window: UP and DN swapped give the same window", abs(lo2 - lo) < 1e-9 and abs(hi2 - hi) < 1e-9)
fails("window: a falling sweep fails", lambda: measure.window(vc[::-1], up, dn, 0.9))
fails("window: a reference outside the sweep fails", lambda: measure.window(vc, up, dn, 1.8))
fails("window: a window that reaches the sweep's end fails", lambda: measure.window(vc, [20e-6] * 121, [20e-6] * 121, 0.9))
fails("window: mismatched pump at the reference fails", lambda: measure.window(vc, up, [10e-6] * 121, 0.9))
fails("window: a short column fails", lambda: measure.window(vc, up[:-1], dn, 0.9))

# overlap of bands with known spans
table = {0: [100.0, 120.0], 1: [110.0, 135.0], 2: [130.0, 150.0]}
pairs = measure.overlaps(measure.spans(table))
check("overlap: 0/1 share 10 of a 20 span", abs(pairs[0][2] - 0.5) < 1e-12)
check("overlap: 1/2 share 5 of a 20 span", abs(pairs[1][2] - 0.25) < 1e-12)
check("overlap: 0/1 share 10 MHz at 115 MHz", abs(pairs[0][3] - 10 / 115) < 1e-12)
gap = measure.overlaps(measure.spans({0: [100.0, 110.0], 1: [115.0, 125.0]}))
check("overlap: a gap is negative", gap[0][2] < 0)
reversed_bands = measure.overlaps(measure.spans({0: [130.0, 150.0], 1: [110.0, 135.0]}))
check("overlap: bands falling with the code give the same share", abs(reversed_bands[0][2] - 0.25) < 1e-12)
fails("overlap: bands that are not adjacent fail", lambda: measure.overlaps(measure.spans({0: [1.0, 2.0], 2: [1.5, 3.0]})))
fails("spans: one frequency a band fails", lambda: measure.spans({0: [100.0]}))
fails("spans: a non-number fails", lambda: measure.spans({0: [100.0, float("nan")]}))

# take the worst in either order
items = [("a", 3.0), ("b", -1.0), ("c", 2.0)]
check("worst: least of three", measure.worst(items, lambda x: x[1], "pair")[0] == "b")
check("worst: least of three, reversed", measure.worst(items[::-1], lambda x: x[1], "pair")[0] == "b")
fails("worst: nothing to choose fails", lambda: measure.worst([], lambda x: x, "pair"))
fails("worst: a non-number fails", lambda: measure.worst([1.0, float("nan")], lambda x: x, "pair"))

# drift, interpolation and the band count
check("drift: 700, 800, 820 MHz is 15 %", abs(measure.drift({-40: 700.0, 27: 800.0, 125: 820.0}) - 0.15) < 1e-12)
check("drift: order of the readings does not matter", abs(measure.drift({125: 820.0, 27: 800.0, -40: 700.0}) - 0.15) < 1e-12)
fails("drift: two temperatures fail", lambda: measure.drift({27: 800.0, 125: 820.0}))
check("interpolate: middle of a line", abs(measure.interpolate(0.9, [0.65, 1.15], [700.0, 800.0]) - 750.0) < 1e-9)
check("interpolate: points given high first", abs(measure.interpolate(0.9, [1.15, 0.65], [800.0, 700.0]) - 750.0) < 1e-9)

# estimate a period from two known bands: 1 ns at band 15, growing 0.25 ns a band below it
known = {15: 1.0e-9, 11: 2.0e-9}
check("period: between two bands", abs(measure.period_at(13, known) - 1.5e-9) < 1e-15)
check("period: below both bands, extrapolated", abs(measure.period_at(3, known) - 4.0e-9) < 1e-15)
check("period: nearest two of four bands", abs(measure.period_at(1, {15: 9.0, 11: 9.0, 3: 3.5e-9, 2: 3.75e-9}) - 4.0e-9) < 1e-15)
check("period: bands given in either order", measure.period_at(3, {11: 2.0e-9, 15: 1.0e-9}) == measure.period_at(3, known))
fails("period: one band fails", lambda: measure.period_at(3, {15: 1.0e-9}))
fails("period: a non-number fails", lambda: measure.period_at(3, {15: 1.0e-9, 11: float("nan")}))
check("bands needed: 7 at d 3 % and a 17.5 % span", measure.bands_needed(0.175, 0.03) == 7)
check("bands needed: 28.3, so 29, at d 7 %", measure.bands_needed(0.175, 0.07) == 29)
check("bands needed: none can hold a rule wider than the span", measure.bands_needed(0.10, 0.05) == math.inf)

# cut the divider to the stages the ring drives
sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches" / "osc"))
import osc  # noqa: E402


def inverter(name, a, y):
    return (f"XMN{name} {y} {a} vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1\n"
            f"XMP{name} {y} {a} vdd vdd sky130_fd_pr__pfet_01v8 L=0.15\n+ W=2\n")


ports = "vdd vss " + " ".join(f"ph{k}" for k in range(8)) + " m0 q"
body = "".join(inverter(f"a{k}", f"ph{k}", f"pb{k}") + inverter(f"b{k}", f"pb{k}", f"bb{k}") for k in range(8))
body += ("XMNS1 q bb0 s1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1\n"
         "XMNS2 s1 m0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1\n"
         "cw_pb0 pb0 vss 3f m=1\ncw_bb0 bb0 vss 4f m=1\ncw_s1 s1 vss 2f m=1\ncw_q q vss 5f m=1\n")
divider = f".subckt div {ports}\n{body}.ends\n"
front = osc.divider_front(divider, 2)
names = [line.split()[0] for line in front.splitlines()[1:-1]]
check("divider front: two stages keep both inverters of every phase (%d devices)" % sum(n.startswith("X") for n in names),
      sum(n.startswith("X") for n in names) == 32)
check("divider front: the third stage and its wire loads are cut",
      "XMNS1" not in names and "cw_s1" not in names and "cw_q" not in names)
check("divider front: wire loads on the kept nets stay", "cw_pb0" in names and "cw_bb0" in names)
check("divider front: ports and continued lines kept whole",
      front.splitlines()[0] == f".subckt div {ports}" and
      [line.split()[-1] for line in front.splitlines() if line.startswith("XMPa0")] == ["W=2"])
check("divider front: one stage keeps only the inverters on the phases",
      sum(line.startswith("X") for line in osc.divider_front(divider, 1).splitlines()) == 16)
fails("divider front: a missing phase port fails", lambda: osc.divider_front(divider.replace(" ph7 ", " px7 ")))
fails("divider front: a stacked transistor in a kept stage fails", lambda: osc.divider_front(divider, 3))
fails("divider front: an element it does not know fails", lambda: osc.divider_front(divider.replace(
    "cw_q q vss 5f m=1", "rq q vss 1k")))
fails("divider front: a phase that drives nothing fails", lambda: osc.divider_front(
    f".subckt div {ports}\ncw_q q vss 5f\n.ends\n"))
fails("divider front: text that is not one subcircuit fails", lambda: osc.divider_front(body))


# core minutes from the children's user and system time
class Usage:
    def __init__(self, user, system):
        self.ru_utime, self.ru_stime = user, system


check("child minutes: 90 s user and 30 s system are 2 minutes", abs(osc.child_minutes(Usage(90.0, 30.0)) - 2.0) < 1e-12)
fails("child minutes: a non-number fails", lambda: osc.child_minutes(Usage(float("nan"), 1.0)))
fails("child minutes: a negative time fails", lambda: osc.child_minutes(Usage(-5.0, 1.0)))

# points still queued in a ring pool
from types import SimpleNamespace  # noqa: E402
pool = osc.Pool(SimpleNamespace(vdd=1.8, temp=27.0), "ring")
check("pool: nothing queued at first", pool.pending() == 0)
pool.add([{"band": b, "vctrl": 0.9} for b in (3, 15, 0)], 1)
check("pool: three points queued", pool.pending() == 3)

# a quantity's change per volt of supply
volts = [1.71 + 0.01 * k for k in range(19)]
line = [100e-6 * (1 + 0.1 * (v - 1.8)) for v in volts]
check("supply slope: 10 %/V about 1.8 V", abs(measure.supply_slope(volts, line, 1.8) - 0.1) < 1e-9)
check("supply slope: referred to its value at 1.71 V",
      abs(measure.supply_slope(volts, line, 1.71) - 0.1 / (1 - 0.009)) < 1e-9)
falling = [100e-6 * (1 - 0.05 * (v - 1.8)) for v in volts]
check("supply slope: a falling current gives a negative share", abs(measure.supply_slope(volts, falling, 1.8) + 0.05) < 1e-9)
fails("supply slope: a sweep that falls in vdd fails", lambda: measure.supply_slope(volts[::-1], line[::-1], 1.8))
fails("supply slope: a point outside the sweep fails", lambda: measure.supply_slope(volts, line, 1.95))
fails("supply slope: a non-number fails", lambda: measure.supply_slope(volts, line[:-1] + [float("nan")], 1.8))
fails("supply slope: two points fail", lambda: measure.supply_slope(volts[:2], line[:2], 1.71))

# settling of a first-order step: 100 uA with tau 2 us, from 1 us
tau, begin = 2e-6, 1e-6
times = [k * 10e-9 for k in range(4001)]
step = [0.0 if t < begin else 100e-6 * (1 - math.exp(-(t - begin) / tau)) for t in times]
final = measure.final_value(times, step, 4e-6)
check("final value: within 1e-6 of 100 uA", abs(final / 100e-6 - 1) < 1e-6)
check("time constant: 2 us", abs(measure.tail_time_constant(times, step, final) / tau - 1) < 1e-3)
for share in (0.002, 0.001):
    expected = tau * math.log(1 / share)
    got = measure.settling_time(times, step, begin, final, share)
    check("settling: within %g %% after tau ln(1/share) (got %.3f us)" % (share * 100, got * 1e6),
          abs(got - expected) < 15e-9)
check("settling: a tighter share takes longer",
      measure.settling_time(times, step, begin, final, 0.001) > measure.settling_time(times, step, begin, final, 0.002))
slow = [0.0 if t < begin else 100e-6 * (1 - math.exp(-(t - begin) / 20e-6)) for t in times]
fails("final value: a record still rising at its end fails", lambda: measure.final_value(times, slow, 4e-6))
fails("settling: a record outside the band at its end fails",
      lambda: measure.settling_time(times, slow, begin, 100e-6, 0.001))
fails("time constant: an error that never falls below the lower share fails",
      lambda: measure.tail_time_constant(times[:300], step[:300], final))
fails("final value: a garbled record fails", lambda: measure.final_value(times, step[:-1] + [float("nan")], 4e-6))

# the vco cut to its current-setting path
fet = "sky130_fd_pr__{}fet_01v8 L=0.5 W=2 mult=1 m=1"
vco = "\n".join([
    ".subckt vco vdd vss vctrl ibn band0 ph0",
    "XMNB ibn ibn sb vss " + fet.format("n"),
    "XRSB vss sb vss sky130_fd_pr__res_high_po_1p41 L=55 mult=1 m=1",
    "XMNI vbp ibn si vss " + fet.format("n"),
    "XMPD vbp vbp vdd vdd " + fet.format("p"),
    "XMND vbn vbn vss vss " + fet.format("n"),
    "XCDP vdd vbp sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1",
    "cw_vbp vbp vss 10f m=1",
    "XMPH_a1 ph_a1 vbp vdd vdd " + fet.format("p"),
    "XMP_a1 a1 b4 ph_a1 vdd " + fet.format("p"),
    "XMNF_a1 nf_a1 vbn vss vss " + fet.format("n"),
    "XMU0_a1 cb0_a1 vbp pu0_a1 vdd " + fet.format("p"),
    "XMNB0 bandb0 band0 vss vss " + fet.format("n"),
    "XCB0_a1 a1 cb0_a1 sky130_fd_pr__cap_mim_m3_1 W=1.35 L=1.35 MF=1 m=1",
    "cw_a1 a1 vss 3f m=1",
    "XMBN1_0 pi0 a1 vss vss " + fet.format("n"),
    ".ends"])
cut = osc.path_cut(vco)
names = [line.split()[0] for line in cut.splitlines()[1:-1]]
check("path cut: the bias path, the header and footer and the two probes are kept",
      names == ["XMNB", "XRSB", "XMNI", "XMPD", "XMND", "XCDP", "cw_vbp", "XMPH_a1", "XMNF_a1", "vfloor", "vdiode"])
check("path cut: the copies' drain goes through vfloor",
      "XMNI floor ibn si vss" in cut and "vfloor floor vbp 0" in cut)
check("path cut: the pmos diode's source goes through vdiode",
      "XMPD vbp vbp vdd_diode vdd" in cut and "vdiode vdd vdd_diode 0" in cut)
check("path cut: the band inverter, not the ibn diode, is dropped", "XMNB0" not in names and "XMNB" in names)
fails("path cut: a vco without the copies fails", lambda: osc.path_cut(vco.replace("XMNI ", "XMNJ ")))
fails("path cut: an element it does not know fails", lambda: osc.path_cut(vco.replace("cw_vbp vbp", "rw vbp")))
fails("path cut: a netlist without the vco fails", lambda: osc.path_cut(vco.replace(".subckt vco ", ".subckt ring ")))

print("test_measure: %d checks passed" % checks)
