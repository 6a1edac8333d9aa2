#!/usr/bin/env python3
# Huespan loop run

import argparse
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
BLOCKS = ["bias", "pfd", "cp", "lpf", "vco", "div", "creg", "psel", "pi", "obuf"]
PROCESS_LIB = {"tt": "tt", "ss": "ss", "ff": "ff", "sf": "sf", "fs": "fs"}

F_REF = 50e6
T_REF = 1 / F_REF
RATIO_CODE = 15 * 256 + 246          # N = 15 + 246/256, UQ5.8
TRIM = 11
STEP_LATE = 1.5e-9                   # fb starts this late against ref
OPEN_CYCLES = 3                      # reference cycles with the loop open before it closes
LOOP_CYCLES = 60                     # full form: reference cycles with the loop closed
SETTLE_CYCLES = 150                  # two-run form: the settling run, long enough for the filter's tail
LAST = 16                            # cycles judged at the end
CAL_FROM = 100e-9                    # calibration run: frequency from here to its end
CAL_STOP = 140e-9
RING_FROM = 32e-9                    # ring runs: frequency from here, after the bias has settled
RING_STOP = 62e-9
TRANSISTOR_CYCLES = 20               # two-run form: closed-loop cycles on transistors alone
PERTURB = 50e-12                     # two-run form: extra fb delay at the transistor run's start
FORM = "two-run"                     # DR-12: the full transistor run takes over 30 minutes a corner
SB_DIV_PORTS = " ".join([f"sdin{i}" for i in range(14, -1, -1)] + [f"sdout{i}" for i in range(8, -1, -1)])
LPF_C1_NODE = "nc"                   # the filter node between R and C1


def bus(name, high, low=0):
    return " ".join(f"{name}{i}" for i in range(high, low - 1, -1))


def bits(value, width):
    return [(value >> i) & 1 for i in range(width - 1, -1, -1)]


class Corner:
    """Corner settings, from signoff's environment or from the command line."""

    def __init__(self, args):
        self.name = os.environ.get("SIGNOFF_CORNER", args.corner)
        self.vdd = float(os.environ.get("SIGNOFF_VDD", args.vdd))
        self.temp = float(os.environ.get("SIGNOFF_TEMP", args.temp))
        self.process = os.environ.get("SIGNOFF_PROCESS", args.process)
        self.header_file = os.environ.get("SIGNOFF_HEADER")
        self.netlist_file = os.environ.get("SIGNOFF_NETLIST")
        self.dir = Path(os.environ.get("SIGNOFF_DIR", args.workdir)).resolve()
        self.dir.mkdir(parents=True, exist_ok=True)

    def header(self):
        if self.header_file:
            return f".include {self.header_file}\n"
        lib = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
        return f".lib {lib} {PROCESS_LIB[self.process]}\n.temp {self.temp}\n.param vdd={self.vdd}\n"


def split_subckts(text):
    """Map each .subckt name to its text, and return the lines outside any subckt."""
    blocks, rest, current, name = {}, [], None, None
    for line in text.splitlines():
        start = re.match(r"\s*\.subckt\s+(\S+)", line, re.I)
        if start:
            name, current = start.group(1).lower(), [line]
            continue
        if current is not None:
            current.append(line)
            if re.match(r"\s*\.ends\b", line, re.I):
                blocks[name], current = "\n".join(current), None
            continue
        rest.append(line)
    return blocks, rest


def cells_text(corner, standins):
    """The blocks' netlists, with the named blocks taken from the behavioural stand-ins."""
    if corner.netlist_file:
        text = Path(corner.netlist_file).read_text()
    else:
        text = "\n".join((ROOT / "build" / f"{b}.spice").read_text() for b in BLOCKS
                         if b not in standins and (ROOT / "build" / f"{b}.spice").exists())
    blocks, _ = split_subckts(text)
    missing = [b for b in BLOCKS if b not in blocks and b not in standins]
    if missing:
        sys.exit(f"loop: no netlist for {', '.join(missing)}")
    out = [blocks[b] for b in blocks if b not in standins]
    if standins:
        extra, models = split_subckts((ROOT / "benches/loop/standins.sp").read_text())
        out += [line.replace("ROOT/", f"{ROOT}/") for line in models if line.startswith(".model")]
        out += [extra[b] for b in standins]
    return "\n\n".join(out) + "\n"


def fitted_ring(f_lock, kvco, vlock):
    """The ring's stand-in fitted at this corner: linear in vctrl through the lock point."""
    extra, _ = split_subckts((ROOT / "benches/loop/standins.sp").read_text())
    text = extra["vco"]
    text = re.sub(r"(?m)^\.func wband\(\).*$", "", text)
    text = re.sub(r"(?m)^bw wr vss v = .*$",
                  f"bw wr vss v = 1e-9*2*pi*({f_lock:.6e} + {kvco:.6e}*(v(vctrl) - {vlock:.6f}))", text)
    return text


def count_devices(cells, core):
    """Kit devices in the core: each block's devices times its instances."""
    blocks, _ = split_subckts(cells)
    each = {name: sum(1 for line in body.splitlines() if re.match(r"\s*x\S*\s.*\bsky130_fd_pr__", line, re.I))
            for name, body in blocks.items()}
    placed = re.findall(r"(?m)^x\S+\s.*\s(\w+)\s*$", re.sub(r"\n\+", " ", core))
    return sum(each.get(name.lower(), 0) for name in placed)


def ngspice(deck, folder, name, minutes=60):
    # one thread a run; signoff's own start-up file says the same when it runs the bench
    if "SPICE_USERINIT_DIR" not in os.environ:
        (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    try:
        done = subprocess.run(["ngspice", "-b", "-o", str(log), str(path)], cwd=folder,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        sys.exit(f"loop: {name} ran out of time after {minutes} minutes")
    text = log.read_text(errors="replace") if log.exists() else ""
    if done.returncode != 0 or re.search(r"^\s*Error|simulation aborted|timestep too small|mismatched|cannot open|"
                                         r"failed to", text, re.I | re.M):
        print(f"loop: ngspice failed in {name}; see {log}", file=sys.stderr)
        sys.exit(1)
    return text


BENCH_CELLS = """
* bench reference buffer, kit devices
.subckt bench_inv vdd vss a y wn=2 wp=4
xn y a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w={wn} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w={wp} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends bench_inv
"""


def measure(text, name):
    found = re.search(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)", text, re.M)
    if not found:
        sys.exit(f"loop: no value for {name}")
    return float(found.group(1))


class Loop:
    def __init__(self, corner, standins, ring_fit=None):
        self.corner = corner
        self.standins = standins
        self.cells = cells_text(corner, standins)
        if ring_fit:
            blocks, _ = split_subckts(self.cells)
            self.cells = self.cells.replace(blocks["vco"], fitted_ring(*ring_fit))
        self.vdd = corner.vdd
        self.w = RATIO_CODE / 256

    def common(self):
        return self.corner.header() + self.cells + BENCH_CELLS + self.core() + "\n"

    def core(self):
        """The core; with the divider's stand-in, its digital ports reach the top level."""
        text = (ROOT / "spice/huespan_core.sp").read_text()
        if "vco" in self.standins:
            # the stand-in ring's phases are ideal: the buffer copies that even its loads go
            text = re.sub(r"(?m)^xobuf_load\d .*\n", "", text)
        if "div" in self.standins:
            text = text.replace("+ pfd_en lpf_set lpf_setb obuf_en bias_pd\n",
                                "+ pfd_en lpf_set lpf_setb obuf_en bias_pd\n+ " + SB_DIV_PORTS + "\n", 1)
            text = re.sub(r"(?m)^(xdiv .*) div$", r"\1 " + SB_DIV_PORTS + " div", text)
        return text

    def core_ports(self):
        return " " + SB_DIV_PORTS if "div" in self.standins else ""

    def ring_ic(self):
        return ".ic v(xcore.xvco.x)=1 v(xcore.xvco.y)=0\n" if "vco" in self.standins else ""

    # frequency of the ring at one band and vctrl, loaded as in the core, loop open
    def ring_frequency(self, band, vctrl, tag):
        """The bias feeds the ring and the pump (idle), as in the core, and the frequency is taken
        after the bias has settled: both moved the ring by about 1 % against a quicker deck."""
        vdd = self.vdd
        ph = [f"ph{k}" for k in range(8)]
        levels = "\n".join(f"v{name} {name} 0 {bit * vdd}" for name, bit in
                           zip(bus("band", 3).split() + bus("m", 4).split() + ["ms", "tsel"]
                               + bus("trim", 4).split(), bits(band, 4) + bits(16, 5) + [0, 0] + bits(TRIM, 5)))
        loads = "\n".join(f"xload{k} vddc 0 ph{k} 0 nc_load{k} obuf" for k in range(1, 8))
        data = self.corner.dir / f"ring_{tag}.dat"
        deck = f"""* huespan ring frequency
{self.corner.header()}{self.cells}
vddc vddc 0 {vdd}
vctl vctrl 0 {vctrl}
vpd pd 0 0
ven en 0 {vdd}
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
{levels}
xbias vddc 0 pd ibn_vco ibn_ota icp_ref vmid vlo vhi bias
xcp vddc 0 up upb dn dnb {bus('trim', 4)} icp_ref ibn_ota vctrl cp
xvco vddc 0 vctrl ibn_vco {bus('band', 3)} {' '.join(ph)} vco
xdiv vddc 0 {' '.join(ph)} {bus('m', 4)} ms tsel q {' '.join(f'd{k}' for k in range(8))} div
xobuf vddc 0 ph0 en clk_out obuf
{loads}
cload clk_out 0 100f
.option method=trap
.save v(ph0)
.tran 20p {RING_STOP:.4e} 0 25p
.control
run
wrdata {data} v(ph0)
.endc
.end
"""
        ngspice(deck, self.corner.dir, f"ring_{tag}")
        t, v = read_wrdata(data, ["ph0"])
        edges = rising_edges(t, v["ph0"], vdd / 2)
        edges = edges[edges > RING_FROM]
        if len(edges) < 6:
            sys.exit(f"loop: ring_{tag}: the ring gave {len(edges)} edges after {RING_FROM * 1e9:.0f} ns")
        return (len(edges) - 1) / (edges[-1] - edges[0])

    def static_inputs(self, band, ratio_m, ms, codes):
        """DC levels on the core's code inputs, for the open-loop ring runs."""
        lines = []
        for name, value in zip(bus("m", 4).split(), bits(ratio_m, 5)):
            lines.append(f"v{name} {name} 0 {value * self.vdd}")
        lines.append(f"vms ms 0 {ms * self.vdd}")
        sel = [0] * 8
        sel[0] = sel[1] = 1
        word = sel[::-1] + [0] + [0] * 32
        for name, value in zip(bus("c_in", 40).split(), word):
            lines.append(f"v{name} {name} 0 {value * self.vdd}")
        for name, value in zip(bus("band", 3).split(), bits(band, 4)):
            lines.append(f"v{name} {name} 0 {value * self.vdd}")
        for name, value in zip(bus("trim", 4).split(), bits(TRIM, 5)):
            lines.append(f"v{name} {name} 0 {value * self.vdd}")
        lines += [f"vpfd_en pfd_en 0 0", "vlpf_set lpf_set 0 0", f"vlpf_setb lpf_setb 0 {self.vdd}",
                  f"vobuf_en obuf_en 0 {self.vdd}", "vbias_pd bias_pd 0 0"]
        return "\n".join(lines)

    # band whose frequency at vmid is nearest the target, then vctrl for the target by secant
    def preset(self):
        """Four spread bands at once, then the bands between the two that bracket the target;
        the frequency rises with the band code."""
        target = self.w * F_REF
        vmid = self.vdd / 2
        seen = {}

        def measure_bands(bands):
            bands = [b for b in bands if b not in seen]
            with ThreadPoolExecutor(max(1, len(bands))) as pool:
                found = list(pool.map(lambda b: self.ring_frequency(b, vmid, f"b{b}"), bands))
            for band, f in zip(bands, found):
                seen[band] = f
                print(f"loop: band {band} at vmid: {f / 1e6:.1f} MHz", flush=True)

        spread = [3, 7, 11, 15]
        measure_bands(spread)
        if target >= seen[15]:
            low, high = 15, 15
        elif target < seen[3]:
            low, high = 0, 3
        else:
            low = max(b for b in spread if seen[b] <= target)
            high = min(b for b in spread if seen[b] > target)
        measure_bands(range(low, high + 1))
        band = min(range(low, high + 1), key=lambda b: abs(seen[b] - target))
        f0 = seen[band]
        v1 = vmid + (0.05 if f0 < target else -0.05)
        f1 = self.ring_frequency(band, v1, f"b{band}_v1")
        kvco = (f1 - f0) / (v1 - vmid)
        if kvco <= 0:
            sys.exit(f"loop: ring gain is not positive at band {band} ({kvco / 1e6:.1f} MHz/V)")
        vlock = vmid + (target - f0) / kvco
        print(f"loop: band {band}, kvco {kvco / 1e6:.1f} MHz/V, preset vctrl {vlock:.4f} V", flush=True)
        return band, vlock, kvco


    def logic_lines(self, band, delay, t_close):
        """The loop-run logic in d_cosim, its bridges and the core's code inputs."""
        vdd = self.vdd
        t_rst = delay + 0.5 * T_REF
        ties = []
        for group, value, width in (("r", RATIO_CODE, 13), ("b", band, 4), ("t", TRIM, 5)):
            for k, bit in zip(range(width - 1, -1, -1), bits(value, width)):
                ties.append(f"a{group}{k} {group}{k} {'lg_hi' if bit else 'lg_lo'}")
        inputs = " ".join(f"r{k}" for k in range(12, -1, -1)) + " " + " ".join(f"b{k}" for k in range(3, -1, -1)) \
            + " " + " ".join(f"t{k}" for k in range(4, -1, -1))
        outputs = (bus("m", 4) + " ms " + bus("c_in", 40) + " " + bus("band", 3) + " " + bus("trim", 4)
                   + " pfd_en lpf_set_logic lpf_setb_logic obuf_en bias_pd").split()
        digital = " ".join(f"lg_{name}" for name in outputs)
        driven = " ".join(f"dr_{name}" for name in outputs)
        drives = "\n".join(f"rdr_{name} dr_{name} {name} 2k" for name in outputs)
        program, extra_in, extra_out = "huespan_cosim.vvp", "", ""
        if "div" in self.standins:
            program = "standin_cosim.vvp"
            extra_in, extra_out = " " + bus("sdin", 14), " " + bus("sdout", 8)
        # d_cosim only warns when its program is missing, and the run would go on without logic
        if not (ROOT / "build" / program).exists():
            sys.exit(f"loop: build/{program} is missing: run make first")
        return f"""
* loop-run logic (Icarus through d_cosim); standard-cell drive modelled as 2 kOhm
.model lg_adc adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=50p fall_delay=50p
.model lg_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=100p t_fall=100p
.model lg_logic d_cosim simulation="ivlng" sim_args=["{ROOT}/build/{program}"] delay=150p
.model lg_hi d_pullup load=0
.model lg_lo d_pulldown load=0
vrst rst_src 0 pwl(0 0 {t_rst:.9e} 0 {t_rst + 1e-10:.9e} {vdd})
rrst rst_src rst_n 1k
crst rst_n 0 5f
vopen open_src 0 pwl(0 {vdd} {t_close:.9e} {vdd} {t_close + 1e-10:.9e} 0)
ropen open_src loop_open 1k
copen loop_open 0 5f
abin [ref rst_n loop_open] [lg_ref lg_rst lg_open] lg_adc
{chr(10).join(ties)}
acosim [lg_ref lg_rst lg_open {inputs}{extra_in}] [{digital}{extra_out}] lg_logic
adac [{digital}] [{driven}] lg_dac
{drives}
* the filter's preset switch stays open: vctrl starts from its initial condition
cl_set lpf_set_logic 0 2f
cl_setb lpf_setb_logic 0 2f
vlpf_set lpf_set 0 0
vlpf_setb lpf_setb 0 {vdd}
"""

    def core_deck(self, band, vlock, edges, t_close, t_stop, tag, vc1=None):
        vdd = self.vdd
        vc1 = vlock if vc1 is None else vc1
        delay = edges[0]
        data = self.corner.dir / f"{tag}.dat"
        return f"""* huespan loop run
{self.common()}
vddc vddc 0 {vdd}
vdda vdda 0 {vdd}

* reference, 50 MHz with 100 ps edges through 50 Ohm and a kit buffer; while the loop is
* open, one period is stretched or shortened to set the starting phase
vref ref_src 0 pwl({reference_pwl(edges, vdd)})
rref ref_src ref_in 50
xrb1 vdda 0 ref_in ref_b bench_inv wn=1 wp=2
xrb2 vdda 0 ref_b ref bench_inv wn=2 wp=4
cw_ref ref 0 5f
{self.logic_lines(band, delay, t_close)}
xcore vddc 0 ref clk_out vctrl {bus('m', 4)} ms {bus('c_in', 40)} {bus('band', 3)} {bus('trim', 4)}
+ pfd_en lpf_set lpf_setb obuf_en bias_pd{self.core_ports()} huespan_core
cload clk_out 0 100f

.ic v(vctrl)={vlock:.5f} v(xcore.xlpf.{LPF_C1_NODE})={vc1:.5f}
{self.ring_ic()}
.option method=trap
.save v(ref) v(xcore.fb) v(xcore.ph0) v(xcore.q) v(vctrl) v(xcore.xlpf.{LPF_C1_NODE}) i(vddc)
.tran 20p {t_stop:.5e} 0 25p
.control
run
wrdata {data} v(ref) v(xcore.fb) v(xcore.ph0) v(xcore.q) v(vctrl) v(xcore.xlpf.{LPF_C1_NODE}) i(vddc)
.endc
.end
"""

    def simulate(self, band, vlock, edges, t_close, t_stop, tag, vc1=None):
        ngspice(self.core_deck(band, vlock, edges, t_close, t_stop, tag, vc1), self.corner.dir, tag, minutes=120)
        t, v = read_wrdata(self.corner.dir / f"{tag}.dat", ["ref", "fb", "ph0", "q", "vctrl", "vc1", "i_vdd"])
        return t, v

    # the ring's frequency inside the core, loop open, at the preset vctrl
    def calibrate(self, band, vlock, kvco):
        """The ring deck misses the core's ring by up to 1 %; a short open-loop run of the whole
        core moves the preset to the core's own lock point, at the same gain."""
        edges = reference_edges(2e-9, 0.0, 0, 8)
        t, v = self.simulate(band, vlock, edges, 1e-3, CAL_STOP, "calibrate")
        ph0 = rising_edges(t, v["ph0"], self.vdd / 2)
        ph0 = ph0[ph0 > CAL_FROM]
        if len(ph0) < 10:
            sys.exit(f"loop: calibrate: the ring gave {len(ph0)} edges after {CAL_FROM * 1e9:.0f} ns")
        f_core = (len(ph0) - 1) / (ph0[-1] - ph0[0])
        moved = vlock + (loop_target() - f_core) / kvco
        print(f"loop: the core's ring runs at {f_core / 1e6:.2f} MHz at {vlock:.4f} V; preset moved to "
              f"{moved:.4f} V", flush=True)
        return moved, f_core

    # open-loop runs that find fb's edges, from two reference phases half a period apart
    def prepare(self, band, vlock, tag, vc1=None):
        """Both runs go at once; the second serves when the first leaves no safe reference shift."""
        first = OPEN_CYCLES + 2                  # index of the PFD's first reference edge
        moved = first - 2                        # first reference edge after the moved period

        def one(delay0, name):
            edges = reference_edges(delay0, 0.0, moved, first + 3)
            t_stop = delay0 + (first + 1.35) * T_REF
            return delay0, edges, self.simulate(band, vlock, edges, 1e-3, t_stop, name, vc1)

        with ThreadPoolExecutor(2) as pool:
            runs = list(pool.map(one, (2e-9, 2e-9 + T_REF / 2), (f"{tag}_align", f"{tag}_align2")))
        return {"runs": runs, "first": first, "moved": moved, "band": band, "vlock": vlock, "vc1": vc1}

    # time the reference so that the first edge the PFD sees leads fb by step
    def align(self, prepared, step, tag):
        """The closed-loop run repeats an open-loop run exactly up to one reference period,
        stretched or shortened while the loop is still open, that moves the later reference
        edges by less than a period without sweeping across a counter edge, so every count and
        code is captured as before and fb starts exactly `step` late."""
        first, moved = prepared["first"], prepared["moved"]
        for delay0, edges, (t, v) in prepared["runs"]:
            ref = rising_edges(t, v["ref"], self.vdd / 2)
            fb = rising_edges(t, v["fb"], self.vdd / 2)
            q = rising_edges(t, v["q"], self.vdd / 2)
            ref_first = ref[np.argmin(np.abs(ref - edges[first]))]
            steady = ref[(ref > ref_first - (first - moved + 0.5) * T_REF) & (ref < ref_first + 0.5 * T_REF)]
            choices = []
            for edge in fb[(fb > ref_first - T_REF) & (fb < ref_first + 1.5 * T_REF)]:
                shift = edge - step - ref_first
                if abs(shift) >= T_REF - 4e-9:
                    continue
                crossed = any(np.any((q > min(r, r + shift) - 0.8e-9) & (q < max(r, r + shift) + 0.8e-9))
                              for r in steady)
                if not crossed:
                    choices.append(shift)
            if choices:
                shift = min(choices, key=abs)
                print(f"loop: {tag}: reference period {moved} moved by {shift * 1e9:.3f} ns so that fb "
                      f"starts {step * 1e12:.0f} ps late", flush=True)
                return delay0, shift
        sys.exit(f"loop: {tag}: no reference timing keeps the code capture away from the counter's edge")

    def run(self, band, vlock, cycles, step=STEP_LATE, tag="closed", vc1=None, prepared=None):
        prepared = prepared or self.prepare(band, vlock, tag, vc1)
        first, moved = prepared["first"], prepared["moved"]
        delay0, shift = self.align(prepared, step, tag)
        edges = reference_edges(delay0, shift, moved, first + cycles + 2)
        t_close = edges[first - 2] + 2e-9
        t_stop = edges[first + cycles] + 1e-9
        start = time.time()
        t, v = self.simulate(band, vlock, edges, t_close, t_stop, tag, vc1)
        seconds = time.time() - start
        t_first = edges[first] - 0.25 * T_REF
        return t, v, t_first, seconds


def reference_edges(delay, shift, moved, count):
    """Rising edges every T_REF, those from index `moved` on later by `shift`."""
    return [delay + k * T_REF + (shift if k >= moved else 0.0) for k in range(count)]


def reference_pwl(edges, vdd, edge=1e-10):
    """A 50 % clock through the given rising edges, with linear edges."""
    points = [(0.0, 0.0)]
    for k, rise in enumerate(edges):
        fall = rise + T_REF / 2 if k + 1 == len(edges) else (rise + edges[k + 1]) / 2
        points += [(rise, 0.0), (rise + edge, vdd), (fall, vdd), (fall + edge, 0.0)]
    return " ".join(f"{t:.12e} {v:g}" for t, v in points)

def rising_edges(t, v, level):
    above = v >= level
    idx = np.nonzero(~above[:-1] & above[1:])[0]
    return t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def read_wrdata(path, names):
    """ngspice wrdata: a time column before each vector."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(names):
        sys.exit(f"loop: {path} has {data.shape} columns, expected {2 * len(names)}")
    return data[:, 0], {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


def judge(t, v, vdd, w, t_close, last=LAST):
    """Per-cycle phase error, lock, period check and power from one closed-loop run."""
    ref = rising_edges(t, v["ref"], vdd / 2)
    fb = rising_edges(t, v["fb"], vdd / 2)
    ph0 = rising_edges(t, v["ph0"], vdd / 2)
    ref = ref[ref > t_close]
    pairs = []
    for r in ref:
        near = fb[np.abs(fb - r) < T_REF / 2]
        if len(near) == 1:
            pairs.append((r, near[0]))
    if len(pairs) < last + 2:
        return None
    r = np.array([p[0] for p in pairs])
    f = np.array([p[1] for p in pairs])
    error = f - r
    tail = slice(len(error) - last, len(error))
    e_last = error[tail]
    mean_error = float(np.mean(e_last))
    spread = float(np.max(np.abs(e_last - mean_error)))
    deviation = []
    for k in range(len(f) - last, len(f)):
        inside = ph0[(ph0 >= f[k - 1]) & (ph0 <= f[k])]
        ring_t = float(np.mean(np.diff(inside)))
        deviation.append(((f[k] - f[k - 1]) - w * ring_t) / (ring_t / 256))
    start, stop = r[len(r) - last], r[-1]
    keep = (t >= start) & (t <= stop)
    current = np.trapezoid(-v["i_vdd"][keep], t[keep]) / (stop - start)
    settled = spread < 0.05 * abs(error[0])
    within = bool(np.all(np.abs(e_last) < 250e-12))
    periods_ok = max(abs(d) for d in deviation) <= 4
    return {
        "cycles": len(error),
        "error": error,
        "ref_times": r,
        "initial_error_ps": error[0] * 1e12,
        "phase_error_ps": mean_error * 1e12,
        "settle_spread_ps": spread * 1e12,
        "period_dev_max_steps": max(abs(d) for d in deviation),
        "power_mw": current * vdd * 1e3,
        "settled": bool(settled),
        "within": within,
        "locked": int(settled and within and periods_ok),
    }


def write_cycles(path, result, t, v):
    """Per-cycle record for the lock-transient plot."""
    with open(path, "w") as out:
        out.write("t_ref_s,phase_error_s,vctrl_v\n")
        for r, e in zip(result["ref_times"], result["error"]):
            out.write(f"{r:.6e},{e:.6e},{np.interp(r, t, v['vctrl']):.6f}\n")


def tail_mean(t, v, result, name, last=LAST):
    keep = (t >= result["ref_times"][-last]) & (t <= result["ref_times"][-1])
    return float(np.mean(v[name][keep]))


def full_form(corner, loop, band, vlock, cycles):
    """One closed-loop run with every block as transistors (or the chosen stand-ins)."""
    t, v, t_first, seconds = loop.run(band, vlock, cycles)
    result = judge(t, v, corner.vdd, loop.w, t_first)
    if result is None:
        sys.exit("loop: too few reference and feedback edge pairs after the loop closed")
    write_cycles(corner.dir / "loop_cycles.csv", result, t, v)
    what = ("the schematic transistors, every block" if not loop.standins
            else f"a run with behavioural stand-ins for {', '.join(loop.standins)}")
    print(f"loop: one closed-loop run at {corner.name}; every figure below comes from {what}")
    print(f"vctrl_lock_v = {tail_mean(t, v, result, 'vctrl'):.4f}")
    print(f"initial_error_ps = {result['initial_error_ps']:.1f}")
    print(f"settle_spread_ps = {result['settle_spread_ps']:.1f}")
    print(f"period_dev_max_steps = {result['period_dev_max_steps']:.2f}")
    print(f"phase_error_ps = {result['phase_error_ps']:.2f}")
    print(f"power_mw = {result['power_mw']:.3f}")
    print(f"locked = {result['locked']}")
    print(f"loop_run_minutes = {seconds / 60:.2f}")


def two_run_form(corner, band, vlock, kvco, cycles, transistor_cycles):
    """DR-12: a settling run with the ring and the divider path behavioural (the ring fitted at
    this corner), then a run on transistors alone started in lock from the settling run. The
    transistor run's open-loop runs go beside the settling run, from the preset vctrl."""
    settle = Loop(corner, ["vco", "div", "creg", "psel", "pi"], ring_fit=(loop_target(), kvco, vlock))
    core = Loop(corner, [])
    with ThreadPoolExecutor(2) as pool:
        settling = pool.submit(settle.run, band, vlock, cycles, STEP_LATE, "settle")
        opening = pool.submit(core.prepare, band, vlock, "transistor")
        t, v, t_first, seconds_a = settling.result()
        prepared = opening.result()
    a = judge(t, v, corner.vdd, settle.w, t_first)
    if a is None:
        sys.exit("loop: settling run: too few reference and feedback edge pairs after the loop closed")
    write_cycles(corner.dir / "loop_cycles.csv", a, t, v)
    vctrl_end = float(np.interp(t[-1], t, v["vctrl"]))
    vc1_end = float(np.interp(t[-1], t, v["vc1"]))
    e_lock = a["phase_error_ps"] * 1e-12

    # transistors alone, from the preset vctrl that the settling run held, with fb a further PERTURB late
    t, v, t_first, seconds_b = core.run(band, vlock, transistor_cycles, e_lock + PERTURB, "transistor",
                                        prepared=prepared)
    b = judge(t, v, corner.vdd, core.w, t_first)
    if b is None:
        sys.exit("loop: transistor run: too few reference and feedback edge pairs after the loop closed")
    write_cycles(corner.dir / "transistor_cycles.csv", b, t, v)
    error = b["error"]
    r = b["ref_times"]
    rise = float(np.interp(r[4], t, v["vctrl"]) - np.interp(r[0], t, v["vctrl"]))
    # the pump must raise vctrl in the cycles where fb is later than on average, and lower it
    # where fb is earlier; vctrl is read 1 ns before each reference edge, outside the pulses
    before = np.interp(r - 1e-9, t, v["vctrl"])
    step = np.diff(before)
    spread = error[:-1] - np.mean(error[:-1])
    corr = float(np.corrcoef(spread, step)[0, 1]) if np.std(spread) > 0 and np.std(step) > 0 else 0.0
    corrected = int(corr > 0.5)
    holds = int(bool(np.all(np.abs(error[-LAST:]) < 250e-12)) and b["period_dev_max_steps"] <= 4)

    print(f"loop: settling run at {corner.name}: pump, filter, PFD, bias and buffer as transistors; ring "
          f"behavioural, fitted to the transistor ring at this corner; divider path behavioural")
    print(f"settle_initial_error_ps = {a['initial_error_ps']:.1f}")
    print(f"settle_spread_ps = {a['settle_spread_ps']:.1f}")
    print(f"settle_phase_error_ps = {a['phase_error_ps']:.2f}")
    settled = int(a["settled"] and a["within"])
    print(f"settle_period_dev_max_steps = {a['period_dev_max_steps']:.2f}")
    print(f"settle_settled = {settled}")
    print(f"settle_vctrl_end_v = {vctrl_end:.4f}")
    print(f"settle_c1_end_v = {vc1_end:.4f}")
    print(f"settle_run_minutes = {seconds_a / 60:.2f}")
    print(f"loop: transistor run at {corner.name}: every block transistors, {transistor_cycles} cycles from "
          f"vctrl {vlock:.4f} V and the settled phase, fb {PERTURB * 1e12:.0f} ps later than settled")
    print(f"transistor_initial_error_ps = {b['initial_error_ps']:.1f}")
    print(f"transistor_vctrl_rise_mv = {rise * 1e3:.3f}")
    print(f"transistor_correction_corr = {corr:.3f}")
    print(f"transistor_correction_right = {corrected}")
    print(f"period_dev_max_steps = {b['period_dev_max_steps']:.2f}")
    print(f"vctrl_lock_v = {tail_mean(t, v, b, 'vctrl'):.4f}")
    print(f"phase_error_ps = {b['phase_error_ps']:.2f}")
    print(f"power_mw = {b['power_mw']:.3f}")
    print(f"transistor_run_minutes = {seconds_b / 60:.2f}")
    print("loop: phase_error_ps, power_mw and period_dev_max_steps come from the transistor run; "
          "locked needs the settling run settled within 5 % of its 1.5 ns step and within 250 ps, and the "
          "transistor run correcting with the right sign, within 250 ps and within 4 steps on every period")
    print(f"locked = {int(settled and corrected and holds)}")


def loop_target():
    return RATIO_CODE / 256 * F_REF


def main():
    parser = argparse.ArgumentParser(description="closed transistor loop at N = 15 + 246/256")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--process", default="tt")
    parser.add_argument("--vdd", default="1.8")
    parser.add_argument("--temp", default="27")
    parser.add_argument("--workdir", default="build/loop")
    parser.add_argument("--form", choices=["two-run", "full"], default=FORM)
    parser.add_argument("--standins", default="", help="full form: blocks taken from the behavioural stand-ins")
    parser.add_argument("--band", type=int, help="skip the band search")
    parser.add_argument("--vctrl", type=float, help="skip the secant for the preset vctrl")
    parser.add_argument("--kvco", type=float, help="ring gain in Hz/V, with --band and --vctrl")
    parser.add_argument("--cycles", type=int, help="closed-loop cycles of the full form or of the settling run")
    parser.add_argument("--transistor-cycles", type=int, default=TRANSISTOR_CYCLES)
    args = parser.parse_args()

    corner = Corner(args)
    standins = [b for b in args.standins.split(",") if b]
    for block in standins:
        if block not in BLOCKS:
            sys.exit(f"loop: no block {block}")
    loop = Loop(corner, standins)
    devices = count_devices(loop.cells, loop.core())
    print(f"loop: corner {corner.name}, {devices} kit devices in the core, stand-ins: "
          f"{', '.join(standins) or 'none'}, form: {args.form}", flush=True)

    start = time.time()
    if args.band is not None and args.vctrl is not None:
        band, vlock, kvco = args.band, args.vctrl, (args.kvco or float("nan"))
    else:
        band, vlock, kvco = loop.preset()
    print(f"band = {band}")
    if not math.isnan(kvco):
        print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"vctrl_preset_v = {vlock:.4f}")
    print(f"devices = {devices}")
    if not math.isnan(kvco) and not standins:
        vlock, f_core = loop.calibrate(band, vlock, kvco)
        print(f"f_core_at_preset_mhz = {f_core / 1e6:.3f}")
        print(f"vctrl_calibrated_v = {vlock:.4f}")
    if args.form == "full":
        full_form(corner, loop, band, vlock, args.cycles or LOOP_CYCLES)
    else:
        if math.isnan(kvco):
            sys.exit("loop: the two-run form needs the ring's gain (run the preset, or give --kvco)")
        two_run_form(corner, band, vlock, kvco, args.cycles or SETTLE_CYCLES, args.transistor_cycles)
    print(f"bench_minutes = {(time.time() - start) / 60:.2f}")


if __name__ == "__main__":
    main()
