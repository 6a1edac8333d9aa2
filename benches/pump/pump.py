#!/usr/bin/env python3
# Pump ripple, reference spur and trim linearity

import math
import os
import re
import resource
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "osc"))
import measure as osc_measure  # noqa: E402

F_REF = 50e6
T_REF = 1 / F_REF
RATIO = 15 * 256 + 246                    # frequency word in 1/256
TARGET = RATIO / 256 * F_REF              # 798.05 MHz
LOGIC = ROOT / "rtl" / "huespan_logic.sv"
EDGE = 100e-12                            # clock source edges, before the kit inverters
FIRST_EDGE = 5e-9
CYCLES = 4                                # reference cycles a pump run
JUDGED = (1, 3)                           # cycles whose net charge and ripple are judged
PUMP_STOP = FIRST_EDGE + JUDGED[1] * T_REF + 2e-9   # just past the reference edge that ends them
SWEEP_PS = [[-300, 0, 300], [-100, 100]]  # two decks, run side by side
SEARCH_ROUNDS = 3
SEARCH_SPREAD = 5e-12                     # the first round's pair lies this far either side of its estimate
RING_FROM = 6e-9                          # the period still drifts about 0.3 % from here on
RING_STOP = 18e-9
RING_STEP = 0.05
SPREAD_BANDS = (11, 15)                   # bands near 798 MHz at the corners, so the guess is close
RUNS_AT_ONCE = 3
WINDOW_SWEEP = (0.05, 0.005)              # vctrl from 50 mV off each rail, in 5 mV steps
FIXED_UNITS = 10                          # the sequencer's (10 + trim) units of pump current
TRIM_CODES = 32


# shared measurement helpers

def fail(message):
    print(f"pump: {message}", file=sys.stderr)
    sys.exit(1)


def read_columns(path, names, least=3, ordered=True):
    """ngspice wrdata: a time or sweep column before each vector. Rows appended from several
    operating points are not ordered by their first column."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: {error}")
    if data.shape[1] != 2 * len(names) or len(data) < least:
        raise ValueError(f"{path} holds {data.shape}, expected {2 * len(names)} columns")
    if not np.all(np.isfinite(data)) or (ordered and np.any(np.diff(data[:, 0]) < 0)):
        raise ValueError(f"{path}: not a finite, ordered trace")
    return data[:, 0], {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


def crossings(t, v, level, rising=True):
    """Times at which v crosses level, interpolated; rising or falling only."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    above = v >= level
    index = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def integral(t, y, t0, t1):
    """Trapezoidal integral of y over [t0, t1], the ends interpolated."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    if t0 < t[0] or t1 > t[-1] or t1 <= t0:
        raise ValueError(f"window {t0:.4e}..{t1:.4e} lies outside the trace {t[0]:.4e}..{t[-1]:.4e}")
    inside = (t > t0) & (t < t1)
    ts = np.concatenate(([t0], t[inside], [t1]))
    ys = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return float(np.sum((ys[1:] + ys[:-1]) * np.diff(ts)) / 2)


def tone_phasor(t, v, f, t0, periods):
    """Complex peak amplitude of v's component at f over whole periods from t0, after the
    straight line through the window's ends (the drift) is taken out."""
    t1 = t0 + periods / f
    if periods < 1 or t0 < t[0] or t1 > t[-1]:
        raise ValueError("the window needs whole periods inside the trace")
    grid = np.linspace(t0, t1, 2000 * periods + 1)
    w = np.interp(grid, t, v)
    w = w - (w[0] + (w[-1] - w[0]) * (grid - t0) / (t1 - t0))
    return complex(2 * np.trapezoid(w * np.exp(-2j * np.pi * f * grid), grid) / (t1 - t0))


def tone_amplitude(t, v, f, t0, periods):
    return abs(tone_phasor(t, v, f, t0, periods))


def at_zero(q_low, q_high, low, high):
    """Linear interpolation of a quantity (number or phasor) to zero net charge between two
    runs whose charges bracket zero."""
    if not (q_low < 0 < q_high or q_high < 0 < q_low):
        raise ValueError("the two charges do not bracket zero")
    return (q_high * low - q_low * high) / (q_high - q_low)


def zero_crossing(x, y):
    """x where y, linear between neighbouring points, first changes sign; x sorted ascending."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if len(x) < 2 or len(x) != len(y) or np.any(np.diff(x) <= 0) or not np.all(np.isfinite(y)):
        raise ValueError("need at least two points, x ascending and y finite")
    for k in range(len(x) - 1):
        if y[k] == 0:
            return float(x[k])
        if y[k] * y[k + 1] < 0:
            return float(x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))
    if y[-1] == 0:
        return float(x[-1])
    raise ValueError("y does not change sign")


def extrapolated_zero(x, y, reach=0.4 * T_REF):
    """x where the least-squares line through the points crosses zero, within reach of zero."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    k = slope(x, y)
    if k == 0:
        raise ValueError("the points are flat")
    zero = float(np.mean(x) - np.mean(y) / k)
    if abs(zero) > reach:
        raise ValueError(f"the line crosses zero at {zero * 1e12:.0f} ps, beyond {reach * 1e12:.0f} ps")
    return zero


def slope(x, y):
    """Least-squares slope of y against x."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if len(x) < 2 or len(x) != len(y) or np.ptp(x) == 0 or not np.all(np.isfinite(y)):
        raise ValueError("need two or more distinct, finite points")
    return float(np.polyfit(x, y, 1)[0])


def spur_dbc(kvco, v1, fref):
    """Narrow-band FM sideband: beta = Kvco V1 / fref, spur = 20 log10(beta / 2)."""
    if kvco <= 0 or v1 <= 0 or fref <= 0:
        raise ValueError("Kvco, V1 and fref must be positive")
    return 20 * math.log10(kvco * v1 / fref / 2)


def trim_codes(levels, vdd):
    """Each row's trim code from the levels of trim4..trim0 (MSB first), read at vdd / 2."""
    levels = np.asarray(levels, float)
    if levels.ndim != 2 or levels.shape[1] != 5 or not np.all(np.isfinite(levels)):
        raise ValueError("need five finite trim levels a row")
    if np.any(np.abs(levels - vdd / 2) < 0.4 * vdd):
        raise ValueError("a trim level lies between the rails")
    return [int(sum(int(v > vdd / 2) << (4 - k) for k, v in enumerate(row))) for row in levels]


def trim_linearity(codes, up, dn):
    """UP and DN current at every trim code against the code's share of its own unit, the unit
    being code 0's current over the fixed units. Returns each code's errors in per cent of its
    share, and the worst as (per cent, code, side)."""
    codes = [int(c) for c in codes]
    up, dn = np.asarray(up, float), np.asarray(dn, float)
    if sorted(codes) != list(range(TRIM_CODES)) or len(up) != TRIM_CODES or len(dn) != TRIM_CODES:
        raise ValueError(f"need every trim code 0..{TRIM_CODES - 1} once, with an UP and a DN current each")
    if not (np.all(np.isfinite(up)) and np.all(np.isfinite(dn)) and np.all(up > 0) and np.all(dn > 0)):
        raise ValueError("every UP and DN current must be finite and positive")
    errors, worst = {}, (-1.0, None, None)
    for side, current in (("up", up), ("dn", dn)):
        unit = current[codes.index(0)] / FIXED_UNITS
        for code, value in zip(codes, current):
            share = (FIXED_UNITS + code) * unit
            error = (value - share) / share * 100
            errors[(code, side)] = error
            if abs(error) > worst[0]:
                worst = (abs(error), code, side)
    return errors, worst


# corner, cells and ngspice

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
        self.dir = Path(os.environ.get("SIGNOFF_DIR", "/tmp/pump-bench")).resolve()
        self.dir.mkdir(parents=True, exist_ok=True)
        self.ports = {m.group(1).lower(): m.group(2).split() for m in
                      re.finditer(r"(?im)^\s*\.subckt\s+(\S+)((?:[ \t]+[^\s=]+(?=\s|$))*)", self.cells)}
        for block in ("bias", "pfd", "cp", "lpf", "vco", "div", "obuf"):
            if block not in self.ports:
                fail(f"no subcircuit {block} in {netlist}")

    def inst(self, name, cell, nets):
        """An instance line with its ports joined by name; a port not named gets its own node."""
        return f"{name} " + " ".join(nets.get(p, f"{name}_{p}") for p in self.ports[cell]) + f" {cell}"

    def resistor_line(self):
        """The filter's R exactly as the lpf netlist draws it, between nodes ra and 0."""
        body = re.search(r"(?ims)^\s*\.subckt\s+lpf\s.*?^\s*\.ends", self.cells).group(0)
        line = re.search(r"(?im)^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__res_high_po\S*.*)$", body)
        if not line:
            fail("no res_high_po in the lpf netlist")
        return f"xrfilter ra 0 0 {line.group(5)}"


# every thread's runs share RUNS_AT_ONCE slots
SLOTS = threading.BoundedSemaphore(RUNS_AT_ONCE)


def ngspice(corner, deck, name):
    if "SPICE_USERINIT_DIR" not in os.environ:
        (corner.dir / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset xtrtol=7\n")
    path = corner.dir / f"{name}.sp"
    path.write_text(deck)
    log = corner.dir / f"{name}.log"
    with SLOTS:
        done = subprocess.run(["ngspice", "-b", "-o", str(log), str(path)], cwd=corner.dir,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    text = log.read_text(errors="replace") if log.exists() else ""
    if done.returncode != 0 or re.search(r"^\s*Error|simulation aborted|timestep too small|cannot open|"
                                         r"failed to|singular matrix", text, re.I | re.M):
        fail(f"ngspice failed in {name}; see {log}")
    return text


def run_all(jobs):
    with ThreadPoolExecutor(RUNS_AT_ONCE) as pool:
        return [f.result() for f in [pool.submit(job) for job in jobs]]


def bits(value, width):
    return [(value >> i) & 1 for i in range(width - 1, -1, -1)]


DRIVER = """
* clock driver: a kit inverter, 1/0.15 n and 2/0.15 p
.subckt clkdrv vdd vss a y
xn y a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends clkdrv
"""


def clock_pwl(vdd, delay):
    """Source for a kit inverter: falls at each reference edge plus delay, so its output rises there."""
    points = [(0.0, vdd)]
    for k in range(CYCLES):
        fall = FIRST_EDGE + k * T_REF + delay
        rise = fall + T_REF / 2
        points += [(fall, vdd), (fall + EDGE, 0.0), (rise, 0.0), (rise + EDGE, vdd)]
    return "pwl(" + " ".join(f"{t:.12e} {v:g}" for t, v in points) + ")"


# ring frequency, loaded as in the core, loop open

def ring_frequency(corner, band, vctrl):
    vdd = corner.vdd
    tag = f"ring_b{band}_{vctrl:.3f}"
    ph = {f"ph{k}": f"ph{k}" for k in range(8)}
    levels = dict(zip([f"band{k}" for k in range(3, -1, -1)], bits(band, 4)))
    levels.update(zip([f"m{k}" for k in range(4, -1, -1)], bits(16, 5)))
    levels.update(ms=0, tsel=0)
    # hold the idle pump's trim low: vctrl is a source here, so the trim cannot reach the ring
    levels.update(zip([f"trim{k}" for k in range(4, -1, -1)], bits(0, 5)))
    sources = "\n".join(f"v{n} {n} 0 {b * vdd:g}" for n, b in levels.items())
    common = dict(vdd="vddc", vss="0", vctrl="vctrl", **{n: n for n in levels})
    lines = [corner.inst("xbias", "bias", dict(common, pd="0", ibn_vco="ibn_vco", ibn_ota="ibn_ota", icp_ref="icp_ref",
                                               vlo="vlo", vhi="vhi")),
             corner.inst("xcp", "cp", dict(common, up="0", upb="vddc", dn="0", dnb="vddc", icp_ref="icp_ref",
                                           ibn_ota="ibn_ota")),
             corner.inst("xvco", "vco", dict(common, ibn="ibn_vco", **ph)),
             corner.inst("xdiv", "div", dict(common, **ph)),
             corner.inst("xobuf", "obuf", dict(common, **{"in": "ph0"}, en="vddc", clk_out="clk_out"))]
    lines += [corner.inst(f"xload{k}", "obuf", dict(common, **{"in": f"ph{k}"}, en="0")) for k in range(1, 8)]
    data = corner.dir / f"{tag}.dat"
    deck = f"""* pump bench: ring frequency
{corner.header}
{corner.cells}
vddc vddc 0 {vdd}
vctl vctrl 0 {vctrl}
{sources}
{chr(10).join(lines)}
cload clk_out 0 100f
.option method=trap klu trtol=7
.save v(ph0) v(vlo) v(vhi)
.tran 20p {RING_STOP:.4e} 0 25p
.control
run
wrdata {data} v(ph0) v(vlo) v(vhi)
.endc
.end
"""
    ngspice(corner, deck, tag)
    t, v = read_columns(data, ["ph0", "vlo", "vhi"])
    edges = crossings(t, v["ph0"], vdd / 2)
    edges = edges[edges > RING_FROM]
    if len(edges) < 4:
        fail(f"{tag}: the ring gave {len(edges)} edges after {RING_FROM * 1e9:.0f} ns")
    return (len(edges) - 1) / (edges[-1] - edges[0]), float(v["vlo"][-1]), float(v["vhi"][-1])


def lock_point(corner, vmid):
    """Band whose frequency at vmid is nearest the target, its gain, the lock point and the
    bias block's vlo and vhi taps."""
    seen, taps = {}, []

    def measure(points):
        points = [p for p in points if p not in seen]
        for p, (f, v_lo, v_hi) in zip(points, run_all([lambda p=p: ring_frequency(corner, *p) for p in points])):
            seen[p] = f
            taps.append((v_lo, v_hi))
            print(f"pump: band {p[0]} at {p[1]:.3f} V: {f / 1e6:.1f} MHz", flush=True)

    low, high = SPREAD_BANDS
    measure([(low, vmid), (high, vmid)])
    step = (1 / seen[(high, vmid)] - 1 / seen[(low, vmid)]) / (high - low)
    if step >= 0:
        fail("the ring's frequency does not rise with the band code")

    def guess(band):
        return 1 / (1 / seen[(high, vmid)] + (band - high) * step)

    def toward(band):
        return round(vmid + (RING_STEP if guess(band) <= TARGET else -RING_STEP), 3)

    # run the guessed band at vmid and one step towards the target, and its neighbour if a slot is free
    band = min(15, max(0, round(high + (1 / TARGET - 1 / seen[(high, vmid)]) / step)))
    v1 = toward(band)
    other = min(15, max(0, band + (1 if guess(band) < TARGET else -1)))
    wanted = [p for p in [(band, vmid), (band, v1), (other, vmid)] if p not in seen]
    measure(wanted[:RUNS_AT_ONCE])

    # settle the nearer of the two bands, and its gain on the target's side
    f0 = seen[(band, vmid)]
    other = band + (1 if f0 < TARGET else -1)
    if 0 <= other <= 15 and abs(f0 - TARGET) >= 0.35 * abs(guess(other) - guess(band)):
        v_other = toward(other)
        if (other, vmid) not in seen:
            measure([(other, vmid), (other, v_other)])
        # the neighbour's second point is needed only where the neighbour is nearer
        if abs(seen[(other, vmid)] - TARGET) < abs(f0 - TARGET):
            measure([(other, v_other)])
            band, v1, f0 = other, v_other, seen[(other, vmid)]
    if (band, v1) not in seen:
        measure([(band, v1)])
    kvco = (seen[(band, v1)] - f0) / (v1 - vmid)
    if kvco <= 0:
        fail(f"ring gain is not positive at band {band}")
    return band, kvco, vmid + (TARGET - f0) / kvco, (min(vmid, v1), max(vmid, v1)), taps[0]


# pump trim as the sequencer's calibration picks it

def logic_parameter(text, name):
    """An integer parameter's default in the logic's top module."""
    found = re.search(rf"(?m)^\s*parameter\s+int\s+{name}\s*=\s*(\d+)\s*,?\s*$", text)
    if not found:
        raise ValueError(f"no integer parameter {name} in the logic")
    return int(found.group(1))


def count_ratio(ratio):
    """The integer ratio the calibration counts with, in 1/256: the word rounded, inside 8..16."""
    rounded = (ratio >> 8) + ((ratio >> 7) & 1)
    return min(16, max(8, rounded)) << 8


def calibration_trim(kvco, v_lo, v_hi, ratio, count_length, trim_product):
    """The trim the sequencer keeps: (10 + trim) x span x N_count nearest ratio x TrimProduct,
    in its integers, the span of the counts at vlo and vhi taken from the gain at the lock point.
    Returns the trim and the span."""
    if kvco <= 0 or v_hi <= v_lo or ratio <= 0 or count_length <= 0 or trim_product <= 0:
        raise ValueError("the gain, the tap span, the ratio and the logic's parameters must be positive")
    n_count = count_ratio(ratio)
    span = round(kvco * (v_hi - v_lo) * count_length / (n_count / 256 * F_REF))
    gain = span * n_count
    target = ratio * (trim_product * count_length // 1024)
    errors = [abs(gain * (10 + trim) - target) for trim in range(32)]
    return errors.index(min(errors)), span


# pump runs: bias, pfd, cp and lpf as transistors at the lock point

def pump_deck(corner, offsets, vlock, trim, band=None):
    vdd = corner.vdd
    lines, ics, probes = [], [], []
    trims = dict(zip([f"trim{k}" for k in range(4, -1, -1)], [f"t{k}" for k in range(4, -1, -1)]))
    for k, offset in enumerate(offsets):
        n = dict(vdd="vdd", vss="0", pd="0", ibn_vco=f"ivco{k}", ibn_ota=f"iota{k}", icp_ref=f"icp{k}",
                 vmid=f"vmid{k}", vlo=f"vlo{k}", vhi=f"vhi{k}", ref=f"ref{k}", fb=f"fb{k}", en="vdd",
                 up=f"up{k}", upb=f"upb{k}", dn=f"dn{k}", dnb=f"dnb{k}", pre_mid="0", pre_lo="0", pre_hi="0", **trims)
        lines += [f"vf{k} f{k} 0 {clock_pwl(vdd, offset)}",
                  f"xdr{k} vdd 0 r ref{k} clkdrv",
                  f"xdf{k} vdd 0 f{k} fb{k} clkdrv",
                  corner.inst(f"xb{k}", "bias", n),
                  corner.inst(f"xp{k}", "pfd", n),
                  corner.inst(f"xc{k}", "cp", dict(n, vctrl=f"cpo{k}")),
                  f"vm{k} cpo{k} vc{k} 0",
                  corner.inst(f"xl{k}", "lpf", dict(n, vctrl=f"vc{k}"))]
        if band is not None:
            levels = dict(zip([f"band{j}" for j in range(3, -1, -1)], [f"b{j}" for j in range(3, -1, -1)]))
            lines.append(corner.inst(f"xv{k}", "vco", dict(n, vctrl=f"vc{k}", ibn=f"ivco{k}", **levels)))
        ics.append(f".ic v(vc{k})={vlock:.5f} v(xl{k}.nc)={vlock:.5f}")
        probes += [f"v(ref{k})", f"v(fb{k})", f"i(vm{k})", f"v(vc{k})"]
    sources = [f"vt{k} t{k} 0 {b * vdd:g}" for k, b in zip(range(4, -1, -1), bits(trim, 5))]
    if band is not None:
        sources += [f"vb{k} b{k} 0 {b * vdd:g}" for k, b in zip(range(3, -1, -1), bits(band, 4))]
    return probes, f"""* pump bench: pfd, cp, lpf and bias at the lock point
{corner.header}
{corner.cells}
{DRIVER}
vdd vdd 0 {vdd}
vr r 0 {clock_pwl(vdd, 0.0)}
{chr(10).join(sources)}
{chr(10).join(lines)}
{chr(10).join(ics)}
.option method=trap klu trtol=7
.tran 5p {PUMP_STOP:.4e} 0 50p
"""


def pump_run(corner, offsets, vlock, trim, tag, band=None):
    """Each copy's fb offset at the pfd (ps), its net charge a cycle (C) and its vctrl trace."""
    probes, deck = pump_deck(corner, offsets, vlock, trim, band)
    data = corner.dir / f"{tag}.dat"
    deck += f".control\nrun\nwrdata {data} {' '.join(probes)}\n.endc\n.end\n"
    ngspice(corner, deck, tag)
    t, v = read_columns(data, probes)
    out = []
    for k in range(len(offsets)):
        ref = crossings(t, v[f"v(ref{k})"], corner.vdd / 2)
        fb = crossings(t, v[f"v(fb{k})"], corner.vdd / 2)
        if len(ref) < JUDGED[1] + 1 or len(fb) < JUDGED[1]:
            fail(f"{tag}: copy {k} has {len(ref)} ref and {len(fb)} fb edges")
        offset = float(np.mean(fb[JUDGED[0]:JUDGED[1]] - ref[JUDGED[0]:JUDGED[1]]))
        start = ref[JUDGED[0]] - T_REF / 4
        charge = integral(t, v[f"i(vm{k})"], start, start + (JUDGED[1] - JUDGED[0]) * T_REF)
        out.append((offset, charge / (JUDGED[1] - JUDGED[0]), t, v[f"v(vc{k})"], start))
    return out


def dc_pump(corner, vlock, trim):
    """UP alone and DN alone into vctrl, held at the lock point and swept across the rails, the
    filter's R, and both currents at every trim code with vctrl at vmid. Returns the currents at
    the lock point, R, the compliance window and the trim's linearity."""
    vdd = corner.vdd
    point, sweep, codes = corner.dir / "dc_lock.dat", corner.dir / "dc_sweep.dat", corner.dir / "dc_trim.dat"
    trims = dict(zip([f"trim{k}" for k in range(4, -1, -1)], [f"t{k}" for k in range(4, -1, -1)]))
    lines = []
    for k, (up, dn) in enumerate([(1, 0), (0, 1)]):
        n = dict(vdd="vdd", vss="0", pd="0", ibn_ota=f"iota{k}", icp_ref=f"icp{k}", **trims)
        lines += [corner.inst(f"xb{k}", "bias", n),
                  corner.inst(f"xc{k}", "cp", dict(n, up=f"u{k}", upb=f"ub{k}", dn=f"d{k}", dnb=f"db{k}",
                                                   vctrl=f"vc{k}")),
                  f"vu{k} u{k} 0 {up * vdd:g}", f"vub{k} ub{k} 0 {(1 - up) * vdd:g}",
                  f"vd{k} d{k} 0 {dn * vdd:g}", f"vdb{k} db{k} 0 {(1 - dn) * vdd:g}",
                  f"vh{k} vc{k} vc 0"]
    sources = [f"vt{k} t{k} 0 {b * vdd:g}" for k, b in zip(range(4, -1, -1), bits(trim, 5))]
    trim_steps = [f"alter vsweep dc = {vdd / 2:.5f}", "set appendwrite"]
    for code in range(TRIM_CODES):
        trim_steps += [f"alter vt{k} dc = {b * vdd:g}" for k, b in zip(range(4, -1, -1), bits(code, 5))]
        trim_steps += ["op", f"wrdata {codes} v(t4) v(t3) v(t2) v(t1) v(t0) i(vh0) i(vh1)"]
    deck = f"""* pump bench: pump currents, compliance window, filter resistance and trim linearity
{corner.header}
{corner.cells}
vdd vdd 0 {vdd}
vsweep vc 0 {vlock:.5f}
{chr(10).join(sources)}
{chr(10).join(lines)}
{corner.resistor_line()}
vra ra 0 0.1
.control
op
wrdata {point} i(vh0) i(vh1) i(vra)
dc vsweep {WINDOW_SWEEP[0]:g} {vdd - WINDOW_SWEEP[0]:.3f} {WINDOW_SWEEP[1]:g}
wrdata {sweep} i(vh0) i(vh1)
{chr(10).join(trim_steps)}
.endc
.end
"""
    ngspice(corner, deck, "dc")
    _, row = read_columns(point, ["up", "dn", "r"], least=1)
    # UP pushes into the source's + node, DN pulls out of it
    up, dn, resistance = row["up"][0], -row["dn"][0], 0.1 / -row["r"][0]
    if up <= 0 or dn <= 0 or resistance <= 0:
        fail(f"dc: UP {up:.3e} A, DN {dn:.3e} A, R {resistance:.3e} Ohm: a sign is wrong")
    # a pump that fails the window rules still has a spur to report, so go on without a window
    vctrl, currents = read_columns(sweep, ["up", "dn"])
    try:
        window = osc_measure.window(list(vctrl), list(currents["up"]), list(-currents["dn"]), vdd / 2)
    except osc_measure.MeasureError as error:
        print(f"pump: no compliance window around {vdd / 2:.3f} V: {error}", flush=True)
        window = None

    # read every trim code's currents at vmid, the code from the trim nodes themselves
    names = ["t4", "t3", "t2", "t1", "t0", "up", "dn"]
    try:
        _, rows = read_columns(codes, names, least=TRIM_CODES, ordered=False)
        applied = trim_codes(np.column_stack([rows[n] for n in names[:5]]), vdd)
        linearity = trim_linearity(applied, rows["up"], -rows["dn"])
    except ValueError as error:
        fail(f"dc: trim linearity: {error}")
    return up, dn, resistance, window, linearity


def main():
    started = time.monotonic()
    # yield the cores to the loop bench, whose serial chain sets sign-off's wall time
    os.nice(19)
    corner = Corner()
    vdd = corner.vdd
    print(f"pump: corner {corner.name}, {vdd:g} V, {corner.temp:g} C; bias, pfd, cp, lpf, vco, div and obuf "
          f"from their schematics", flush=True)

    # find the lock point and the ring's gain there
    band, kvco, vlock, span, (v_lo, v_hi) = lock_point(corner, vdd / 2)
    print(f"pump: band {band}, lock point {vlock:.4f} V, gain over {span[0]:.3f}..{span[1]:.3f} V", flush=True)

    # pick the trim as the calibration would at this lock point
    try:
        logic = LOGIC.read_text()
        count_length, trim_product = logic_parameter(logic, "CountLength"), logic_parameter(logic, "TrimProduct")
        trim, count_span = calibration_trim(kvco, v_lo, v_hi, RATIO, count_length, trim_product)
    except (OSError, ValueError) as error:
        fail(f"no trim: {error}")
    print(f"pump: taps {v_lo:.4f} and {v_hi:.4f} V, count span {count_span} over {count_length} cycles: "
          f"trim {trim}, Icp {10 + trim} units", flush=True)

    # sweep the phase offset
    applied = [p * 1e-12 for part in SWEEP_PS for p in part]
    parts = run_all([lambda part=part, k=k: pump_run(corner, [p * 1e-12 for p in part], vlock, trim, f"sweep{k}")
                     for k, part in enumerate(SWEEP_PS)])
    sweep = parts[0] + parts[1]
    order = np.argsort(applied)
    offsets = [sweep[k][0] for k in order]
    charges = [sweep[k][1] for k in order]
    for offset, charge in zip(offsets, charges):
        print(f"pump: fb {offset * 1e12:+8.1f} ps after ref: {charge * 1e15:+8.3f} fC a cycle", flush=True)
    gain = slope(offsets, charges)          # C per s of offset, that is A per cycle's share of T
    if gain <= 0:
        fail("net charge does not rise as fb falls later: the pump's sign is wrong")
    try:
        delay = zero_crossing([applied[k] for k in order], charges)
    except ValueError:
        # a balance beyond the sweep: start the search where the sweep's line crosses zero
        delay = extrapolated_zero([applied[k] for k in order], charges)
        print(f"pump: net charge keeps its sign over the sweep; the search starts at {delay * 1e12:+.1f} ps, "
              f"where the sweep's line crosses zero", flush=True)

    # take the pump's DC currents beside the search
    beside = ThreadPoolExecutor(1)
    currents = beside.submit(dc_pump, corner, vlock, trim)

    # bracket zero net charge with the ring loading vctrl, two runs a round; vctrl's waveform
    # is linear in the offset, so the offset and the ripple phasor are interpolated to zero charge
    delays = [delay - SEARCH_SPREAD, delay + SEARCH_SPREAD]
    for search in range(1, SEARCH_ROUNDS + 1):
        runs = run_all([lambda d=d, k=k: pump_run(corner, [d], vlock, trim, f"search{search}_{k}", band)[0]
                        for k, d in enumerate(delays)])
        for run in runs:
            print(f"pump: search {search}: fb {run[0] * 1e12:+.2f} ps after ref: {run[1] * 1e15:+.4f} fC a cycle",
                  flush=True)
        (off_a, q_a, t_a, v_a, start), (off_b, q_b, t_b, v_b, _) = runs
        if q_a * q_b < 0:
            break
        # a pair that missed: the charge's scatter from run to run can exceed its change over the
        # pair, so the next pair lies twice as far apart
        zero = float(np.mean([d - run[1] / gain for d, run in zip(delays, runs)]))
        spread = SEARCH_SPREAD * 2 ** search
        delays = [zero - spread, zero + spread]
    else:
        fail(f"no pair of runs bracketed zero net charge in {SEARCH_ROUNDS} rounds")
    up, dn, resistance, window, (trim_errors, trim_worst) = currents.result()
    beside.shutdown()
    offset = at_zero(q_a, q_b, off_a, off_b)
    phasors = [tone_phasor(t, v, F_REF, start, JUDGED[1] - JUDGED[0]) for t, v in ((t_a, v_a), (t_b, v_b))]
    v1 = abs(at_zero(q_a, q_b, *phasors))

    # report the ripple and the spur
    spur = spur_dbc(kvco, v1, F_REF)
    icp = (up + dn) / 2
    print("pump: figures from the schematics at this corner; supply ideal and quiet (no ripple assumed)")
    print(f"band = {band}")
    print(f"trim = {trim}")
    print(f"vctrl_lock_v = {vlock:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"static_offset_ps = {offset * 1e12:.2f}")
    print(f"charge_early_fc = {q_a * 1e15:.4f}")
    print(f"charge_late_fc = {q_b * 1e15:.4f}")
    print(f"ripple_v1_early_mv = {abs(phasors[0]) * 1e3:.4f}")
    print(f"ripple_v1_late_mv = {abs(phasors[1]) * 1e3:.4f}")
    print(f"pump_gain_ua_per_rad = {gain / (2 * math.pi) * 1e6:.3f}")
    print(f"icp_up_ua = {up * 1e6:.3f}")
    print(f"icp_dn_ua = {dn * 1e6:.3f}")
    print(f"mismatch_pct = {(up - dn) / icp * 100:.3f}")
    print(f"r_filter_kohm = {resistance / 1e3:.4f}")
    print(f"icp_r_v = {icp * resistance:.4f}")
    print(f"window_found = {int(window is not None)}")
    if window is not None:
        print(f"window_lo_v = {window[0]:.3f}")
        print(f"window_hi_v = {window[1]:.3f}")
    for code in range(TRIM_CODES):
        print(f"pump: trim {code:2d} at {vdd / 2:.3f} V: UP {trim_errors[(code, 'up')]:+.3f} %, "
              f"DN {trim_errors[(code, 'dn')]:+.3f} % off (10 + trim) units")
    print(f"pump: the trim's worst code is {trim_worst[1]}, on {trim_worst[2].upper()}")
    print(f"trim_error_max_pct = {trim_worst[0]:.3f}")
    print(f"trim_error_worst_code = {trim_worst[1]}")
    print(f"ripple_v1_mv = {v1 * 1e3:.4f}")
    print(f"supply_ripple_mv = 0")
    print(f"ref_spur_dbc = {spur:.2f}")

    # report the bench's own time
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"core_minutes = {(children.ru_utime + children.ru_stime) / 60:.2f}")
    print(f"bench_minutes = {(time.monotonic() - started) / 60:.2f}")


if __name__ == "__main__":
    main()
