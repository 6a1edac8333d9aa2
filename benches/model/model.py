#!/usr/bin/env python3
# Huespan model bench

import argparse
import importlib.util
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
sys.path.insert(0, str(ROOT / "budget"))
sys.path.append(str(ROOT / "benches"))
import loop as budget_loop  # noqa: E402
import noise  # noqa: E402
import spectrum  # noqa: E402
import kit  # noqa: E402


def load_bench(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


loop_bench = load_bench("loop_bench", ROOT / "benches/loop/loop.py")
osc_bench = load_bench("osc_bench", ROOT / "benches/osc/osc.py")
interp_bench = load_bench("interp_bench", ROOT / "benches/interp/interp.py")

F_REF = 50e6
TRIM_SWEEP = 11                   # trim of the pump sweep; Icp scales as 10 + trim
RATIOS = list(range(8 * 256, 16 * 256 + 1, 32))   # 8 to 16 in eighths
RATIO_EMI = 16 * 256              # 800 MHz
RATIO_RESET = 4086                # RATIO at reset (798 MHz), where the logic's scenarios run
DRIFT_RESET = 123                 # DRIFT at reset; the calibration's margin is (DRIFT + 21) / 4096
DEPTH_CODE, HALF_PERIOD = 327, 794
RUNS_AT_ONCE = 3                  # ngspice runs at once for the blocks and the lock points
PATH_COUNT = 8                    # divider count of the path run
PATH_CODE = 16                    # code of the path run: index 0, 16 slices on ao
PATH_BAND = 13
# fb's delay from its edges after 14 ns: two or three at each corner, each within 0.2 ps of the next
PATH_STOP = 38e-9
PATH_FROM = 14e-9
PUSH_STEP = 0.05                  # vdd moved this far each way for the pushing
DRIFT_TEMPS = (-40, 27, 125)      # the osc bench's temperatures for the drift
PUMP_TRIMS = (0, 8, 16, 24, 31)   # trims of the pump's DC sweep; the calibration picks any of them
PUMP_POINTS = 61                  # pump shares written at vdd k / 60, the DC sweep's own points
# Ratios that may raise cal_err at a corner because the pending list names them; keep the two
# lists alike. None is named now.
PENDING_CAL_ERR = {}
SECOND_FILE_CORNERS = ("ss_hot",)  # the neighbour band at every ratio where the nearest misses
TB_COLD = ROOT / "build/model/tb_cold/tb_cold"
EDGE_TABLE = 3                    # the edge table's own sessions, beside the blocks from the start
FIT_RUNS = 3                      # ngspice runs at once of a fit-only run, which has no edge table
TAU_PRESET = 5.2e-6               # lpf bench, tt, schematic: taps settle to 1 mV in about 36 us
TB_BENCH = ROOT / "build/model/tb_bench/tb_bench"
JITTER_CORNERS = ("tt",)


def say(message):
    print(f"model: {message}", flush=True)


# taps of the bias block at the corner
def bias_taps(corner):
    vdd = corner.vdd
    cells = loop_bench.cells_text(corner, [])
    deck = f"""* huespan bias taps
{corner.header()}{cells}
vddc vddc 0 {vdd}
vpd pd 0 0
xbias vddc 0 pd ibn_vco ibn_ota icp_ref vmid vlo vhi bias
xring_in ibn_vco ibn_vco 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
.control
op
print v(vmid) v(vlo) v(vhi)
.endc
.end
"""
    text = loop_bench.ngspice(deck, corner.dir, "taps")
    return parse_taps(text)


def parse_taps(text):
    """vmid, vlo and vhi from ngspice's printed operating point."""
    found = {}
    for name in ("vmid", "vlo", "vhi"):
        hit = re.findall(rf"(?m)^\s*v\({name}\)\s*=\s*([-+0-9.eE]+)\s*$", text)
        if len(hit) != 1:
            sys.exit(f"model: the tap run printed {len(hit)} values of v({name})")
        found[name] = float(hit[0])
    if not 0 < found["vlo"] < found["vmid"] < found["vhi"]:
        sys.exit(f"model: taps out of order: {found}")
    return found["vmid"], found["vlo"], found["vhi"]


def quadratic(v, f, v_ref):
    """f0, kv and k2 of f = f0 + kv x + k2 x^2, x = v - v_ref, through three points."""
    v, f = np.asarray(v, float), np.asarray(f, float)
    if len(v) != 3 or len(set(v.tolist())) != 3 or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise ValueError("model: a band's line needs three distinct points of positive frequency")
    x = v - v_ref
    k2, kv, f0 = np.linalg.solve(np.vstack([x ** 2, x, np.ones(3)]).T, f)
    return float(f0), float(kv), float(k2)


def band_points(taps):
    """vctrl of every band's points: the three calibration taps, where the counts are taken, and
    the point halfway from vlo to vmid, since the curve bends between them and lock points lie
    there."""
    vlo, vmid, vhi = taps
    return [vlo, (vlo + vmid) / 2, vmid, vhi]


def ring_grid(vdd, taps):
    """vctrl of a band's whole curve: every band's points and each rail with the point halfway
    from it to the window, where the ring's curve bends."""
    vlo, vmid, vhi = taps
    return [0.0, vlo / 2, *band_points(taps), (vhi + vdd) / 2, vdd]


# Below the starving transistor's threshold the ring runs on its fixed current alone, so a band's
# lowest points can lie flat, and two runs there differ by a few hundredths of a per cent. A point
# that falls below an earlier one by less than this is taken at the earlier one's frequency.
FLAT = 1e-3


def band_curve(v, f):
    """A band's curve as lists, checked: finite, vctrl rising, frequency positive and never falling
    by FLAT or more. Returns the curve, made non-decreasing, and the number of points raised."""
    v, f = [float(x) for x in v], [float(x) for x in f]
    if len(v) != len(f) or len(v) < 2 or not all(math.isfinite(x) for x in v + f):
        raise ValueError(f"a curve needs two or more finite points, got {len(v)} and {len(f)}")
    if any(b <= a for a, b in zip(v, v[1:])):
        raise ValueError("the curve's vctrl does not rise")
    if f[0] <= 0 or f[-1] <= f[0]:
        raise ValueError("the band's frequency does not rise over its curve")
    raised, level = 0, f[0]
    for k in range(1, len(f)):
        if f[k] < level:
            if f[k] <= level * (1 - FLAT):
                raise ValueError(f"the band's frequency falls with vctrl at {v[k]:.3f} V: " +
                                 ", ".join(f"{x / 1e6:.2f}" for x in f) + " MHz")
            f[k] = level
            raised += 1
        level = f[k]
    return v, f, raised


def curve_at(v, f, at):
    """The curve straight between its points, held at its ends, as the model takes it."""
    return float(np.interp(at, v, f))


def local_gain(v, f, at):
    """Slope at vctrl of the parabola through the three curve points nearest it."""
    v, f = np.asarray(v, float), np.asarray(f, float)
    nearest = np.sort(np.argsort(np.abs(v - at), kind="stable")[:3])
    x, y = v[nearest], f[nearest]
    k2, k1, _ = np.linalg.solve(np.vstack([x ** 2, x, np.ones(3)]).T, y)
    return float(k1 + 2 * k2 * at)


def drift_shares(by_temp, t_ref=27):
    """A band's drift as a curve: its frequency at each measured temperature as a share of its
    frequency at t_ref."""
    temps = sorted(by_temp)
    if len(temps) < 3 or t_ref not in by_temp or any(not by_temp[t] > 0 for t in temps):
        raise ValueError(f"a drift curve needs three or more positive frequencies, one at {t_ref:g} C: {by_temp}")
    return {t: by_temp[t] / by_temp[t_ref] for t in temps}


def drift_share_at(shares, temp):
    """The drift curve straight between its temperatures, held at its ends, as the model takes it."""
    temps = sorted(shares)
    return float(np.interp(temp, temps, [shares[t] for t in temps]))


def drift_coefficient(by_temp, t_ref):
    """Signed drift a degree, as a share of the frequency at t_ref: the change from the coldest
    to the hottest point over their span."""
    temps = sorted(by_temp)
    if len(temps) < 2 or t_ref not in by_temp or any(not by_temp[t] > 0 for t in temps):
        raise ValueError(f"drift needs two or more positive frequencies, one at {t_ref:g} C: {by_temp}")
    return (by_temp[temps[-1]] - by_temp[temps[0]]) / (temps[-1] - temps[0]) / by_temp[t_ref]


def curve_point(corner, taps, band, vctrl):
    """A point of a band's curve at the corner's temperature. Points below vlo get a lower guess,
    since the ring slows toward 0 V."""
    p = {"band": band, "vctrl": vctrl, "use": "line"}
    if vctrl < taps[0]:
        p["guess"] = osc_bench.guess(band, corner) * max(0.6, vctrl / taps[0])
    return p


def ring_points(corner, taps):
    """The first ring points: every band at its points between the taps at the corner's
    temperature, every band at vmid at the drift's other temperatures, and the path's band at vmid
    with vdd moved both ways."""
    vmid = taps[1]
    points = [curve_point(corner, taps, b, v) for b in range(16) for v in band_points(taps)]
    points += [{"band": b, "vctrl": vmid, "temp": t, "use": "drift"} for b in range(16)
               for t in DRIFT_TEMPS if t != corner.temp]
    points += [{"band": PATH_BAND, "vctrl": vmid, "vdd": corner.vdd + s * PUSH_STEP, "use": "push"} for s in (-1, 1)]
    return points


def outer_points(corner, taps, bands, gains=None):
    """The rest of the whole curve, from each rail to the window, for the bands named, and the
    single outer points that gains names for other bands."""
    own = band_points(taps)
    outer = [v for v in ring_grid(corner.vdd, taps) if v not in own]
    wanted = {(b, v) for b in bands for v in outer} | {(b, v) for b, v in (gains or ())}
    return [curve_point(corner, taps, b, v) for b, v in sorted(wanted)]


def calibrated_band(at_taps, target, drift=DRIFT_RESET):
    """The band a calibration with exact counts ends in: the nearest at vmid, or the next band on
    the target's side when the nearest misses the window on that side only. at_taps holds each
    band's frequency at vlo, vmid and vhi."""
    margin = (drift + 21) / 4096
    band = min(range(16), key=lambda b: (abs(at_taps[b][1] - target), b))
    low_ok = at_taps[band][0] * (1 + margin) <= target
    high_ok = target <= at_taps[band][2] * (1 - margin)
    if low_ok and not high_ok and band < 15:
        return band + 1
    if high_ok and not low_ok and band > 0:
        return band - 1
    return band


def taps_table(points, taps):
    """Each band's frequencies at vlo, vmid and vhi from the first points."""
    at_taps = {}
    for b in range(16):
        found = {round(p["vctrl"], 9): p["f"] for p in points if p["band"] == b and p["use"] == "line"}
        if any(round(v, 9) not in found for v in taps):
            sys.exit(f"model: band {b} lacks a point at a tap")
        at_taps[b] = [found[round(v, 9)] for v in taps]
    return at_taps


def outer_bands(points, taps):
    """Bands whose whole curve the run reads, from the first points at the taps: those the
    calibration picks at the reset ratio and at 800 MHz, where the logic's scenarios take vctrl to
    the rails and the spread and jitter are judged. The other bands are read between the taps only."""
    at_taps = taps_table(points, taps)
    return sorted({calibrated_band(at_taps, code / 256 * F_REF) for code in (RATIO_RESET, RATIO_EMI)})


def gain_points(points, taps, vdd):
    """Outer points that a lock point's gain reads: at every ratio of RATIOS, the band the
    calibration picks and the vctrl where its curve between the taps meets the target, and of the
    three points of the whole curve nearest that vctrl (those local_gain takes) the ones outside
    every band's own points. Returns (band, vctrl) pairs."""
    at_taps, grid, own = taps_table(points, taps), ring_grid(vdd, taps), band_points(taps)
    wanted = set()
    for code in RATIOS:
        target = code / 256 * F_REF
        band = calibrated_band(at_taps, target)
        if not at_taps[band][0] <= target <= at_taps[band][2]:
            continue
        at = float(np.interp(target, at_taps[band], taps))
        nearest = np.argsort(np.abs(np.asarray(grid) - at), kind="stable")[:3]
        wanted |= {(band, grid[k]) for k in nearest if grid[k] not in own}
    return sorted(wanted)


def ring_pool(corner, points, tag="ring"):
    """The osc bench's ring sessions, the ring loaded as in the core, with the points queued fastest
    band first, the curve points ahead of the rest; the caller opens the sessions."""
    osc_corner = osc_bench.Corner(argparse.Namespace(corner=corner.name, vdd=corner.vdd, temp=corner.temp,
                                                     header=corner.header_file, workdir=str(corner.dir)))
    # size a point expected short from its neighbours: ss_hot's slow bands fall below the guess
    pool = osc_bench.Pool(osc_corner, tag, sized=True)
    ordered = sorted(points, key=lambda p: (-p["band"], -p["vctrl"]))
    pool.add([p for p in ordered if p["use"] == "line"], 0)
    pool.add([p for p in ordered if p["use"] != "line"], 1)
    return pool


def lock_pushing(corner, band, vctrl):
    """The ring's pushing at a lock point: its band and vctrl, vdd moved both ways, on one session."""
    points = [{"band": band, "vctrl": vctrl, "vdd": corner.vdd + s * PUSH_STEP, "use": "push"} for s in (-1, 1)]
    pool = ring_pool(corner, points, "push")
    try:
        pool.open(1)
        pool.wait(points)
        pool.close()
    except BaseException:
        pool.stop()
        raise
    say(f"pushing at the lock point: band {band} at {vctrl:.3f} V, {points[0]['f'] / 1e6:.2f} and "
        f"{points[1]['f'] / 1e6:.2f} MHz at vdd {points[0]['vdd']:.3f} and {points[1]['vdd']:.3f} V")
    return (points[1]["f"] - points[0]["f"]) / (points[1]["vdd"] - points[0]["vdd"])


def ring_table(points, temp, taps):
    """Each band's curve over vctrl at the corner's temperature (its own points between the taps,
    or the whole curve), its frequency at vmid at every drift temperature, and the pushing from the
    two vdd points."""
    vmid = taps[1]
    if any("f" not in p for p in points):
        sys.exit("model: a ring point has no frequency")
    push = sorted((p["vdd"], p["f"]) for p in points if p["use"] == "push")
    if len(push) != 2 or push[0][0] == push[1][0]:
        sys.exit("model: the pushing needs two ring points at different vdd")
    curves, drifts = {}, {}
    for b in range(16):
        line = sorted((p["vctrl"], p["f"]) for p in points if p["band"] == b and p["use"] == "line")
        have = {round(v, 9) for v, _ in line}
        if any(round(v, 9) not in have for v in band_points(taps)):
            sys.exit(f"model: band {b} lacks one of its points between the taps ({len(line)} curve points)")
        try:
            v, f, raised = band_curve([v for v, _ in line], [f for _, f in line])
        except ValueError as error:
            sys.exit(f"model: band {b}: {error}")
        curves[b] = (v, f)
        if raised:
            say(f"band {b}: {raised} curve points within {FLAT:.1%} below the one before, taken flat")
        drifts[b] = {p["temp"]: p["f"] for p in points if p["band"] == b and p["use"] == "drift"}
        at_vmid = [f for v, f in line if abs(v - vmid) < 1e-9]
        if len(drifts[b]) != len(DRIFT_TEMPS) - 1 or temp in drifts[b] or len(at_vmid) != 1:
            sys.exit(f"model: band {b} lacks a drift point")
        drifts[b][temp] = at_vmid[0]
    return curves, drifts, (push[1][1] - push[0][1]) / (push[1][0] - push[0][0])


# UP alone and DN alone into vctrl at every trim of PUMP_TRIMS, vctrl swept from rail to rail
def pump_curves(corner):
    vdd = corner.vdd
    cells = loop_bench.cells_text(corner, [])
    lines = []
    for j, trim in enumerate(PUMP_TRIMS):
        trims = " ".join(f"t{j}_{k}" for k in range(4, -1, -1))
        lines += [f"vt{j}_{k} t{j}_{k} 0 {bit * vdd:g}" for k, bit in zip(range(4, -1, -1), loop_bench.bits(trim, 5))]
        for side, (up, dn) in (("u", (1, 0)), ("d", (0, 1))):
            name = f"{side}{j}"
            lines += [f"xbias_{name} vddc 0 pd ibn_{name} iota_{name} icp_{name} vmid_{name} vlo_{name} vhi_{name} bias",
                      f"xring_{name} ibn_{name} ibn_{name} 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 ad=1.16 as=1.16 "
                      f"pd=8.58 ps=8.58",
                      f"vu_{name} up_{name} 0 {up * vdd:g}", f"vub_{name} upb_{name} 0 {(1 - up) * vdd:g}",
                      f"vd_{name} dn_{name} 0 {dn * vdd:g}", f"vdb_{name} dnb_{name} 0 {(1 - dn) * vdd:g}",
                      f"xcp_{name} vddc 0 up_{name} upb_{name} dn_{name} dnb_{name} {trims} icp_{name} iota_{name} "
                      f"out_{name} cp",
                      f"vh_{name} out_{name} vc 0"]
    probes = [f"i(vh_{side}{j})" for j in range(len(PUMP_TRIMS)) for side in "ud"]
    data = corner.dir / "pump_dc.dat"
    deck = f"""* huespan pump currents against vctrl
{corner.header()}{cells}
vddc vddc 0 {vdd}
vpd pd 0 0
vsweep vc 0 {vdd / 2:.4f}
{chr(10).join(lines)}
.control
dc vsweep 0 {vdd:.4f} {vdd / (PUMP_POINTS - 1):.6g}
wrdata {data} {' '.join(probes)}
.endc
.end
"""
    loop_bench.ngspice(deck, corner.dir, "pump_dc")
    t, v = loop_bench.read_wrdata(data, [f"{side}{j}" for j in range(len(PUMP_TRIMS)) for side in "ud"])
    # UP pushes into the sweep's node, DN pulls out of it
    return t, {trim: (v[f"u{j}"], -v[f"d{j}"]) for j, trim in enumerate(PUMP_TRIMS)}


def pump_shares(vctrl, currents, vmid, grid):
    """UP and DN at each grid point as shares of their current at vmid, every trim. Each must
    be positive at vmid and finite everywhere; a share below zero (current the wrong way near a
    rail) is taken as zero."""
    vctrl = np.asarray(vctrl, float)
    if len(vctrl) < 3 or np.any(np.diff(vctrl) <= 0) or not vctrl[0] <= vmid <= vctrl[-1]:
        raise ValueError("the pump sweep's vctrl must rise through vmid")
    shares = {}
    for trim, (up, dn) in currents.items():
        pair = []
        for side, current in (("UP", up), ("DN", dn)):
            current = np.asarray(current, float)
            if len(current) != len(vctrl) or not np.all(np.isfinite(current)):
                raise ValueError(f"trim {trim}: {side} has {len(current)} finite values, not {len(vctrl)}")
            middle = float(np.interp(vmid, vctrl, current))
            if not middle > 0:
                raise ValueError(f"trim {trim}: {side} is {middle:.3e} A at vmid")
            pair.append([max(0.0, float(np.interp(x, vctrl, current)) / middle) for x in grid])
        shares[trim] = tuple(pair)
    return shares


# The ring's fixed current reaches the copies' gates (gf) through the vco's low-pass. An AC current
# into ibn sees the diode's impedance Zd, and gf follows as Zd / (1 + s C (R + Zd)), so the pole of
# v(gf) against that current is the time constant with which the fixed current settles.
def bias_pole(corner, vmid):
    vdd = corner.vdd
    cells = loop_bench.cells_text(corner, [])
    band = " ".join(f"{bit * vdd:g}" for bit in loop_bench.bits(PATH_BAND, 4))
    phases = " ".join(f"ph{k}" for k in range(8))
    data = corner.dir / "bias_pole.dat"
    deck = f"""* huespan ring bias low-pass
{corner.header()}{cells}
vddc vddc 0 {vdd}
vpd pd 0 0
vhold vctrl 0 {vmid:.5f}
{chr(10).join(f"vb{k} b{k} 0 {level}" for k, level in zip(range(3, -1, -1), band.split()))}
xbias vddc 0 pd ibn_vco ibn_ota icp_ref vmid vlo vhi bias
xvco vddc 0 vctrl ibn_vco b3 b2 b1 b0 {phases} vco
iac 0 ibn_vco dc 0 ac 1
.ac dec 20 1e3 1e8
.control
run
wrdata {data} real(v(xvco.gf)) imag(v(xvco.gf))
.endc
.end
"""
    loop_bench.ngspice(deck, corner.dir, "bias_pole")
    rows = np.loadtxt(data)
    if rows.ndim != 2 or rows.shape[1] != 4 or len(rows) < 10:
        sys.exit(f"model: bias_pole: {rows.shape} values, expected a sweep of two columns")
    return single_pole(rows[:, 0], rows[:, 1] + 1j * rows[:, 3])


def single_pole(freqs, h):
    """The time constant of a response's first pole, from its -3 dB frequency against its value at
    the lowest frequency; the phase there must lie near -45 degrees."""
    freqs, h = np.asarray(freqs, float), np.asarray(h, complex)
    if not np.all(np.isfinite(h)) or np.any(np.diff(freqs) <= 0) or abs(h[0]) == 0:
        raise ValueError("the response needs rising frequencies and finite values")
    gain = np.abs(h / h[0])
    below = np.nonzero(gain < 1 / math.sqrt(2))[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError("the response never falls by 3 dB inside the sweep")
    k = below[0]
    x = np.log(freqs[k - 1 : k + 1])
    y = gain[k - 1 : k + 1]
    f3 = math.exp(x[0] + (1 / math.sqrt(2) - y[0]) * (x[1] - x[0]) / (y[1] - y[0]))
    phase = math.degrees(np.angle(np.interp(f3, freqs, h.real) + 1j * np.interp(f3, freqs, h.imag)) -
                         np.angle(h[0]))
    if not -55 < phase < -35:
        raise ValueError(f"the phase at the -3 dB point ({f3:.3g} Hz) is {phase:.1f} degrees, not near -45")
    return 1 / (2 * math.pi * f3)


# The path deck skips gmin stepping at ff_cold: both methods failed there before source stepping solved
# the operating point, 56 s against 9 s, with every fb, q and ph0 edge unchanged. At tt, where gmin
# stepping is quick, source stepping started the counter elsewhere (fb 0.68 ns later, the delay
# 0.07 ps apart), so the other corners keep it.
PATH_OP = ".option gminsteps=0\n"
PATH_OP_CORNERS = ("ff_cold",)


# fb's delay behind the ring, the core open with fixed codes
def path_run(corner, vmid):
    vdd = corner.vdd
    cells = loop_bench.cells_text(corner, [])
    core = (ROOT / "spice/huespan_core.sp").read_text()
    sel, tsel, slices = 0b00000011, 0, PATH_CODE
    code_bits = loop_bench.bits(sel, 8) + [tsel] + loop_bench.bits((1 << slices) - 1, 32)
    levels = {f"c_in{40 - k}": bit for k, bit in enumerate(code_bits)}
    levels.update(zip(loop_bench.bus("m", 4).split() + ["ms"], loop_bench.bits(PATH_COUNT, 5) + [0]))
    levels.update(zip(loop_bench.bus("band", 3).split(), loop_bench.bits(PATH_BAND, 4)))
    levels.update(zip(loop_bench.bus("trim", 4).split(), loop_bench.bits(TRIM_SWEEP, 5)))
    levels.update({"pfd_en": 0, "pre_mid": 0, "pre_lo": 0, "pre_hi": 0, "obuf_en": 1, "bias_pd": 0, "ref": 0})
    sources = "\n".join(f"v_{name} l_{name} 0 {bit * vdd}\nr_{name} l_{name} {name} 2k" for name, bit in levels.items())
    codes = " ".join(f"v(xcore.{name})" for name in loop_bench.CODE_NODES)
    data = corner.dir / "path.dat"
    deck = f"""* huespan divider path delay
{corner.header()}{cells}
vddc vddc 0 {vdd}
* logic levels through the standard cells' drive
{sources}
vhold vctrl 0 {vmid:.5f}
xcore vddc 0 ref clk_out vctrl {loop_bench.bus('m', 4)} ms {loop_bench.bus('c_in', 40)} {loop_bench.bus('band', 3)}
+ {loop_bench.bus('trim', 4)} pfd_en pre_mid pre_lo pre_hi obuf_en bias_pd huespan_core
cload clk_out 0 100f
{core}
{PATH_OP if corner.name in PATH_OP_CORNERS else ''}{loop_bench.solver_options()}.save v(xcore.fb) v(xcore.q) v(xcore.ph0) {codes}
.tran 20p {PATH_STOP:.4e} 0 {loop_bench.MAX_STEP}
.control
run
wrdata {data} v(xcore.fb) v(xcore.q) v(xcore.ph0) {codes}
.endc
.end
"""
    loop_bench.ngspice(deck, corner.dir, "path")
    t, v = loop_bench.read_wrdata(data, ["fb", "q", "ph0"] + loop_bench.CODE_NODES)
    return loop_bench.path_delay(t, v, vdd, PATH_FROM)


def write_edge_table(errors, out):
    """The model's table: a code and its error in steps a line, all 256 codes."""
    if len(errors) != 256 or not all(math.isfinite(e) for e in errors):
        sys.exit(f"model: an edge table needs 256 finite errors, got {len(errors)}")
    out.write_text("".join(f"{code} {error:.6f}\n" for code, error in enumerate(errors)))


def edge_table(corner, out):
    """Every code's edge error at 800 MHz, simulated at the corner without mismatch: div's register
    driven by the ring's phases, its output stage, psel and pi, as the model's code and error lines."""
    if corner.netlist_file:
        text = Path(corner.netlist_file).read_text()
    else:
        text = "\n".join((ROOT / "build" / f"{cell}.spice").read_text() for cell in interp_bench.CELLS)
    try:
        errors, inl, spacing, digests = interp_bench.model_edge_table(
            corner.header_file, text, corner.vdd, corner.dir / "edge_table", f"{corner.name}, no mismatch",
            sessions=EDGE_TABLE)
    except interp_bench.MeasureError as error:
        sys.exit(f"model: edge table: {error}")
    write_edge_table(errors, out)
    step = 1.25e-9 / 256
    say("divided phase spacing errors at 800 MHz: " + ", ".join(f"{e / step:+.3f}" for e in spacing) + " steps")
    for cell in interp_bench.CELLS:
        say(f"edge table netlist {cell}: sha256 {digests[cell]}")
    peak, code = interp_bench.worst(errors)
    print(f"edge_table_inl_steps = {abs(peak):.4f}")
    print(f"edge_table_worst_code = {code}")
    return dict(enumerate(errors))


def parse_figures(text, names):
    """name = value lines; every name asked for must appear exactly once."""
    found = {}
    for name in names:
        hit = re.findall(rf"(?m)^{name} = (\S+)\s*$", text)
        if len(hit) != 1:
            raise ValueError(f"model: {name} printed {len(hit)} times")
        try:
            found[name] = float(hit[0])
        except ValueError:
            raise ValueError(f"model: {name} = {hit[0]} is not a number") from None
    return found


def tb_run(corner, params, table, tag, extra):
    if not TB_BENCH.exists():
        sys.exit(f"model: {TB_BENCH.relative_to(ROOT)} is missing: run make first")
    done = subprocess.run([str(TB_BENCH), f"+params={params}", f"+table={table}", "+verilator+quiet", *extra],
                          stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, timeout=900)
    (corner.dir / f"tb_{tag}.log").write_text(done.stdout + done.stderr)
    return done


def lock_point(corner, params, table, code):
    done = tb_run(corner, params, table, f"lock_{code}", ["+mode=lock", f"+ratio={code}"])
    names = ["ratio_code", "band", "trim", "locked", "cal_err", "vctrl_v", "failures"]
    try:
        found = parse_figures(done.stdout, names)
    except ValueError as error:
        sys.exit(f"{error} in the lock run at ratio {code} (exit {done.returncode}); see tb_lock_{code}.log")
    if done.returncode != 0 and found["failures"] == 0:
        sys.exit(f"model: the lock run at ratio {code} stopped (exit {done.returncode}); see tb_lock_{code}.log")
    if int(found["ratio_code"]) != code:
        sys.exit(f"model: the lock run at ratio {code} reports ratio {found['ratio_code']:.0f}")
    return found


def lock_loop(point, fit):
    """The loop at one lock point: the band's local gain at its vctrl, the trim's pump gain."""
    band, trim = int(point["band"]), int(point["trim"])
    kvco = local_gain(*fit["curves"][band], point["vctrl_v"])
    icp = fit["icp_unit"] * (10 + trim)
    return budget_loop.Loop(icp=icp, r=fit["r"], c1=fit["c1"], c2=fit["c2"], kvco=kvco, n=point["ratio_code"] / 256,
                            delay=fit["path_delay"], pump_gain=icp / (2 * math.pi))


def judge_lock_points(points, excused):
    """Split the lock runs: those that locked cleanly, those refused with a cal_err at a ratio
    the pending list names, and every other one, which fails the bench."""
    judged, refused, failed = [], [], []
    for p in points:
        ratio = p["ratio_code"] / 256
        if p["locked"] == 1 and p["cal_err"] == 0 and p["failures"] == 0:
            judged.append(p)
        elif p["cal_err"] == 1 and p["locked"] == 0 and p["failures"] == 0 and \
                any(abs(ratio - r) < 1e-9 for r in excused):
            refused.append(p)
        else:
            failed.append(p)
    return judged, refused, failed


def write_params(path, corner, fit):
    """The model's parameter file. Each band's curve is written on its own points; the curves are
    measured at the corner's temperature and written referred to 27 C through each band's drift
    curve, as the model takes them."""
    values = {
        "f_ref": F_REF, "vdd": corner.vdd, "vdd_nominal": corner.vdd, "temp": corner.temp,
        "tap_mid": fit["vmid"] / corner.vdd, "tap_lo": fit["vlo"] / corner.vdd, "tap_hi": fit["vhi"] / corner.vdd,
        "t_reset": fit["t_reset"], "icp_unit": fit["icp_unit"], "mismatch": fit["mismatch"], "i_leak": 0.0,
        "r": fit["r"], "c1": fit["c1"], "c2": fit["c2"], "tau_preset": TAU_PRESET, "tau_bias": fit["tau_bias"],
        "vco_vref": fit["vmid"], "vco_push": fit["pushing"], "path_delay": fit["path_delay"],
    }
    lines = [f"# fitted by the model bench at {corner.name} ({corner.vdd:g} V, {corner.temp:g} C), schematic\n"]
    lines += [f"{key} = {value:.9g}\n" for key, value in values.items()]
    temps = sorted(fit["drift_curve"][0])
    lines.append(f"drift_points = {len(temps)}\n")
    lines += [f"drift_t_{k} = {t:.9g}\n" for k, t in enumerate(temps)]
    for band, (v, f) in sorted(fit["curves"].items()):
        shares = fit["drift_curve"][band]
        if sorted(shares) != temps:
            sys.exit(f"model: band {band}'s drift temperatures are not band 0's")
        scale = drift_share_at(shares, corner.temp)
        lines.append(f"vco_points_{band} = {len(v)}\n")
        lines += [f"vco_v_{band}_{k} = {x:.9g}\n" for k, x in enumerate(v)]
        lines += [f"vco_f_{band}_{k} = {x / scale:.9g}\n" for k, x in enumerate(f)]
        lines += [f"vco_drift_{band}_{k} = {shares[t]:.9g}\n" for k, t in enumerate(temps)]
    grid, shares = fit["pump_grid"], fit["pump_shares"]
    lines += [f"cp_points = {len(grid)}\n", f"cp_trims = {len(shares)}\n"]
    lines += [f"cp_v_{k} = {v:.9g}\n" for k, v in enumerate(grid)]
    for j, trim in enumerate(sorted(shares)):
        up, dn = shares[trim]
        lines.append(f"cp_trim_{j} = {trim}\n")
        lines += [f"cp_up_{j}_{k} = {x:.6f}\n" for k, x in enumerate(up)]
        lines += [f"cp_dn_{j}_{k} = {x:.6f}\n" for k, x in enumerate(dn)]
    path.write_text("".join(lines))


def emi(corner, params, table):
    """Spread on against off at 800 MHz, four modulation periods, through budget/spectrum.py."""
    edges = {}
    for state in (1, 0):
        path = corner.dir / f"edges_{'on' if state else 'off'}.txt"
        path.unlink(missing_ok=True)
        done = tb_run(corner, params, table, f"spread_{state}",
                      ["+mode=spread", f"+ratio={RATIO_EMI}", f"+spread={state}", f"+edges={path}", "+periods=4"])
        try:
            found = parse_figures(done.stdout, ["edges", "failures"])
        except ValueError as error:
            sys.exit(f"{error} in the spread run (spread {state}, exit {done.returncode})")
        if done.returncode != 0 or found["failures"] != 0:
            sys.exit(f"model: the spread run (spread {state}) failed {found['failures']:.0f} checks; "
                     f"see tb_spread_{state}.log")
        edges[state] = spectrum.read_edges(path)
        say(f"spread {'on' if state else 'off'}: {len(edges[state])} output edges")
    period = 2 * HALF_PERIOD / F_REF
    return spectrum.emi_reduction_db(edges[1], edges[0], period=period)


def taps_in(rings, points, blocks):
    """Wait for the ring points, or stop at once when the blocks' run fails before them."""
    done, failed = threading.Event(), []

    def wait():
        try:
            rings.wait(points)
        except BaseException as error:
            failed.append(error)
        done.set()

    threading.Thread(target=wait, daemon=True).start()
    while not done.wait(1):
        if blocks.done():
            blocks.result()
    if failed:
        raise failed[0]


def measure_blocks(corner, taps, after=None):
    """The rings, the pump, the filter and the divider path on RUNS_AT_ONCE ngspice runs. One run
    takes the path deck, then the pump's gain, the filter and the pump's DC sweep, and then becomes
    a ring session like the others. The whole curves of the bands that outer_bands names join the
    ring queue once every band's taps are in. Returns the ring curves, drift points and pushing,
    the pump, the filter, the path delay, the pump's currents and the ring bias's time constant."""
    vmid = taps[1]
    points = ring_points(corner, taps)
    first = [p for p in points if p["use"] == "line"]
    rings = ring_pool(corner, points)
    opening = threading.Lock()
    closing = []

    def join_rings():
        with opening:
            if rings.pending() and not closing:
                rings.open(1)

    def blocks():
        delay = path_run(corner, vmid)
        try:
            tau_bias = bias_pole(corner, vmid)
        except ValueError as error:
            sys.exit(f"model: ring bias low-pass: {error}")
        found = (loop_bench.pump_sweep(corner, TRIM_SWEEP, vmid), loop_bench.filter_fit(corner, vmid), delay,
                 pump_curves(corner), tau_bias)
        join_rings()
        return found

    # once the edge table's run ends, it becomes a ring session too
    def join_after():
        if after.exception() is None:
            join_rings()

    if after is not None:
        after.add_done_callback(lambda _: threading.Thread(target=join_after, daemon=True).start())
    try:
        with ThreadPoolExecutor(RUNS_AT_ONCE) as threads:
            jobs = [threads.submit(blocks)] + [threads.submit(join_rings) for _ in range(RUNS_AT_ONCE - 1)]

            # add the whole curves once the taps are in, while the drift points still run
            taps_in(rings, first, jobs[0])
            bands = outer_bands(first, taps)
            gains = [(b, v) for b, v in gain_points(first, taps, corner.vdd) if b not in bands]
            outer = outer_points(corner, taps, bands, gains)
            rings.add(sorted(outer, key=lambda p: (-p["band"], -p["vctrl"])), 0)
            points = points + outer
            say(f"{corner.name}: whole curves for band {', '.join(map(str, bands))}; for the lock points' gain " +
                (", ".join(f"band {b} at {v:.3f} V" for b, v in gains) if gains else "no other point") +
                f"; their points between the taps alone for the rest; {len(points)} ring points")
            found = jobs[0].result()
            for job in jobs[1:]:
                job.result()
        rings.wait(points)
        with opening:
            closing.append(True)
        rings.close()
    except BaseException:
        with opening:
            closing.append(True)
        rings.stop()
        raise
    return ring_table(points, corner.temp, taps), found


def jitter(corner, loop, pushing, point, decks):
    """The jitter budget at this corner (estimates from .noise and charge kicks), from the noise
    decks this run made at the 800 MHz lock point, shaped by the loop there, with the pushing
    measured at that point. Each source's density goes to noise/phase_noise.txt."""
    work = corner.dir / "noise"
    gains = decks.result()
    print(f"ring_gain_vbp_mhz_per_v = {gains['vbp'] / 1e6:.1f}")
    print(f"ring_gain_vbn_mhz_per_v = {gains['vbn'] / 1e6:.1f}")
    used = noise.netlists_used(work)
    grid, found = noise.budget(work, loop, pushing, point)
    total, parts = 0.0, {}
    for name, psd in found.items():
        part = noise.jitter_seconds(grid, psd)
        parts[name] = part
        total += part ** 2
        print(f"jitter_ps_{re.sub(r'[^a-z]+', '_', name.lower()).strip('_')} = {part * 1e12:.2f}")
    shape = budget_loop.figures(loop)
    notes = {"run": f"model bench at {corner.name}, schematic", "folder": str(corner.dir),
             "netlists": ", ".join(f"{block} {stamp}" for block, stamp in sorted(used.items())),
             "point": f"band {point.band}, trim {point.trim}, vctrl {point.vctrl:.3f} V",
             "loop": f"fitted at the lock point, -3 dB {shape['bandwidth_hz'] / 1e6:.3f} MHz, peaking "
                     f"{shape['peaking_db']:.2f} dB, Kvco {loop.kvco / 1e6:.1f} MHz/V",
             "pushing_mhz_per_v": f"{pushing / 1e6:.1f}",
             "supply_noise": f"{noise.SUPPLY_NOISE * 1e9:.0f} nV/rtHz white, assumed",
             "jitter_ps": f"{math.sqrt(total) * 1e12:.2f}"}
    notes.update({f"jitter_ps[{name}]": f"{part * 1e12:.2f}" for name, part in parts.items()})
    noise.write_densities(work / "phase_noise.txt", grid, found, noise.reference_psd(loop, grid), notes)
    say(f"phase noise by source written to {work / 'phase_noise.txt'}")
    return math.sqrt(total)


def parse_scenarios(text):
    """Failed checks and finished scenarios from the logic's scenario bench."""
    counts = re.findall(r"(?m)^cold: (\d+) failures\s*$", text)
    if len(counts) != 1:
        raise ValueError(f"the scenario run printed {len(counts)} failure counts")
    return int(counts[0]), len(re.findall(r"(?m)^cold: scenario done: ", text))


def scenarios(corner, params):
    """The logic's scenarios around this run's fit; at the corners named, also the neighbour band
    at every ratio where the nearest misses."""
    if not TB_COLD.exists():
        sys.exit(f"model: {TB_COLD.relative_to(ROOT)} is missing: run make first")
    extra = [f"+second={params}"] if corner.name in SECOND_FILE_CORNERS else []
    done = subprocess.run([str(TB_COLD), f"+params={params}", "+verilator+quiet", *extra],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=1800)
    (corner.dir / "scenarios.log").write_text(done.stdout)
    try:
        failures, ran = parse_scenarios(done.stdout)
    except ValueError as error:
        sys.exit(f"model: {error} (exit {done.returncode}); see scenarios.log")
    if done.returncode != 0 and failures == 0:
        sys.exit(f"model: the scenario run stopped (exit {done.returncode}); see scenarios.log")
    return failures, ran


def passive_corner(name):
    """The res and cap corners that the specification's corner table gives a corner, nom where it
    names none."""
    row = kit.corner_row(name)
    return row["res"], row["cap"]


def write_header(corner):
    """Outside sign-off (the logic bench's own fit): the corner's models as sign-off includes them,
    with the res and cap corners of the specification's corner table, and a start-up file with its
    settings."""
    res, cap = passive_corner(corner.name)
    text = kit.model_header(corner.process, corner.temp, res, cap, vdd=corner.vdd, seed=1, title=corner.process)
    header = corner.dir / "header.spice"
    header.write_text(text)
    start = corner.dir / "spice"
    start.mkdir(exist_ok=True)
    (start / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                                      f"set ngbehavior=hsa\nset xtrtol={loop_bench.TRTOL}\n")
    os.environ["SPICE_USERINIT_DIR"] = str(start)
    return str(header)


def fit_blocks(corner, taps, after=None):
    """Every block measured at the corner and the model's parameters fitted from them."""
    vlo, vmid, vhi = taps
    (curves, drift_points, pushing), (pump, (r, c1, c2), delay, (sweep_v, currents), tau_bias) = \
        measure_blocks(corner, taps, after)
    gain, charge0, reset_width = pump
    fit = {"vmid": vmid, "vlo": vlo, "vhi": vhi, "icp_unit": gain / (10 + TRIM_SWEEP), "t_reset": reset_width,
           "gain": gain, "charge0": charge0, "mismatch": charge0 / (gain * reset_width), "r": r, "c1": c1, "c2": c2,
           "path_delay": delay, "pushing": pushing, "tau_bias": tau_bias, "curves": curves,
           "drift_points": drift_points, "drift": {}, "drift_curve": {}}
    for band in range(16):
        try:
            fit["drift"][band] = drift_coefficient(drift_points[band], corner.temp)
            fit["drift_curve"][band] = drift_shares(drift_points[band])
        except ValueError as error:
            sys.exit(f"model: band {band}: {error}")
    fit["pump_grid"] = [corner.vdd * k / (PUMP_POINTS - 1) for k in range(PUMP_POINTS)]
    try:
        fit["pump_shares"] = pump_shares(sweep_v, currents, vmid, fit["pump_grid"])
    except ValueError as error:
        sys.exit(f"model: pump DC sweep: {error}")
    fit["pump_currents"] = (sweep_v, currents)
    return fit


def take_out_table_error(fit, errors):
    """The path run's code carries its own table error: take it out where the table was simulated."""
    fit["path_delay"] -= errors[PATH_CODE] * (1 / curve_at(*fit["curves"][PATH_BAND], fit["vmid"])) / 256


def report_fit(corner, fit):
    """The fitted blocks, every band's curve and drift, and the pump's window."""
    vmid = fit["vmid"]
    say("ring curves, MHz at vctrl in V")
    for band, (v, f) in fit["curves"].items():
        temps = fit["drift_points"][band]
        shares = fit["drift_curve"][band]
        say(f"band {band:2d}: " + " ".join(f"{x / 1e6:.1f}@{y:.3f}" for x, y in zip(f, v)) + "; at vmid " +
            ", ".join(f"{temps[t] / 1e6:.1f} at {t:g} C" for t in sorted(temps)) + "; drift " +
            ", ".join(f"{(shares[t] - 1) * 100:+.2f} %" for t in sorted(shares)) + " of 27 C" +
            f", line {fit['drift'][band] * 1e6:+.1f} ppm/C")
    # the curve's bend: each inner point against the line through its neighbours
    bend = max(abs(f[k] - curve_at([v[k - 1], v[k + 1]], [f[k - 1], f[k + 1]], v[k])) / f[k]
               for v, f in fit["curves"].values() for k in range(1, len(v) - 1))
    worst = max(range(16), key=lambda b: abs(fit["drift"][b]))
    d = max(osc_bench.measure.drift(fit["drift_points"][b]) for b in range(16))
    for trim, (up, dn) in sorted(fit["pump_shares"].items()):
        inside = [x for x, u, w in zip(fit["pump_grid"], up, dn) if 0.9 <= u <= 1.1 and 0.95 <= w <= 1.05]
        say(f"pump at trim {trim}: UP within 10 % and DN within 5 % of their vmid current on the grid from "
            f"{min(inside, default=math.nan):.3f} to {max(inside, default=math.nan):.3f} V; at 0 V UP {up[0]:.3f}, "
            f"DN {dn[0]:.3f}, at vdd UP {up[-1]:.3f}, DN {dn[-1]:.3f} of vmid")
    print(f"pump_gain_ua = {fit['gain'] * 1e6:.2f}")
    print(f"icp_unit_ua = {fit['icp_unit'] * 1e6:.3f}")
    print(f"reset_pulse_ps = {fit['t_reset'] * 1e12:.0f}")
    print(f"pump_balance_ps = {-fit['charge0'] / fit['gain'] * 1e12:.1f}")
    print(f"r_kohm = {fit['r'] / 1e3:.3f}")
    print(f"c1_pf = {fit['c1'] * 1e12:.2f}")
    print(f"c2_pf = {fit['c2'] * 1e12:.3f}")
    print(f"path_delay_ps = {fit['path_delay'] * 1e12:.1f}")
    print(f"bias_tau_us = {fit['tau_bias'] * 1e6:.3f}")
    print(f"vmid_v = {vmid:.4f}")
    print(f"pushing_mhz_per_v = {fit['pushing'] / 1e6:.0f}")
    counts = [len(v) for v, _ in fit["curves"].values()]
    print(f"ring_points_per_band = {min(counts)}")
    whole = len(ring_grid(corner.vdd, (fit["vlo"], vmid, fit["vhi"])))
    print(f"ring_whole_curves = {sum(n == whole for n in counts)}")
    print(f"ring_points = {sum(counts) + sum(len(t) - 1 for t in fit['drift_points'].values()) + 2}")
    print(f"ring_bend_max_pct = {bend * 100:.3f}")
    print(f"drift_worst_ppm_per_c = {fit['drift'][worst] * 1e6:+.1f}")
    print(f"drift_worst_band = {worst}")
    print(f"drift_max_pct = {d * 100:.2f}")
    print(f"drift_code = {math.ceil(d * 4096)}")
    say(f"pump gain from a phase-offset sweep at trim {TRIM_SWEEP}; UP and DN against vctrl from a DC sweep at "
        f"trims {', '.join(map(str, PUMP_TRIMS))}; filter from its impedance; ring bias low-pass from an AC current "
        f"into ibn at band {PATH_BAND}; path delay from the core open at "
        f"count {PATH_COUNT}, code {PATH_CODE}, band {PATH_BAND}; rings from the osc bench's decks, every band at "
        f"vlo, halfway to vmid, vmid and vhi, {max(counts)} points from 0 V to vdd for the bands the calibration picks at ratio "
        f"{RATIO_RESET / 256:g} and {RATIO_EMI / 256:g}, and vmid at {', '.join(map(str, DRIFT_TEMPS))} C as each "
        f"band's drift curve; drift_max_pct as the osc bench takes d, over every band; every block a schematic "
        f"at {corner.name}")


def main():
    parser = argparse.ArgumentParser(description="every block measured at the corner, the model fitted and run")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--process", default="tt")
    parser.add_argument("--vdd", default="1.8")
    parser.add_argument("--temp", default="27")
    parser.add_argument("--workdir", default="build/model_bench")
    parser.add_argument("--fit-only", metavar="PARAMS",
                        help="measure the blocks, write the fitted parameters here and stop (no edge table, noise, "
                             "lock points or scenarios)")
    args = parser.parse_args()
    # Yield the cores to the loop bench, but not to the interpolator's samples: sign-off starts
    # this bench after them, and its fitted curves (about 48 core-minutes) then set the wall time.
    os.nice(5)
    corner = loop_bench.Corner(args)
    if not corner.header_file:
        if not args.fit_only:
            sys.exit("model: run under signoff (signoff sim signoff/huespan.toml model --corner tt)")
        corner.header_file = write_header(corner)
        say(f"{corner.name}: res and cap corners {', '.join(passive_corner(corner.name))}, outside sign-off")
    began = time.time()

    # fit only: the logic bench's plant
    if args.fit_only:
        global RUNS_AT_ONCE
        RUNS_AT_ONCE = FIT_RUNS
        vmid, vlo, vhi = bias_taps(corner)
        taps = (vlo, vmid, vhi)
        say(f"{corner.name}: taps {taps[0]:.4f}, {taps[1]:.4f}, {taps[2]:.4f} V")
        fit = fit_blocks(corner, taps)
        write_params(Path(args.fit_only), corner, fit)
        report_fit(corner, fit)
        say(f"path delay includes code {PATH_CODE}'s own interpolator error: no edge table in a fit-only run")
        say(f"parameters written to {args.fit_only}")
        print(f"core_minutes = {osc_bench.child_minutes(resource.getrusage(resource.RUSAGE_CHILDREN)):.2f}")
        print(f"bench_minutes = {(time.time() - began) / 60:.2f}")
        return

    table_file = corner.dir / "edge_table.txt"
    with ThreadPoolExecutor(1) as background:
        # start the edge table beside the blocks, since it needs nothing from them
        table_job = background.submit(edge_table, corner, table_file)

        # measure: taps, then the divider path, pump, filter and rings
        vmid, vlo, vhi = bias_taps(corner)
        taps = (vlo, vmid, vhi)
        say(f"{corner.name}: taps {taps[0]:.4f}, {taps[1]:.4f}, {taps[2]:.4f} V")
        fit = fit_blocks(corner, taps, table_job)
        say(f"{corner.name}: blocks measured in {(time.time() - began) / 60:.1f} min")
        take_out_table_error(fit, table_job.result())
    say(f"{corner.name}: edge table and blocks done in {(time.time() - began) / 60:.1f} min")
    params = corner.dir / "model.params"
    write_params(params, corner, fit)
    report_fit(corner, fit)

    # lock at 800 MHz first where jitter is judged: the noise decks run at that point beside the rest
    first, decks, pushed, noise_pool = None, None, None, ThreadPoolExecutor(2)
    if corner.name in JITTER_CORNERS:
        first = lock_point(corner, params, table_file, RATIO_EMI)
        if first["locked"] != 1 or first["cal_err"] != 0 or first["failures"] != 0:
            sys.exit("model: no lock at 800 MHz for the jitter budget")
        point = noise.LockPoint(int(first["band"]), int(first["trim"]), first["vctrl_v"], fit["t_reset"],
                                -fit["charge0"] / fit["gain"])
        say(f"noise decks at band {point.band}, trim {point.trim}, vctrl {point.vctrl:.3f} V, reset pulse "
            f"{fit['t_reset'] * 1e12:.0f} ps, static phase error {point.static_error * 1e12:.1f} ps")
        decks = noise_pool.submit(noise.run_all, corner.dir / "noise", point, workers=RUNS_AT_ONCE)
        pushed = noise_pool.submit(lock_pushing, corner, point.band, point.vctrl)

    # lock at every eighth of the ratio range around the logic, the scenarios beside them
    with ThreadPoolExecutor(1) as beside:
        scenario_job = beside.submit(scenarios, corner, params)
        with ThreadPoolExecutor(RUNS_AT_ONCE) as pool:
            points = list(pool.map(lambda code: first if first and code == RATIO_EMI
                                   else lock_point(corner, params, table_file, code), RATIOS))
        scenario_failures, scenarios_run = scenario_job.result()
    for p in points:
        say(f"ratio {p['ratio_code'] / 256:.3f}: band {p['band']:.0f}, trim {p['trim']:.0f}, vctrl "
            f"{p['vctrl_v']:.3f} V, locked {p['locked']:.0f}, cal_err {p['cal_err']:.0f}, "
            f"{p['failures']:.0f} failed checks")
    excused = PENDING_CAL_ERR.get(corner.name, ())
    locked, refused, failed = judge_lock_points(points, excused)
    cal_err = [p["ratio_code"] / 256 for p in points if p["cal_err"] == 1]
    say(f"{corner.name}: calibration refused (cal_err) at ratio " +
        (", ".join(f"{r:.3f}" for r in cal_err) if cal_err else "none"))
    say(f"{corner.name}: cal_err the pending list names here: " +
        (", ".join(f"{r:.3f}" for r in excused) if excused else "none"))
    for p in failed:
        say(f"FAIL ratio {p['ratio_code'] / 256:.3f}: neither a clean lock nor a cal_err the pending list names")
    print(f"lock_points = {len(points)}")
    print(f"lock_points_judged = {len(locked)}")
    print(f"lock_points_refused_pending = {len(refused)}")
    print(f"lock_points_failed = {len(failed)}")
    print(f"cal_err_ratios = {len(cal_err)}")
    print(f"bands_used = {len(set(int(p['band']) for p in locked))}")
    if not locked:
        sys.exit("model: no ratio locked")

    loops = [lock_loop(p, fit) for p in locked]
    worst = budget_loop.worst(loops)
    for key, label in (("bw_min", "least bandwidth"), ("bw_max", "greatest bandwidth"),
                       ("peaking_max", "greatest peaking")):
        p = locked[worst[f"{key}_at"]]
        say(f"{label} at ratio {p['ratio_code'] / 256:.3f}, band {p['band']:.0f}, trim {p['trim']:.0f}")
    print(f"bw_min_mhz = {worst['bw_min_hz'] / 1e6:.3f}")
    print(f"bw_max_mhz = {worst['bw_max_hz'] / 1e6:.3f}")
    print(f"peaking_max_db = {worst['peaking_max_db']:.3f}")

    # spread at 800 MHz with the interpolator's edge table
    reduction = emi(corner, params, table_file)
    say(f"edge table simulated in this run at {corner.name}, 800 MHz, schematic, no mismatch: div's register "
        "and output stage, psel and pi")
    print(f"ideal_triangle_db = {spectrum.ideal_triangle_db():.2f}")
    print(f"emi_reduction_db = {reduction:.2f}")

    # jitter at 800 MHz (estimate)
    if corner.name in JITTER_CORNERS:
        at_800 = [p for p in locked if p["ratio_code"] == RATIO_EMI]
        if not at_800:
            sys.exit("model: no lock at 800 MHz for the jitter budget")
        loop = lock_loop(at_800[0], fit)
        pushing = pushed.result()
        print(f"pushing_lock_mhz_per_v = {pushing / 1e6:.0f}")
        seconds = jitter(corner, loop, pushing, point, decks)
        say("jitter: estimate from .noise of the pump, bias and ring and charge kicks on the ring, shaped by "
            "the loop at the 800 MHz lock point")
        print(f"jitter_ps = {seconds * 1e12:.2f}")
    else:
        say(f"jitter: the row names the typical corner; not run at {corner.name}")

    noise_pool.shutdown()

    # the logic's scenarios around this fit
    say(f"scenarios around the fit at {corner.name}" +
        (", with the neighbour band at every ratio where the nearest misses" if corner.name in SECOND_FILE_CORNERS
         else "") + "; see scenarios.log")
    print(f"scenarios_run = {scenarios_run}")
    print(f"scenario_failures = {scenario_failures}")
    print(f"core_minutes = {osc_bench.child_minutes(resource.getrusage(resource.RUSAGE_CHILDREN)):.2f}")
    print(f"bench_minutes = {(time.time() - began) / 60:.2f}")
    if failed:
        sys.exit(f"model: {len(failed)} lock points neither locked cleanly nor raised a cal_err the pending list names")


if __name__ == "__main__":
    main()
