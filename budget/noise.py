#!/usr/bin/env python3
# Huespan jitter budget

import argparse
import hashlib
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop as loopmodel  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECKS = Path(__file__).resolve().parent / "decks"
BOLTZMANN = 1.380649e-23

F_OUT = 800e6
N_OUT = 16
BAND = (10e3, 25e6)

# ring nodes whose noise the budget weights, and the ring-side gates each one drives; the bias
# devices that set the other node (the nmos copy and its diode) keep their own gates
OFFSET_NODES = {"vbp": ("XMPH_", "XMLH_", "XMU"), "vbn": ("XMNF_", "XMLF_")}
OFFSET_STEP = 0.02
OFFSET_RUNS = {f"{node}_{side}": (node, sign * OFFSET_STEP) for node in OFFSET_NODES
               for side, sign in (("low", -1), ("high", 1))}
# the standalone budget also finds Kvco and the pushing the same way
SUPPLY_STEP = 0.05
STANDALONE_RUNS = {"vctrl_low": ("vctrl", -OFFSET_STEP), "vctrl_high": ("vctrl", OFFSET_STEP),
                   "vdd_low": ("vdd", -SUPPLY_STEP), "vdd_high": ("vdd", SUPPLY_STEP)}
RING_FROM = 20e-9
# assumed, not measured: white supply noise on the ring's vdd, and the reference's phase noise
SUPPLY_NOISE = 100e-9
REFERENCE_FLOOR_DBC = -150.0

# charge kicks
KICK_CHARGE = 2e-15
KICK_WIDTH = 10e-12
KICKS = 20
KICK_SPACING = 5 + 1 / KICKS
KICK_START = 35e-9
RING_PERIOD_GUESS = 1 / 794e6
GUARD_CYCLES = 2

# nodes kicked and the device whose noise enters there (one each a stage, 8 stages)
KICK_NODES = {
    "header": "ph_a1",
    "footer": "nf_a1",
    "latch_header": "lh_a1",
    "latch_footer": "lf_a1",
}
STAGES = 8

CORNER_FILES = [
    "continuous/parameters_fet_{fet}.spice", "continuous/parameters_res_{res}.spice",
    "continuous/parameters_cap_{cap}.spice", "continuous/models_global.spice",
    "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
    "continuous/models_resistors.spice", "continuous/models_capacitors.spice", "corners/{fet}.spice",
    "corners/{fet}/specialized_cells.spice", "rescap/res_{rescap}__cap_{capcap}.spice",
    "rescap/res_{rescap}__cap_{capcap}__lin.spice",
]


# write the corner header
def header_text():
    """Signoff's header when it runs the script, otherwise the kit's tt corner as signoff loads
    it (nominal res and cap, 27 C, 1.8 V)."""
    if os.environ.get("SIGNOFF_HEADER"):
        return Path(os.environ["SIGNOFF_HEADER"]).read_text()
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("noise: PDK_ROOT is not set and no SIGNOFF_HEADER was given")
    base = Path(pdk) / "sky130A/libs.tech/combined"
    lines = ["* tt", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in CORNER_FILES:
        path = base / name.format(fet="tt", res="nom", cap="nom", rescap="typical", capcap="typical")
        if not path.exists():
            sys.exit(f"noise: kit file missing: {path}")
        lines.append(f".include {path}")
    lines += [".option seed=1", ".temp 27", ".param vdd=1.8"]
    return "\n".join(lines) + "\n"


def netlist(block):
    path = ROOT / "build" / f"{block}.spice"
    if not path.exists():
        sys.exit(f"noise: {path} is missing (make {path.relative_to(ROOT)})")
    return path.read_text()


@dataclass
class LockPoint:
    """The 800 MHz lock point as the model bench finds it: band and trim chosen by the logic,
    vctrl where the loop settles, and the pump's reset width and static phase error from the
    same run (s)."""

    band: int
    trim: int
    vctrl: float
    reset_width: float
    static_error: float

    def __post_init__(self):
        if not (isinstance(self.band, int) and 0 <= self.band < 16):
            raise ValueError(f"noise: band must be 0 to 15, got {self.band!r}")
        if not (isinstance(self.trim, int) and 0 <= self.trim < 32):
            raise ValueError(f"noise: trim must be 0 to 31, got {self.trim!r}")
        if not (math.isfinite(self.vctrl) and 0 < self.vctrl < 2):
            raise ValueError(f"noise: vctrl must lie between 0 and 2 V, got {self.vctrl!r}")
        if not (math.isfinite(self.reset_width) and 0 < self.reset_width < 2e-9):
            raise ValueError(f"noise: the reset width must lie between 0 and 2 ns, got {self.reset_width!r}")
        if not (math.isfinite(self.static_error) and abs(self.static_error) < 2e-9):
            raise ValueError(f"noise: the static phase error must lie within 2 ns, got {self.static_error!r}")

    def duty(self, t_ref):
        """Share of a reference period in which the pump conducts: both switches for the reset
        pulse, one of them also for the static phase error."""
        return (self.reset_width + abs(self.static_error) / 2) / t_ref


def point_text(point, dvbp=0.0, dvbn=0.0, dvctrl=0.0, dvdd=0.0):
    """The parameters every deck takes from the lock point (bits as 0 or 1)."""
    bits = [f"band{k}={(point.band >> k) & 1}" for k in range(4)]
    bits += [f"trim{k}={(point.trim >> k) & 1}" for k in range(5)]
    return (f".param vlock={point.vctrl + dvctrl:.6g} dvbp={dvbp:.6g} dvbn={dvbn:.6g}\n"
            f".param vsup={{vdd + {dvdd:.6g}}}\n.param " + " ".join(bits) + "\n")


def offset_ring(text=None):
    """The ring's netlist with each starving node's ring-side gates moved onto a probe node,
    which a source of dvbp or dvbn above the node drives; at 0 V it is the same circuit."""
    text = netlist("vco") if text is None else text
    lines = text.splitlines()
    moved = {node: 0 for node in OFFSET_NODES}
    for k, line in enumerate(lines):
        words = line.split()
        for node, prefixes in OFFSET_NODES.items():
            if len(words) > 4 and words[0].startswith(prefixes) and words[2] == node:
                words[2] = f"{node}_probe"
                lines[k] = " ".join(words)
                moved[node] += 1
    if not all(moved.values()):
        sys.exit(f"noise: no ring-side gate found on {[n for n, c in moved.items() if not c]} in the ring's netlist")
    sources = [f"voffset_{node} {node}_probe {node} dc {{d{node}}}" for node in OFFSET_NODES]
    text = "\n".join(lines) + "\n"
    return re.sub(r"(?m)^\.ends", "\n".join(sources) + "\n.ends", text, count=1)


def weighted_source(name, output, nodes, gains):
    """A noiseless VCVS whose output is the sum of gain times voltage over nodes, so a .noise
    run at output keeps the nodes' correlation."""
    if len(nodes) != len(gains) or not nodes:
        raise ValueError("noise: one gain a node")
    if not all(math.isfinite(g) for g in gains):
        raise ValueError(f"noise: gains must be finite, got {gains}")
    inputs = " ".join(f"{node} 0" for node in nodes)
    return f"{name} {output} 0 poly({len(nodes)}) {inputs} 0 " + " ".join(f"{g:.6e}" for g in gains) + "\n"


def kicked_ring(node, times):
    """The ring's netlist with one PWL current source into node; the rest is unchanged."""
    text = netlist("vco")
    points = ["0 0"]
    for t in times:
        points += [f"{t:.6e} 0", f"{t + KICK_WIDTH / 2:.6e} {2 * KICK_CHARGE / KICK_WIDTH:.6e}",
                   f"{t + KICK_WIDTH:.6e} 0"]
    source = f"ikick vss {node} pwl({' '.join(points)})\n"
    if not re.search(rf"(?m)^\S+ .*\b{re.escape(node)}\b", text):
        sys.exit(f"noise: node {node} is not in build/vco.spice")
    return re.sub(r"(?m)^\.ends", source + ".ends", text, count=1)


def kick_times():
    return [KICK_START + k * KICK_SPACING * RING_PERIOD_GUESS for k in range(KICKS)]


# run one deck
def run_deck(deck, folder, cells, outputs, extra=None, stop=None):
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in (extra or {}).items():
        (folder / name).write_text(text)
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "header.spice").write_text(header_text())
    (folder / "cells.spice").write_text(cells)
    text = (DECKS / deck).read_text()
    if stop is not None:
        if "TSTOP" not in text:
            sys.exit(f"noise: {deck} has no TSTOP to set")
        text = text.replace("TSTOP", f"{stop * 1e9:.1f}n")
    (folder / deck).write_text(text)
    with open(folder / "ngspice.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "ngspice.log").read_text()
    missing = [name for name in outputs if not (folder / name).exists()]
    if done.returncode != 0 or missing or re.search(r"(?im)^\s*error", text):
        sys.exit(f"noise: {deck} in {folder} failed (exit {done.returncode}, missing {missing}); see ngspice.log")
    print(f"noise: {deck} done in {folder}", flush=True)
    return folder


def read_columns(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise ValueError(f"noise: {path} holds no usable data")
    return data[:, 0], data[:, 1]


def rising_edges(t, v, level):
    k = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


# find each kick's phase step
def kick_steps(edges, kicks, guard=GUARD_CYCLES):
    """Fit t_n = t0 + n T + a n^2 + b n^3 + sum of steps, leaving out the edges within guard
    cycles after each kick (the amplitude's recovery). Returns each kick's place in the cycle
    (0..1 after ph0's rising edge), its step in phase (rad, positive when the edges move
    early), the period and the fit's rms residual (s)."""
    edges = np.asarray(edges, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if len(kicks) == 0 or len(edges) < 8:
        raise ValueError("noise: too few edges or kicks to fit")
    if kicks[0] <= edges[0] or kicks[-1] >= edges[-1]:
        raise ValueError("noise: every kick must lie between the first and last edge")
    period = float(np.median(np.diff(edges)))
    n = np.arange(len(edges), dtype=float)
    scale = n[-1]
    columns = [np.ones_like(n), n, (n / scale) ** 2, (n / scale) ** 3]
    keep = np.ones(len(edges), dtype=bool)
    for kick in kicks:
        columns.append((edges > kick).astype(float))
        keep &= ~((edges > kick) & (edges <= kick + guard * period))
    matrix = np.array(columns).T[keep]
    solution, _, rank, _ = np.linalg.lstsq(matrix, edges[keep], rcond=None)
    if rank < matrix.shape[1]:
        raise ValueError("noise: the kicks are too close together to separate")
    residual = edges[keep] - matrix @ solution
    period = solution[1]
    steps = -2 * np.pi * solution[4:] / period
    places = np.array([((kick - edges[edges < kick][-1]) / period) % 1 for kick in kicks])
    return places, steps, float(period), float(np.sqrt(np.mean(residual ** 2)))


def isf_moments(places, sensitivity):
    """Mean and rms over one cycle of a sampled periodic function, by the trapezoid rule on
    the samples sorted by place."""
    places = np.asarray(places, dtype=float)
    sensitivity = np.asarray(sensitivity, dtype=float)
    if len(places) < 4 or len(places) != len(sensitivity):
        raise ValueError("noise: need at least 4 samples of the sensitivity")
    if np.any((places < 0) | (places >= 1)) or not np.all(np.isfinite(sensitivity)):
        raise ValueError("noise: places must lie in [0, 1) and samples be finite")
    order = np.argsort(places)
    x = np.concatenate([places[order], [places[order][0] + 1]])
    y = np.concatenate([sensitivity[order], [sensitivity[order][0]]])
    head = x[0]
    x = np.concatenate([[0.0], x[:-1] - head, [1.0]])
    y = np.concatenate([[y[0]], y[:-1], [y[0]]])
    mean = trapezoid(y, x)
    square = trapezoid(y ** 2, x)
    return float(mean), float(math.sqrt(square))


def trapezoid(y, x):
    y = np.asarray(y, dtype=float)
    x = np.asarray(x, dtype=float)
    return float(np.sum((y[1:] + y[:-1]) * np.diff(x)) / 2)


def jitter_seconds(f, phase_psd, f_out=F_OUT, band=BAND):
    """rms jitter from a one-sided phase-noise density (rad^2/Hz) integrated over band."""
    f = np.asarray(f, dtype=float)
    phase_psd = np.asarray(phase_psd, dtype=float)
    if f.shape != phase_psd.shape or len(f) < 2 or np.any(np.diff(f) <= 0):
        raise ValueError("noise: frequencies must rise and match the density")
    if not np.all(np.isfinite(phase_psd)) or np.any(phase_psd < 0):
        raise ValueError("noise: the density must be finite and not negative")
    if f[0] > band[0] * (1 + 1e-9) or f[-1] < band[1] * (1 - 1e-9):
        raise ValueError(f"noise: the density does not cover {band[0]:g} to {band[1]:g} Hz")
    grid = np.logspace(math.log10(band[0]), math.log10(band[1]), 4001)
    values = np.exp(np.interp(np.log(grid), np.log(f), np.log(np.maximum(phase_psd, 1e-300))))
    return math.sqrt(trapezoid(values, grid)) / (2 * math.pi * f_out)


def spectrum_at(path, grid):
    """A .noise density (A or V per root Hz) read from wrdata, squared and put on grid."""
    f, density = read_columns(path)
    if grid[0] < f[0] * (1 - 1e-9) or grid[-1] > f[-1] * (1 + 1e-9):
        raise ValueError(f"noise: {path} does not cover {grid[0]:g} to {grid[-1]:g} Hz")
    return np.exp(np.interp(np.log(grid), np.log(f), np.log(np.maximum(density, 1e-300) ** 2)))


def referred_at(path, grid):
    """Output noise of a .noise run referred to its input by the lowest frequency's gain (wrdata
    of inoise and onoise), squared and put on grid. ngspice's inoise divides by the gain at
    each frequency, which would count the bias path's own pole as noise."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 4 or not np.all(np.isfinite(data)) or np.any(data[:, 1] <= 0):
        raise ValueError(f"noise: {path} does not hold inoise and onoise")
    f, output = data[:, 0], data[:, 3]
    if grid[0] < f[0] * (1 - 1e-9) or grid[-1] > f[-1] * (1 + 1e-9):
        raise ValueError(f"noise: {path} does not cover {grid[0]:g} to {grid[-1]:g} Hz")
    gain = data[0, 3] / data[0, 1]
    return np.exp(np.interp(np.log(grid), np.log(f), np.log(np.maximum(output / gain, 1e-300) ** 2)))


def white_and_flicker(path, grid):
    """The density's high-frequency floor (its last point) and the rest, on grid."""
    _, density = read_columns(path)
    white = float(density[-1]) ** 2
    total = spectrum_at(path, grid)
    return white, np.maximum(total - white, 0.0)


# run the budget's decks
def run_pump(work, point):
    return run_deck("pump_noise.sp", work / "pump", netlist("bias") + netlist("cp"),
                    ["pump_bias.dat", "pump_alone.dat"], {"point.spice": point_text(point)})


def run_ring(work, point, gains):
    """The .noise of the ring's weighted output, gains (Hz/V) on vbp and vbn from the offset
    runs, with the bias block and with a bench current of the same value."""
    outputs = ["ring_bias.dat", "ring_alone.dat", "ring_header.dat", "ring_footer.dat",
               "ring_latch_header.dat", "ring_latch_footer.dat"]
    order = list(OFFSET_NODES)
    weights = weighted_source("ewa", "wa", [f"xa.{n}" for n in order], [gains[n] for n in order])
    weights += weighted_source("ewb", "wb", [f"xb.{n}" for n in order], [gains[n] for n in order])
    return run_deck("ring_noise.sp", work / "ring", netlist("bias") + netlist("vco"), outputs,
                    {"point.spice": point_text(point), "weights.spice": weights})


def run_kicks(work, name, point):
    cells = netlist("bias") + kicked_ring(KICK_NODES[name], kick_times())
    stop = kick_times()[-1] + (GUARD_CYCLES + 6) * RING_PERIOD_GUESS + 5e-9
    return run_deck("ring_isf.sp", work / f"isf_{name}", cells, ["isf.dat"], {"point.spice": point_text(point)},
                    stop=stop)


def run_offset(work, name, point):
    """The ring at the lock point with one node, vctrl or the supply moved by a small step."""
    node, step = {**OFFSET_RUNS, **STANDALONE_RUNS}[name]
    moved = {f"d{node}": step}
    return run_deck("ring_offset.sp", work / f"offset_{name}", netlist("bias") + offset_ring(), ["ring.dat"],
                    {"point.spice": point_text(point, **moved)})


def ring_frequency(folder):
    t, v = read_columns(folder / "ring.dat")
    edges = rising_edges(t, v, float(v.max()) / 2)
    edges = edges[edges > RING_FROM]
    if len(edges) < 10:
        raise ValueError(f"noise: {folder} gave {len(edges)} ring edges after {RING_FROM * 1e9:.0f} ns")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def slopes(frequencies, runs):
    """Each moved quantity's gain (Hz/V) from its low and high run: the frequency difference
    over the step between them."""
    found = {}
    for name, (node, step) in runs.items():
        if name.endswith("_high"):
            low = name[:-5] + "_low"
            if low not in runs or runs[low][0] != node or runs[low][1] >= step:
                raise ValueError(f"noise: {name} has no lower partner")
            found[node] = (frequencies[name] - frequencies[low]) / (step - runs[low][1])
    if not found or not all(math.isfinite(g) for g in found.values()):
        raise ValueError(f"noise: no usable gain in {found}")
    return found


def node_gains(work):
    """The ring's gain in Hz per volt on each starving node, from the offset runs at the lock
    point. vbp slows the ring as it rises and vbn speeds it up; any other sign is an error."""
    runs = OFFSET_RUNS
    gains = slopes({name: ring_frequency(work / f"offset_{name}") for name in runs}, runs)
    if not (gains["vbp"] < 0 < gains["vbn"]):
        raise ValueError(f"noise: the ring's node gains have the wrong sign: {gains}")
    return gains


def standalone_gains(work):
    """Kvco and the pushing (Hz/V) from the offset runs of vctrl and the supply."""
    runs = STANDALONE_RUNS
    gains = slopes({name: ring_frequency(work / f"offset_{name}") for name in runs}, runs)
    if gains["vctrl"] <= 0:
        raise ValueError(f"noise: the ring's gain is not positive ({gains['vctrl'] / 1e6:.1f} MHz/V)")
    return gains["vctrl"], gains["vdd"]


def kick_result(folder):
    t, v = read_columns(folder / "isf.dat")
    edges = rising_edges(t, v, float(v.max()) / 2)
    edges = edges[edges > KICK_START - 20e-9]
    places, steps, period, residual = kick_steps(edges, np.array(kick_times()) + KICK_WIDTH / 2)
    return places, steps / KICK_CHARGE, period, residual


def netlists_used(work, isf=True, standalone=False):
    """Short hashes of the netlists in the run folders. Every folder must hold the same bias
    and ring, so that no figure mixes runs of two versions of a block; the kick source and
    the offset probes are taken out first."""
    found = {}
    runs = {**OFFSET_RUNS, **(STANDALONE_RUNS if standalone else {})}
    folders = ["pump", "ring"] + [f"offset_{name}" for name in runs]
    folders += [f"isf_{name}" for name in KICK_NODES] if isf else []
    for folder in folders:
        path = work / folder / "cells.spice"
        if not path.exists():
            sys.exit(f"noise: {path} is missing; run without --reuse")
        text = "\n".join(x for x in path.read_text().splitlines() if not x.startswith(("ikick", "voffset_")))
        text = re.sub(r"\b(vb[pn])_probe\b", r"\1", text)
        for block in re.findall(r"(?ms)^\.subckt (\S+).*?^\.ends", text):
            body = re.search(rf"(?ms)^\.subckt {block}\b.*?^\.ends", text).group(0)
            body = "\n".join(line.rstrip() for line in body.splitlines())
            stamp = hashlib.sha1(body.encode()).hexdigest()[:10]
            if found.setdefault(block, stamp) != stamp:
                sys.exit(f"noise: the runs used two versions of {block}; run without --reuse")
    return found


# shape each source to the output
def budget(work, loop, pushing, point, isf=True):
    """Output phase-noise density (rad^2/Hz) of each source on a grid over the band, with the
    loop's shaping; every figure an estimate from simulated sensitivities and device noise."""
    grid = np.logspace(math.log10(BAND[0]), math.log10(BAND[1]), 400)
    to_output = np.abs(loopmodel.closed_loop(loop, grid)) ** 2
    from_ring = np.abs(loopmodel.ring_transfer(loop, grid)) ** 2
    kvco_term = loop.kvco ** 2 / grid ** 2
    found = {}

    # gate the pump's noise by its on-time each reference cycle
    duty = point.duty(loop.t_ref)
    white, flicker = white_and_flicker(work / "pump" / "pump_alone.dat", grid)
    pump = duty * white + duty ** 2 * flicker
    white_b, flicker_b = white_and_flicker(work / "pump" / "pump_bias.dat", grid)
    with_bias = duty * white_b + duty ** 2 * flicker_b
    found["pump"] = pump / loop.detector_gain ** 2 * to_output
    found["bias (pump reference)"] = np.maximum(with_bias - pump, 0) / loop.detector_gain ** 2 * to_output

    # add the filter resistor, seen at vctrl through C2
    temperature = 273.15 + 27
    share = loop.c1 / (loop.c1 + loop.c2)
    pole = loop.r * loop.c1 * loop.c2 / (loop.c1 + loop.c2)
    resistor = 4 * BOLTZMANN * temperature * loop.r * share ** 2 / (1 + (2 * np.pi * grid * pole) ** 2)
    found["filter R"] = resistor * kvco_term * from_ring

    # take the ring's frequency noise from its weighted output, vbp and vbn together
    ring_bias = spectrum_at(work / "ring" / "ring_alone.dat", grid)
    with_bias = spectrum_at(work / "ring" / "ring_bias.dat", grid)
    found["ring starving bias"] = ring_bias / grid ** 2 * from_ring
    found["bias (ring reference)"] = np.maximum(with_bias - ring_bias, 0) / grid ** 2 * from_ring

    # weight each stage device by its node's sensitivity from the kicks
    stages = np.zeros_like(grid)
    if isf:
        for name in KICK_NODES:
            places, sensitivity, _, _ = kick_result(work / f"isf_{name}")
            mean, rms = isf_moments(places, sensitivity)
            white, flicker = white_and_flicker(work / "ring" / f"ring_{name}.dat", grid)
            stages += STAGES * (mean ** 2 * (white + flicker) + (rms ** 2 - mean ** 2) * white) / (2 * np.pi * grid) ** 2
        found["ring stages"] = stages * from_ring

    # add the supply, assumed white on the ring's vdd
    found["supply (assumed)"] = pushing ** 2 * SUPPLY_NOISE ** 2 / grid ** 2 * from_ring
    return grid, found


def reference_psd(loop, grid):
    """The reference's assumed floor, as the output sees it."""
    floor = 2 * 10 ** (REFERENCE_FLOOR_DBC / 10)
    return floor * np.abs(loopmodel.closed_loop(loop, grid)) ** 2


REFERENCE_COLUMN = "reference (assumed, not in the total)"
OFFSET_COLUMN = "offset_hz"


def write_densities(path, grid, found, reference, notes):
    """Each source's output phase-noise density (one-sided, rad^2/Hz) against offset, one
    tab-separated column a source, the reference last; notes go above as "# key: value"."""
    grid = np.asarray(grid, dtype=float)
    columns = {**found, REFERENCE_COLUMN: reference}
    for name, psd in columns.items():
        if "\t" in name or name == OFFSET_COLUMN:
            raise ValueError(f"noise: {name!r} cannot name a column")
        if np.shape(psd) != grid.shape or not np.all(np.isfinite(psd)) or np.any(np.asarray(psd) < 0):
            raise ValueError(f"noise: {name} is not a finite density on the grid")
    lines = ["# phase noise by source at the output, one-sided, rad^2/Hz; estimate from simulated "
             ".noise and charge kicks"]
    lines += [f"# {key}: {value}" for key, value in notes.items()]
    lines.append("\t".join([OFFSET_COLUMN, *columns]))
    data = np.column_stack([grid, *columns.values()])
    lines += ["\t".join(f"{x:.6e}" for x in row) for row in data]
    Path(path).write_text("\n".join(lines) + "\n")


def read_densities(path):
    """The offsets, each column by name and the notes of a file that write_densities wrote."""
    notes, names, rows = {}, None, []
    for line in Path(path).read_text().splitlines():
        if line.startswith("# ") and ": " in line and names is None:
            key, value = line[2:].split(": ", 1)
            notes[key] = value
        elif line.startswith("#") or not line.strip():
            continue
        elif names is None:
            names = line.split("\t")
        else:
            rows.append([float(x) for x in line.split("\t")])
    if not names or names[0] != OFFSET_COLUMN or REFERENCE_COLUMN not in names:
        raise ValueError(f"noise: {path} has no column line with {OFFSET_COLUMN} and the reference")
    data = np.array(rows, dtype=float)
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise ValueError(f"noise: {path} holds no usable densities")
    if np.any(np.diff(data[:, 0]) <= 0) or np.any(data[:, 1:] < 0):
        raise ValueError(f"noise: {path} has offsets that do not rise or a negative density")
    return data[:, 0], {name: data[:, k] for k, name in enumerate(names) if k}, notes


def run_all(work, point, runs=OFFSET_RUNS, isf=True, workers=2):
    """The offset runs first, whose gains the ring's .noise deck takes, then the other decks."""
    jobs = [lambda n=name: run_offset(work, n, point) for name in runs]
    jobs += [lambda n=name: run_kicks(work, n, point) for name in (KICK_NODES if isf else [])]
    jobs += [lambda: run_pump(work, point)]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        offsets = [pool.submit(job) for job in jobs[:len(runs)]]
        rest = [pool.submit(job) for job in jobs[len(runs):]]
        for job in offsets:
            job.result()
        gains = node_gains(work)
        rest.append(pool.submit(run_ring, work, point, gains))
        for job in rest:
            job.result()
    return gains


def main():
    parser = argparse.ArgumentParser(description="Jitter budget at 800 MHz, N = 16 (estimates), at a lock point")
    parser.add_argument("--workdir", default="/tmp/budget-python/noise")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--trim", type=int, required=True)
    parser.add_argument("--vctrl", type=float, required=True, help="V")
    parser.add_argument("--reset-ps", type=float, required=True, help="the pump's reset pulse")
    parser.add_argument("--error-ps", type=float, required=True, help="static phase error")
    parser.add_argument("--icp-unit-ua", type=float, default=2.0, help="pump current a trim step")
    parser.add_argument("--reuse", action="store_true", help="read the runs already in workdir")
    parser.add_argument("--no-isf", action="store_true", help="leave out the ring stages' term")
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at once")
    args = parser.parse_args()
    work = Path(args.workdir).resolve()
    point = LockPoint(args.band, args.trim, args.vctrl, args.reset_ps * 1e-12, args.error_ps * 1e-12)

    # run the decks, the gains of vctrl and the supply beside the nodes'
    if not args.reuse:
        run_all(work, point, {**OFFSET_RUNS, **STANDALONE_RUNS}, isf=not args.no_isf, workers=args.workers)
    used = netlists_used(work, isf=not args.no_isf, standalone=True)
    gains = node_gains(work)
    kvco, pushing = standalone_gains(work)
    icp = args.icp_unit_ua * 1e-6 * (10 + point.trim)
    loop = loopmodel.Loop(**{**loopmodel.TYPICAL, "n": N_OUT, "icp": icp, "kvco": kvco})
    grid, found = budget(work, loop, pushing, point, isf=not args.no_isf)

    # print the sources
    print("noise: 800 MHz, N 16; schematic .noise and charge kicks, typical loop with this ring's Kvco; "
          "every figure an estimate")
    print("netlists: " + ", ".join(f"{block} {stamp}" for block, stamp in sorted(used.items())))
    print(f"point: band {point.band}, trim {point.trim}, vctrl {point.vctrl:.3f} V, pump on "
          f"{point.duty(loop.t_ref) * 100:.2f} % of the period")
    print(f"ring: kvco {kvco / 1e6:.1f} MHz/V, pushing {pushing / 1e6:.1f} MHz/V, "
          f"vbp {gains['vbp'] / 1e6:.1f} MHz/V, vbn {gains['vbn'] / 1e6:.1f} MHz/V")
    found_loop = loopmodel.figures(loop)
    print(f"loop: bw {found_loop['bandwidth_hz'] / 1e6:.3f} MHz, peaking {found_loop['peaking_db']:.3f} dB, "
          f"icp {icp * 1e6:.1f} uA")
    if not args.no_isf:
        for name in KICK_NODES:
            places, sensitivity, period, residual = kick_result(work / f"isf_{name}")
            mean, rms = isf_moments(places, sensitivity)
            print(f"isf_{name}: {len(places)} kicks, ring {1e-6 / period:.1f} MHz, "
                  f"mean {mean:.3e} rms {rms:.3e} rad/C, fit residual {residual * 1e15:.0f} fs")
    total = 0.0
    for name, psd in found.items():
        jitter = jitter_seconds(grid, psd)
        total += jitter ** 2
        print(f"jitter_ps[{name}] = {jitter * 1e12:.2f}")
    print(f"jitter_ps = {math.sqrt(total) * 1e12:.2f}" + ("" if not args.no_isf else "  (ring stages missing)"))
    whole = sum(found.values())
    for offset in (100e3, 1e6, 10e6):
        level = np.interp(math.log(offset), np.log(grid), whole) / 2
        print(f"phase_noise_dbc_hz[{offset / 1e6:g} MHz] = {10 * math.log10(level):.1f}")
    reference = jitter_seconds(grid, reference_psd(loop, grid))
    write_densities(work / "phase_noise.txt", grid, found, reference_psd(loop, grid),
                    {"run": f"budget alone in {work}, schematic",
                     "loop": f"typical, this ring's Kvco, -3 dB {found_loop['bandwidth_hz'] / 1e6:.3f} MHz",
                     "point": f"band {point.band}, trim {point.trim}, vctrl {point.vctrl:.3f} V",
                     "pushing_mhz_per_v": f"{pushing / 1e6:.1f}",
                     "supply_noise": f"{SUPPLY_NOISE * 1e9:.0f} nV/rtHz white, assumed",
                     "jitter_ps": f"{math.sqrt(total) * 1e12:.2f}"})
    print(f"noise: densities written to {work / 'phase_noise.txt'}")
    print(f"reference_jitter_ps = {reference * 1e12:.2f}  (assumed {REFERENCE_FLOOR_DBC:.0f} dBc/Hz floor at 50 MHz, not in the figure)")


if __name__ == "__main__":
    main()
