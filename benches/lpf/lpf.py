#!/usr/bin/env python3
# Loop filter preset and leakage

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import importlib.util

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
TAPS = ["mid", "lo", "hi"]
T_EDGE = 20e-9                       # preset select rises here
T_STOP = 120e-6                      # long enough for the slowest tap to reach 1 mV at ss_hot
SETTLE_BAND = 1e-3
LEAK_STEPS = 10                      # leakage points from the lo tap to the hi tap, less one
PULL = 0.1


def fail(message):
    print(f"lpf: {message}", file=sys.stderr)
    sys.exit(1)


class Corner:
    def __init__(self):
        self.name = os.environ.get("SIGNOFF_CORNER", "tt")
        self.vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
        self.temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not header or not netlist:
            fail("run me through signoff sim: $SIGNOFF_HEADER and $SIGNOFF_NETLIST give the corner and the cells")
        self.header = Path(header).read_text()
        self.cells = Path(netlist).read_text()
        self.dir = Path(os.environ.get("SIGNOFF_DIR", "/tmp/lpf-bench")).resolve()
        self.dir.mkdir(parents=True, exist_ok=True)
        for block in ("bias", "lpf"):
            if not re.search(rf"(?im)^\s*\.subckt\s+{block}\s", self.cells):
                fail(f"no subcircuit {block} in {netlist}")


def ngspice(corner, deck, name):
    if "SPICE_USERINIT_DIR" not in os.environ:
        (corner.dir / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset xtrtol=7\n")
    path = corner.dir / f"{name}.sp"
    path.write_text(deck)
    log = corner.dir / f"{name}.log"
    done = subprocess.run(["ngspice", "-b", "-o", str(log), str(path)], cwd=corner.dir,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    text = log.read_text(errors="replace") if log.exists() else ""
    if done.returncode != 0 or re.search(r"^\s*Error|simulation aborted|timestep too small|cannot open|"
                                         r"failed to|singular matrix", text, re.I | re.M):
        fail(f"ngspice failed in {name}; see {log}")
    return text


def read_columns(path, count):
    """ngspice wrdata: a time or sweep column before each vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        fail(f"{path}: {error}")
    if data.shape[1] != 2 * count or len(data) < 3:
        fail(f"{path} holds {data.shape}, expected {2 * count} columns")
    if not np.all(np.isfinite(data)):
        fail(f"{path}: a value is not a finite number")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


def leak_points(low, high, steps):
    """Sweep points from low to high in equal steps, both ends included."""
    if not 0 < low < high or steps < 1:
        raise ValueError(f"no sweep from {low} to {high} V in {steps} steps")
    return [low + (high - low) * k / steps for k in range(steps + 1)]


def worst_leak(amps):
    """The leakage of either sign farthest from zero, with its sign."""
    amps = np.asarray(amps, float)
    if amps.size == 0 or not np.all(np.isfinite(amps)):
        raise ValueError("no finite leakage points")
    return float(amps[np.argmax(np.abs(amps))])


def settling_time(t, v, target, band, t_start):
    """Time from t_start to the last moment v lies outside target +- band; None if it ends outside."""
    outside = np.abs(v - target) > band
    if outside[-1]:
        return None
    index = np.nonzero(outside)[0]
    if len(index) == 0:
        return 0.0
    last = index[-1]
    return t[last + 1] - t_start


DRIVER = """
* select driver: a kit inverter pair, as the sequencer's output stage
.subckt seldrv vdd vss a y
xn1 m a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1 m a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn2 y m vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2 y m vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends seldrv
"""


def settle_deck(corner, data):
    """Six copies of bias and lpf: each tap reached from 0 V and from vdd; a seventh copy with
    every select low gives the unloaded taps."""
    vdd = corner.vdd
    lines, ics, probes = [], [], []
    cases = [(tap, start) for tap in TAPS for start in ("0", "vdd")]
    for k, (tap, start) in enumerate(cases):
        sel = {t: (f"s{k}" if t == tap else "0") for t in TAPS}
        lines.append(f"xb{k} vdd 0 0 ivco{k} iota{k} icp{k} vmid{k} vlo{k} vhi{k} bias")
        lines.append(f"xd{k} vdd 0 go s{k} seldrv")
        lines.append(f"xf{k} vdd 0 vc{k} vmid{k} vlo{k} vhi{k} {sel['mid']} {sel['lo']} {sel['hi']} lpf")
        level = 0 if start == "0" else vdd
        ics.append(f".ic v(vc{k})={level} v(xf{k}.nc)={level}")
        probes.append(f"v(vc{k})")
    lines.append("xbr vdd 0 0 ivcor iotar icpr vmidr vlor vhir bias")
    lines.append("xfr vdd 0 vcr vmidr vlor vhir 0 0 0 lpf")
    probes += ["v(vmidr)", "v(vlor)", "v(vhir)"]
    return cases, f"""* lpf preset settling
{corner.header}
{corner.cells}
{DRIVER}
vdd vdd 0 {vdd}
vgo go 0 pwl(0 0 {T_EDGE:.4e} 0 {T_EDGE + 100e-12:.4e} {vdd})
{chr(10).join(lines)}
{chr(10).join(ics)}
.option method=trap klu
.tran 2n {T_STOP:.4e} 0 20n
.control
run
wrdata {data} {' '.join(probes)}
.endc
.end
"""


def leak_deck(corner, data, unloaded, points):
    """Every select low; a source holds vctrl from the lo tap to the hi tap and carries the
    leakage. Beside it, each tap is selected and pulled 100 mV low, which gives its source
    resistance."""
    pulls = []
    for k, tap in enumerate(TAPS):
        sel = {t: ("vdd" if t == tap else "0") for t in TAPS}
        pulls += [f"xbp{k} vdd 0 0 ivcop{k} iotap{k} icpp{k} vmidp{k} vlop{k} vhip{k} bias",
                  f"vpull{k} vcp{k} 0 {unloaded[tap] - PULL:.5f}",
                  f"xfp{k} vdd 0 vcp{k} vmidp{k} vlop{k} vhip{k} {sel['mid']} {sel['lo']} {sel['hi']} lpf"]
    return f"""* lpf leakage with the preset off
{corner.header}
{corner.cells}
vdd vdd 0 {corner.vdd}
xb vdd 0 0 ivco iota icp vmid vlo vhi bias
vforce vc 0 {points[0]:.5f}
xf vdd 0 vc vmid vlo vhi 0 0 0 lpf
{chr(10).join(pulls)}
.control
dc vforce {points[0]:.5f} {points[-1]:.5f} {points[1] - points[0]:.6f}
wrdata {data} i(vforce) {' '.join(f"i(vpull{k})" for k in range(len(TAPS)))}
.endc
.end
"""


def impedance_deck(corner, data, vtie):
    """Every select low; a 1 GOhm tie holds vctrl at the mid tap and an AC current drives it."""
    return f"""* lpf impedance at vctrl with the preset off
{corner.header}
{corner.cells}
vdd vdd 0 {corner.vdd}
xb vdd 0 0 ivco iota icp vmid vlo vhi bias
xf vdd 0 vc vmid vlo vhi 0 0 0 lpf
vtie tie 0 {vtie:.5f}
rtie tie vc 1g
iac 0 vc dc 0 ac 1
.ac dec 1 1e6 1e9
.control
run
wrdata {data} real(v(vc)) imag(v(vc))
.endc
.end
"""


def filter_fit(path):
    """R, C1 and C2 from the impedance at 1 MHz and 1 GHz, by the loop bench's own fit."""
    spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches/loop/loop.py")
    loop_bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loop_bench)
    freqs, (real, imag) = read_columns(path, 2)
    if len(freqs) != 4 or abs(freqs[0] - 1e6) > 1 or abs(freqs[-1] - 1e9) > 1e3:
        fail(f"{path}: impedance at {len(freqs)} frequencies from {freqs[0]:.3g} to {freqs[-1]:.3g} Hz, expected 1 MHz to 1 GHz in four decades")
    z = real + 1j * imag
    return loop_bench.filter_from_impedance((freqs[0], freqs[-1]), (z[0], z[-1]))


def main():
    started = time.monotonic()
    # yield the cores to the loop bench, whose serial chain sets sign-off's wall time
    os.nice(19)
    corner = Corner()
    print(f"lpf: corner {corner.name}, {corner.vdd:g} V, {corner.temp:g} C; bias and lpf from the schematics", flush=True)

    # settle each tap from both rails
    data = corner.dir / "settle.dat"
    cases, deck = settle_deck(corner, data)
    print(f"lpf: settling run, {len(cases)} cases over {T_STOP * 1e6:.0f} us", flush=True)
    ngspice(corner, deck, "settle")
    t, cols = read_columns(data, len(cases) + 3)
    unloaded = {tap: cols[len(cases) + i][-1] for i, tap in enumerate(TAPS)}
    for tap in TAPS:
        print(f"tap_{tap}_v = {unloaded[tap]:.4f}")
    worst = 0.0
    for k, (tap, start) in enumerate(cases):
        settle = settling_time(t, cols[k], unloaded[tap], SETTLE_BAND, T_EDGE)
        error = cols[k][-1] - unloaded[tap]
        if settle is None:
            fail(f"vctrl has not come within 1 mV of {tap} from {start} after {(T_STOP - T_EDGE) * 1e6:.0f} us "
                 f"(error {error * 1e3:.2f} mV)")
        worst = max(worst, settle)
        print(f"settle_{tap}_from_{start}_us = {settle * 1e6:.2f}")
        print(f"error_{tap}_from_{start}_mv = {error * 1e3:.3f}")
    print(f"settle_max_us = {worst * 1e6:.2f}")

    # measure the leakage with every select low, over the taps that bound the lock points
    data = corner.dir / "leak.dat"
    points = leak_points(unloaded["lo"], unloaded["hi"], LEAK_STEPS)
    ngspice(corner, leak_deck(corner, data, unloaded, points), "leak")
    sweep, cols = read_columns(data, 1 + len(TAPS))
    if len(sweep) < LEAK_STEPS or abs(sweep[0] - points[0]) > 1e-4 or abs(sweep[-1] - points[-1]) > 1e-3:
        fail(f"leakage sweep ran {sweep[0]:.4f} to {sweep[-1]:.4f} V in {len(sweep)} points, "
             f"expected {points[0]:.4f} to {points[-1]:.4f} V")
    # the source's current flows out of vctrl into the filter as a positive -i(vforce)
    leak = -cols[0]
    for volts, amps in zip(sweep, leak):
        print(f"lpf: leakage at {volts:.3f} V: {amps * 1e9:+.4f} nA")
    worst = worst_leak(leak)
    print(f"leak_worst_na = {worst * 1e9:.4f}")
    print(f"leak_max_na = {abs(worst) * 1e9:.4f}")

    # report each tap's source resistance through its switches
    for k, tap in enumerate(TAPS):
        pulled = cols[1 + k][0]
        if pulled <= 0:
            fail(f"pulling {tap} 100 mV low drew {pulled:.3e} A: a sign is wrong")
        print(f"tap_{tap}_pull_ua = {pulled * 1e6:.4f}")
        print(f"tap_{tap}_source_kohm = {PULL / pulled / 1e3:.2f}")

    # fit the filter from its impedance at the mid tap
    data = corner.dir / "impedance.dat"
    ngspice(corner, impedance_deck(corner, data, unloaded["mid"]), "impedance")
    r, c1, c2 = filter_fit(data)
    print(f"r_kohm = {r / 1e3:.3f}")
    print(f"c1_pf = {c1 * 1e12:.2f}")
    print(f"c2_pf = {c2 * 1e12:.3f}")
    print(f"zero_khz = {1 / (2 * np.pi * r * c1) / 1e3:.1f}")

    # report the bench's own time
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"core_minutes = {(children.ru_utime + children.ru_stime) / 60:.2f}")
    print(f"bench_minutes = {(time.monotonic() - started) / 60:.2f}")


if __name__ == "__main__":
    main()
