#!/usr/bin/env python3
# Huespan loop run

import argparse
import contextlib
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
BLOCKS = ["bias", "pfd", "cp", "lpf", "vco", "div", "creg", "psel", "pi", "obuf"]
PROCESS_LIB = {"tt": "tt", "ss": "ss", "ff": "ff", "sf": "sf", "fs": "fs"}

F_REF = 50e6
T_REF = 1 / F_REF
RATIO_CODE = 15 * 256 + 246          # N = 15 + 246/256, UQ5.8
TRIM = 11                            # the idle pump's trim in the ring decks: Icp = (10 + trim) * 2 uA
KVCO_REF = 287.4e6 / 798.05e6        # the probe's stand-in ring gain, a share of f per volt
# accumulator's code after reset: the code falls by 10 a cycle, so 85 puts the count of 15, the
# wrap to index 7 and tsel at the seventh of the last 16 cycles of a 17-cycle transistor run
CODE_PRESET = 85
STEP_LATE = 1.5e-9                   # fb starts this late against ref
# two-run form: transistor run B starts this much later than the settled phase; the run must
# start at least STEP_MIN away from it for its comparison with the model
STEP_B = 200e-12
STEP_MIN = 150e-12
# The logic takes its presets at ref edge 1 and presents the first count of the ratio at edge 2;
# the divider takes that count at its next reload, so from edge 3 on each ref edge lies between
# counts a period apart, and edge 3 is the first that a period can move without sweeping it
# across a counter edge. The PFD starts one edge later: at edge 3 it would compare the fb edge
# that ends the last count of 8, about 10.5 ns after the one before it, and the pairing of each
# reference edge with the fb edges within half a period would take both
MOVED_EDGE = 3
OPEN_CYCLES = 2                      # reference cycles with the loop open before it closes
LOOP_CYCLES = 60                     # full form: reference cycles with the loop closed
# two-run form: the settling run, long enough for the filter's tail; at 150 cycles the ss_hot run
# handed over a charge 0.11 mV above the ring's lock point, 1.1 ps of drift a cycle
SETTLE_CYCLES = 250
# two-run form: closed-loop cycles on transistors alone. Run A starts at the phase the balance
# run measured, so one cycle ahead of its judged 16 absorbs the aim's miss; run B needs the
# step's decay
TRANSISTOR_CYCLES = 17
STEP_CYCLES = 16
# two-run form: the balance run, a short closed-loop run on transistors alone beside the settling
# run, starts BALANCE_LEAD past the pump sweep's balance so that its errors spread enough for the
# regression of the filter's charge on them
BALANCE_CYCLES = 5
BALANCE_LEAD = 30e-12
# the balance run's first closed cycle is left out of its regression: at tt its charge lay 8 %
# under the line through the other four, whose slope matched the pump sweep's gain within 4 %
BALANCE_SKIP = 1
LAST = 16                            # cycles judged at the end
STEADY_MAX = 2e-12                   # run A: the last 8 errors' mean against the 8 before
STEP_LAST = 8                        # run B: cycles judged for slips and periods
# calibration runs: ring frequency from CAL_FROM to their end. The transistor runs' timing needs
# their edges to 99 ns; at ss_hot the ring still runs 0.01 % slow between 50 and 60 ns
CAL_FROM = 60e-9
CAL_STOP = 100e-9
CAL_OFFSET = 4e-3                    # the two calibration runs sit this far either side
DRIFT_MAX = 1e-12                    # handoff drift and error slope, each a reference cycle
# ring runs: frequency from RING_FROM to their end; the bias still pulls the period by a few
# tenths of a percent there, which the calibration run of the core takes out
RING_FROM = 8e-9
RING_STOP = 22e-9
RING_STEP = 0.05                     # ring runs: vctrl step for the gain
RUNS_AT_ONCE = 2                     # the bench is budgeted two cores
SLOTS = None                         # main() holds the bench to RUNS_AT_ONCE ngspice runs
TRTOL = 7                            # every transient deck; --trtol 1 for the comparison run
# largest time step of the transistor decks: at 25 ps most ring edges at ff_cold cost a Newton
# restart; 20 ps divides the reference edges' times, and the ss_hot decks stopped at an edge
MAX_STEP = "21p"
# the decks with behavioural stand-ins keep 25 ps: at 21 ps the ss_hot settling run stopped at
# the stand-in interpolator's comparator; their ring is an equation fitted at the corner, so the
# step does not move the frequency the calibration measured
STANDIN_STEP = "25p"
STANDINS = ["vco", "div", "creg", "psel", "pi"]   # two-run form: the settling run's behavioural blocks
FORM = "two-run"                     # the full transistor run takes over 30 minutes a corner
SB_PI_DELAY = 100e-12                # stand-in interpolator's delay line before fitting
PROBE_PERIODS = 5                    # the stand-in path's probe run, loop open
LPF_C1_NODE = "nc"                   # the filter node between R and C1
CODE_NODES = [f"sel{k}" for k in range(8)] + ["tsel"] + [f"w{k}" for k in range(32)]
PUMP_OFFSETS = [0.0, 0.0, 0.25e-9, -0.25e-9, 0.5e-9, -0.5e-9, 1.0e-9, -1.0e-9, 1.5e-9, -1.5e-9, 0.0]
MODEL_STEP = ROOT / "build/model/tb_model/tb_model"
PUMP_BENCH = ROOT / "benches/pump/pump.py"
LOGIC = ROOT / "rtl/huespan_logic.sv"
integrate = getattr(np, "trapezoid", None) or np.trapz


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


def standin_text(vdd, pi_delay):
    """The stand-ins at this corner's levels, with the interpolator's delay line."""
    text = (ROOT / "benches/loop/standins.sp").read_text()
    return (text.replace("VHALF", f"{vdd / 2:g}").replace("VFULL", f"{vdd:g}")
            .replace("PI_DELAY", f"{pi_delay * 1e12:.2f}p"))


def cells_text(corner, standins, pi_delay=SB_PI_DELAY):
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
    if standins and "lpf" in blocks:
        out = [selector_held_off(text) if text is blocks["lpf"] else text for text in out]
    if standins:
        extra, models = split_subckts(standin_text(corner.vdd, pi_delay))
        out += [line for line in models if line.startswith(".model")]
        out += [extra[b] for b in standins]
    return "\n\n".join(out) + "\n"


def selector_held_off(lpf):
    """The filter for the decks with behavioural stand-ins: its R, C1, C2 and preset switches,
    the switches' pfet gates tied to vdd where the selector's inverters hold them while every
    pre_* is low. With the inverters in, ngspice stopped these decks with "timestep too small"
    at their first time point (KLU, tt and ss_hot); the transistor decks keep the whole block."""
    kept, skip = [], False
    for line in lpf.splitlines():
        if line.startswith("+"):
            if not skip:
                kept.append(line)
            continue
        skip = bool(re.match(r"(?i)\s*xm[np]pb(mid|lo|hi)\s", line))
        if not skip:
            kept.append(line)
    text = "\n".join(kept)
    if re.search(r"(?i)\bpre_(mid|lo|hi)b\b", text.split("\n", 1)[0]):
        sys.exit("loop: the filter's port list names an inverted preset line")
    return re.sub(r"(?i)\bpre_(mid|lo|hi)b\b", "vdd", text)


def fitted_ring(vdd, f_lock, kvco, vlock):
    """The ring's stand-in fitted at this corner: linear in vctrl through the lock point."""
    extra, _ = split_subckts(standin_text(vdd, SB_PI_DELAY))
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


def solver_options():
    """One solver setting for every transient deck of the bench."""
    return f".option method=trap klu trtol={TRTOL}\n"


# Keep gmin stepping on in the core decks. Without it (gminsteps=0, once taken for speed at
# ff_cold) the quiet ring bias's core failed source stepping at ff_cold with vctrl 4 mV above
# the lock point, and ngspice fell back to a 10 us transient operating point that ran for hours.
CORE_OP = ""



def ngspice(deck, folder, name, minutes=60):
    # one thread a run; signoff's own start-up file says the same when it runs the bench
    if "SPICE_USERINIT_DIR" not in os.environ:
        (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
                                           f"set numdgt=10\nset xtrtol={TRTOL}\n")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with SLOTS or contextlib.nullcontext():
        start = time.time()
        try:
            done = subprocess.run(["ngspice", "-b", "-o", str(log), str(path)], cwd=folder,
                                  stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                  timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            sys.exit(f"loop: {name} ran out of time after {minutes} minutes")
        seconds = time.time() - start
    text = log.read_text(errors="replace") if log.exists() else ""
    if done.returncode != 0 or re.search(r"^\s*Error|simulation aborted|timestep too small|mismatched|cannot open|"
                                         r"failed to", text, re.I | re.M):
        print(f"loop: ngspice failed in {name}; see {log}", file=sys.stderr)
        sys.exit(1)
    # XSPICE lowers trtol to 1 unless the start-up file sets xtrtol; every deck must run alike
    if re.search(r"^\s*a\S*\s", deck, re.M | re.I):
        override = re.search(r"Override trtol to (\d+)", text)
        got = int(override.group(1)) if override else 1
        if got != TRTOL:
            sys.exit(f"loop: {name} ran at trtol {got}, not {TRTOL}: the start-up file needs set xtrtol={TRTOL}")
    usage = deck_usage(text)
    if usage:
        print(f"loop: {name}: {seconds / 60:.2f} min, " + ", ".join(usage), flush=True)
    return text


def deck_usage(log):
    """Time points, rejected points and analysis seconds from a log with rusage all."""
    found = []
    for label, pattern in (("time points", r"Transient timepoints = (\d+)"),
                           ("rejected", r"Rejected timepoints = (\d+)"),
                           ("iterations", r"Transient iterations = (\d+)"),
                           ("s in the analysis", r"Total analysis time \(seconds\) = ([\d.]+)"),
                           ("s loading devices", r"Transient load time = ([\d.]+)")):
        match = re.search(pattern, log)
        if match:
            found.append(f"{match.group(1)} {label}")
    return found


BENCH_CELLS = """
* bench reference buffer, kit devices
.subckt bench_inv vdd vss a y wn=2 wp=4
xn y a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w={wn} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w={wp} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends bench_inv
"""


def run_all(jobs):
    """Run the given callables, at most RUNS_AT_ONCE at a time, and return their results."""
    with ThreadPoolExecutor(RUNS_AT_ONCE) as pool:
        futures = [pool.submit(job) for job in jobs]
        return [future.result() for future in futures]


class Loop:
    def __init__(self, corner, standins, ring_fit=None, pi_delay=SB_PI_DELAY, trim=TRIM):
        self.corner = corner
        self.trim = trim
        self.standins = standins
        self.cells = cells_text(corner, standins, pi_delay)
        if ring_fit:
            blocks, _ = split_subckts(self.cells)
            self.cells = self.cells.replace(blocks["vco"], fitted_ring(corner.vdd, *ring_fit))
        self.vdd = corner.vdd
        self.w = RATIO_CODE / 256
        self.taps = {}

    def common(self):
        return self.corner.header() + self.cells + BENCH_CELLS + self.core() + "\n"

    def core(self):
        text = (ROOT / "spice/huespan_core.sp").read_text()
        if "vco" in self.standins:
            # the stand-in ring's phases are ideal: the buffer copies that even its loads go
            text = re.sub(r"(?m)^xobuf_load\d .*\n", "", text)
        return text

    def ring_ic(self):
        return ".ic v(xcore.xvco.th)=0\n" if "vco" in self.standins else ""

    # frequency of the ring at one band and vctrl, loaded as in the core, loop open
    def ring_frequency(self, band, vctrl, tag):
        """The bias feeds the ring and the pump (idle), as in the core; the divider and the
        buffer with its copies load the phases."""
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
xdiv vddc 0 {' '.join(ph)} {bus('m', 4)} ms tsel q {' '.join(f'd{k}' for k in range(8))} pchg div
xobuf vddc 0 ph0 en clk_out obuf
{loads}
cload clk_out 0 100f
{solver_options()}.save v(ph0) v(vlo) v(vhi)
.tran 20p {RING_STOP:.4e} 0 {MAX_STEP}
.control
run
rusage all
wrdata {data} v(ph0) v(vlo) v(vhi)
.endc
.end
"""
        ngspice(deck, self.corner.dir, f"ring_{tag}")
        t, v = read_wrdata(data, ["ph0", "vlo", "vhi"])
        self.taps[(band, vctrl)] = (float(v["vlo"][-1]), float(v["vhi"][-1]))
        edges = rising_edges(t, v["ph0"], vdd / 2)
        edges = edges[edges > RING_FROM]
        if len(edges) < 4:
            sys.exit(f"loop: ring_{tag}: the ring gave {len(edges)} edges after {RING_FROM * 1e9:.0f} ns")
        return (len(edges) - 1) / (edges[-1] - edges[0])

    # band whose frequency at vmid is nearest the target, and the ring's gain there
    def preset(self):
        """Two spread bands place the target; the band they point to is run at vmid and one
        step towards the target, then its neighbour when the target may lie nearer to it."""
        target = loop_target()
        vmid = self.vdd / 2
        seen = {}

        def measure(points):
            points = [p for p in points if p not in seen]
            found = run_all([lambda p=p: self.ring_frequency(p[0], p[1], f"b{p[0]}_{p[1]:.3f}")
                             for p in points])
            for point, f in zip(points, found):
                seen[point] = f
                print(f"loop: band {point[0]} at {point[1]:.3f} V: {f / 1e6:.1f} MHz", flush=True)

        # the period falls about linearly with the band code, as the bank's capacitance does
        low, high = 7, 13
        measure([(low, vmid), (high, vmid)])
        slope = (1 / seen[(high, vmid)] - 1 / seen[(low, vmid)]) / (high - low)
        if slope >= 0:
            sys.exit("loop: the ring's frequency does not rise with the band code")

        def near(band):
            return min(15, max(0, band))

        def guess(band):
            return 1 / (1 / seen[(high, vmid)] + (band - high) * slope)

        band = near(round(high + (1 / target - 1 / seen[(high, vmid)]) / slope))
        while True:
            side = 1 if seen.get((band, vmid), guess(band)) <= target else -1
            v1 = round(vmid + side * RING_STEP, 3)
            measure([(band, vmid), (band, v1)])
            f0 = seen[(band, vmid)]
            if (f0 <= target) != (side > 0):
                continue
            other = near(band + side)
            if other == band or abs(f0 - target) < 0.35 * abs(guess(other) - guess(band)):
                break
            measure([(other, vmid)])
            if abs(seen[(other, vmid)] - target) >= abs(f0 - target):
                break
            band = other
        kvco = (seen[(band, v1)] - f0) / (v1 - vmid)
        if kvco <= 0:
            sys.exit(f"loop: ring gain is not positive at band {band} ({kvco / 1e6:.1f} MHz/V)")
        vlock = vmid + (target - f0) / kvco
        print(f"loop: band {band}, kvco {kvco / 1e6:.1f} MHz/V, ring-deck lock point {vlock:.4f} V", flush=True)
        return band, vlock, kvco, self.taps[(band, vmid)]

    def logic_lines(self, band, delay, t_close):
        """The loop-run logic in d_cosim, its bridges and the core's code inputs."""
        vdd = self.vdd
        t_rst = delay + 0.5 * T_REF
        ties = []
        for group, value, width in (("r", RATIO_CODE, 13), ("b", band, 4), ("t", self.trim, 5), ("p", CODE_PRESET, 8)):
            for k, bit in zip(range(width - 1, -1, -1), bits(value, width)):
                ties.append(f"a{group}{k} {group}{k} {'lg_hi' if bit else 'lg_lo'}")
        inputs = " ".join([bus("r", 12), bus("b", 3), bus("t", 4), bus("p", 7)])
        outputs = (bus("m", 4) + " ms " + bus("c_in", 40) + " " + bus("band", 3) + " " + bus("trim", 4)
                   + " pfd_en lpf_set_logic lpf_setb_logic obuf_en bias_pd").split()
        digital = " ".join(f"lg_{name}" for name in outputs)
        driven = " ".join(f"dr_{name}" for name in outputs)
        drives = "\n".join(f"rdr_{name} dr_{name} {name} 2k" for name in outputs)
        program = "huespan_cosim.vvp"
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
acosim [lg_ref lg_rst lg_open {inputs}] [{digital}] lg_logic
adac [{digital}] [{driven}] lg_dac
{drives}
* the filter's preset selector stays off, driven low as the logic drives it: vctrl starts from
* its initial condition
cl_set lpf_set_logic 0 2f
cl_setb lpf_setb_logic 0 2f
vpre pre_off 0 0
rpre_mid pre_off pre_mid 2k
rpre_lo pre_off pre_lo 2k
rpre_hi pre_off pre_hi 2k
"""

    def core_deck(self, band, vlock, edges, t_close, t_stop, tag, vc1=None):
        vdd = self.vdd
        vc1 = vlock if vc1 is None else vc1
        delay = edges[0]
        data = self.corner.dir / f"{tag}.raw"
        codes = " ".join(f"v(xcore.{name})" for name in CODE_NODES)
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
+ pfd_en pre_mid pre_lo pre_hi obuf_en bias_pd huespan_core
cload clk_out 0 100f

.ic v(vctrl)={vlock:.5f} v(xcore.xlpf.{LPF_C1_NODE})={vc1:.5f}
{self.ring_ic()}{'' if self.standins else CORE_OP}{solver_options()}.save v(ref) v(xcore.fb) v(xcore.ph0) v(xcore.q) v(vctrl) v(xcore.xlpf.{LPF_C1_NODE}) i(vddc) {codes}
.tran 20p {t_stop:.5e} 0 {STANDIN_STEP if self.standins else MAX_STEP}
.control
set filetype=binary
run
rusage all
write {data} v(ref) v(xcore.fb) v(xcore.ph0) v(xcore.q) v(vctrl) v(xcore.xlpf.{LPF_C1_NODE}) i(vddc) {codes}
.endc
.end
"""

    def simulate(self, band, vlock, edges, t_close, t_stop, tag, vc1=None):
        ngspice(self.core_deck(band, vlock, edges, t_close, t_stop, tag, vc1), self.corner.dir, tag, minutes=120)
        t, v = read_raw(self.corner.dir / f"{tag}.raw",
                        ["ref", "fb", "ph0", "q", "vctrl", "vc1", "i_vdd"] + CODE_NODES)
        return t, v

    # open-loop runs that find fb's edges: a second, half a period later, only when needed
    def find_timing(self, band, vlock, step, tag, vc1=None, skip_first=False):
        first, moved = first_edges()
        for k, delay0 in enumerate((2e-9, 2e-9 + T_REF / 2)):
            if k == 0 and skip_first:
                continue
            edges = reference_edges(delay0, 0.0, moved, first + 3)
            t_stop = delay0 + (first + 1.35) * T_REF
            name = f"{tag}_align" if k == 0 else f"{tag}_align2"
            found = self.run_edges(*self.simulate(band, vlock, edges, 1e-3, t_stop, name, vc1))
            timing = self.align([(delay0, edges, found)], step, tag)
            if timing is not None:
                return timing
            print(f"loop: {tag}: no safe reference shift from the run starting at {delay0 * 1e9:.0f} ns", flush=True)
        sys.exit(f"loop: {tag}: no reference timing keeps the code capture away from the counter's edge")

    def run_edges(self, t, v):
        """The rising edges of ref, fb and q in a run."""
        return tuple(rising_edges(t, v[name], self.vdd / 2) for name in ("ref", "fb", "q"))

    # time the reference so that the first edge the PFD sees leads fb by step
    @staticmethod
    def align(runs, step, tag):
        """The closed-loop run repeats an open-loop run exactly up to one reference period,
        stretched or shortened while the loop is still open, that moves the later reference
        edges by less than a period without sweeping across a counter edge, so every count and
        code is captured as before and fb starts `step` late. Each run gives its reference
        timing and its ref, fb and q edges."""
        first, moved = first_edges()
        for delay0, edges, (ref, fb, q) in runs:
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
                      f"starts {step * 1e12:.1f} ps late", flush=True)
                return delay0, shift
        return None

    def run(self, band, vlock, cycles, step=STEP_LATE, tag="closed", vc1=None, timing=None):
        """A closed-loop run; timing (delay0, shift) from align(), or found here."""
        first, moved = first_edges()
        if timing is None:
            timing = self.find_timing(band, vlock, step, tag, vc1)
        delay0, shift = timing
        edges = reference_edges(delay0, shift, moved, first + cycles + 2)
        t_close = close_time(edges)
        t_stop = edges[first + cycles] + 1e-9
        start = time.time()
        t, v = self.simulate(band, vlock, edges, t_close, t_stop, tag, vc1)
        seconds = time.time() - start
        t_first = edges[first] - 0.25 * T_REF
        return t, v, t_first, seconds

    # the transistor core's ring either side of the ring-deck lock point, loop open
    def calibrate(self, band, vcenter):
        """The ring deck misses the core's ring by up to 1 %. Two open-loop runs of the whole
        core side by side, with the transistor run's own reference edges and solver settings,
        measure the ring CAL_OFFSET either side of the ring-deck lock point; their fb and q
        edges time the transistor run."""
        first, moved = first_edges()
        edges = reference_edges(2e-9, 0.0, moved, int(CAL_STOP / T_REF) + 2)
        points = [round(vcenter - CAL_OFFSET, 5), round(vcenter + CAL_OFFSET, 5)]
        found = run_all([lambda v=v, tag=tag: self.calibration_run(band, v, edges, tag)
                         for v, tag in zip(points, ("calibrate_low", "calibrate_high"))])
        line = RingLine(points, [f for f, _ in found], [run for _, run in found])

        # a lock point far outside the span is extrapolated: run the core there, and take the
        # line through that run and the nearer of the first two
        if line.outside(line.vlock) > CAL_OFFSET:
            print(f"loop: the line's lock point {line.vlock:.4f} V lies {line.outside(line.vlock) * 1e3:.1f} mV "
                  f"outside the calibrated span: a third calibration run there", flush=True)
            third = round(line.vlock, 5)
            f_third, run_third = self.calibration_run(band, third, edges, "calibrate_third")
            near = 0 if abs(third - points[0]) <= abs(third - points[1]) else 1
            pairs = sorted([(points[near], found[near][0], found[near][1]), (third, f_third, run_third)])
            line = RingLine([p[0] for p in pairs], [p[1] for p in pairs], [p[2] for p in pairs])
        print(f"loop: the core's ring line: {line.gain / 1e6:.1f} MHz/V through {line.v_low:.4f} and "
              f"{line.v_high:.4f} V, lock point {line.vlock:.4f} V", flush=True)
        return line

    def calibration_run(self, band, vctrl, edges, tag):
        t, v = self.simulate(band, vctrl, edges, 1e-3, CAL_STOP, tag)
        f = ring_frequency_after(t, v, self.vdd, CAL_FROM, tag)
        print(f"loop: the core's ring runs at {f / 1e6:.3f} MHz at {vctrl:.4f} V over "
              f"{CAL_FROM * 1e9:.0f} to {CAL_STOP * 1e9:.0f} ns", flush=True)
        return f, (2e-9, edges, (t, v))


def ring_frequency_after(t, v, vdd, t_from, tag):
    """The ring's mean frequency over its ph0 edges after t_from."""
    ph0 = rising_edges(t, v["ph0"], vdd / 2)
    ph0 = ph0[ph0 > t_from]
    if len(ph0) < 10:
        sys.exit(f"loop: {tag}: the ring gave {len(ph0)} edges after {t_from * 1e9:.0f} ns")
    return (len(ph0) - 1) / (ph0[-1] - ph0[0])


class RingLine:
    """The core's ring frequency against vctrl, the straight line through two calibration runs."""

    def __init__(self, points, frequencies, runs):
        (self.v_low, self.v_high), (self.f_low, self.f_high) = points, frequencies
        if not self.v_low < self.v_high:
            sys.exit("loop: the calibration points are not in rising order")
        self.gain = (self.f_high - self.f_low) / (self.v_high - self.v_low)
        if self.gain <= 0:
            sys.exit(f"loop: the core's ring gain is not positive ({self.gain / 1e6:.1f} MHz/V)")
        self.runs = runs
        self.vlock = self.v_low + (loop_target() - self.f_low) / self.gain

    def frequency(self, vctrl):
        return self.f_low + self.gain * (vctrl - self.v_low)

    def drift(self, vctrl):
        """fb's drift each reference cycle with the loop open at vctrl: N/f - T."""
        return T_REF * (loop_target() / self.frequency(vctrl) - 1)

    def outside(self, vctrl):
        """How far vctrl lies outside the calibrated span (0 inside)."""
        return max(self.v_low - vctrl, vctrl - self.v_high, 0.0)

    def nearest(self, vctrl):
        """The calibration run nearer vctrl, and its ring frequency."""
        if abs(vctrl - self.v_low) <= abs(vctrl - self.v_high):
            return self.runs[0], self.f_low
        return self.runs[1], self.f_high

    def edges_at(self, vctrl, vdd):
        """The reference timing of the calibration runs and their ref, fb and q edges taken
        linearly to vctrl."""
        (delay0, edges, (t_low, v_low)), (_, _, (t_high, v_high)) = self.runs
        low = [rising_edges(t_low, v_low[name], vdd / 2) for name in ("ref", "fb", "q")]
        high = [rising_edges(t_high, v_high[name], vdd / 2) for name in ("ref", "fb", "q")]
        weight = (vctrl - self.v_low) / (self.v_high - self.v_low)
        return delay0, edges, interpolated_edges(low, high, weight)


def interpolated_edges(low, high, weight):
    """ref from the low run; each fb and q edge at weight between its time in the low run (0)
    and the high run (1), the two runs' edges paired in order. The runs share their reference
    edges, so their counter edges may part by a few hundred ps but never by a quarter period;
    one run may hold one edge more at its start (before the logic's reset) or at its end."""
    ref, *pairs = low
    found = [ref]
    for name, a, b in zip(("fb", "q"), pairs, high[1:]):
        for x, y in ((a, b), (a[1:], b), (a, b[1:])):
            count = min(len(x), len(y))
            if count >= 2 and abs(len(x) - len(y)) <= 1 and np.all(np.abs(x[:count] - y[:count]) <= T_REF / 4):
                found.append(x[:count] + weight * (y[:count] - x[:count]))
                break
        else:
            sys.exit(f"loop: the calibration runs' {name} edges do not pair up: "
                     f"{' '.join(f'{e * 1e9:.3f}' for e in a[:12])} ns against "
                     f"{' '.join(f'{e * 1e9:.3f}' for e in b[:12])} ns")
    return tuple(found)


def pump_sweep(corner, trim, vlock):
    """The pump's gain from a phase-offset sweep of the PFD and pump, vctrl held at the lock
    point: charge each reference cycle against fb's offset, one offset a cycle. Returns the
    gain (charge per second of offset), the charge at zero offset and the UP pulse there."""
    vdd = corner.vdd
    cells = cells_text(corner, [])
    first = 2e-9 + T_REF
    ref_edges = [first + k * T_REF for k in range(len(PUMP_OFFSETS))]
    fb_edges = [r + d for r, d in zip(ref_edges, PUMP_OFFSETS)]
    levels = "\n".join(f"v{name} {name} 0 {bit * vdd}" for name, bit in zip(bus("trim", 4).split(), bits(trim, 5)))
    stop = ref_edges[-1] + T_REF / 2
    data = corner.dir / "pump_sweep.dat"
    deck = f"""* huespan pump gain
{corner.header()}{cells}{BENCH_CELLS}
vddc vddc 0 {vdd}
vdda vdda 0 {vdd}
vpd pd 0 0
ven en 0 {vdd}
{levels}
vref ref_src 0 pwl({reference_pwl(ref_edges, vdd)})
rref ref_src ref_in 50
xrb1 vdda 0 ref_in ref_b bench_inv wn=1 wp=2
xrb2 vdda 0 ref_b ref bench_inv wn=2 wp=4
vfb fb_src 0 pwl({reference_pwl(fb_edges, vdd)})
rfb fb_src fb_in 50
xfb1 vdda 0 fb_in fb_b bench_inv wn=1 wp=2
xfb2 vdda 0 fb_b fb bench_inv wn=2 wp=4
xbias vddc 0 pd ibn_vco ibn_ota icp_ref vmid vlo vhi bias
xring_in ibn_vco ibn_vco 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpfd vddc 0 ref fb en up upb dn dnb pfd
xcp vddc 0 up upb dn dnb {bus('trim', 4)} icp_ref ibn_ota vctrl cp
vhold vctrl 0 {vlock:.5f}
{solver_options()}.save v(ref) v(fb) v(up) i(vhold)
.tran 20p {stop:.5e} 0 {MAX_STEP}
.control
run
rusage all
wrdata {data} v(ref) v(fb) v(up) i(vhold)
.endc
.end
"""
    ngspice(deck, corner.dir, "pump_sweep")
    t, v = read_wrdata(data, ["ref", "fb", "up", "i"])
    ref = rising_edges(t, v["ref"], vdd / 2)
    if len(ref) != len(PUMP_OFFSETS):
        sys.exit(f"loop: pump_sweep: {len(ref)} reference edges, expected {len(PUMP_OFFSETS)}")
    offsets, charges = pump_charges(t, v, ref, rising_edges(t, v["fb"], vdd / 2))
    # the gain over every offset; the balance from the cycles at zero offset after the first
    gain = np.polyfit(offsets[1:], charges[1:], 1)[0]
    zero = np.abs(offsets) < 1e-12
    zero[0] = False
    charge0 = np.mean(charges[zero])
    rise = rising_edges(t, v["up"], vdd / 2)
    fall = rising_edges(t, -v["up"], -vdd / 2)
    rise = rise[rise > ref[-1] - 1e-9]
    fall = fall[fall > rise[0]] if len(rise) else fall[:0]
    if len(rise) == 0 or len(fall) == 0:
        sys.exit("loop: pump_sweep: no UP pulse at the last, zero-offset reference edge")
    return float(gain), float(charge0), float(fall[0] - rise[0])


def pump_charges(t, v, ref, fb):
    """fb's offset behind each reference edge and the charge into vctrl in that cycle: the
    current through the holding source, which sinks what the pump sends into vctrl, from 5 ns
    before the edge to 15 ns after it."""
    offsets, charges = [], []
    for r in ref:
        near = fb[np.abs(fb - r) < T_REF / 2]
        if len(near) != 1:
            sys.exit(f"loop: pump_sweep: no single fb edge near the reference edge at {r * 1e9:.1f} ns")
        keep = (t >= r - 5e-9) & (t <= r + 15e-9)
        offsets.append(near[0] - r)
        charges.append(float(integrate(v["i"][keep], t[keep])))
    return np.array(offsets), np.array(charges)


def filter_fit(corner, vlock):
    """R, C1 and C2 as the pump sees them, with the idle pump and the preset selector off:
    C2 from vctrl's admittance at 1 GHz, where C1's branch is only R; then R and C1 from
    1/(Y - j w C2) = R + 1/(j w C1) at 1 MHz."""
    vdd = corner.vdd
    cells = cells_text(corner, [])
    data = corner.dir / "filter_ac.dat"
    deck = f"""* huespan filter as the pump sees it
{corner.header()}{cells}
vddc vddc 0 {vdd}
vpd pd 0 0
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
{chr(10).join(f"v{name} {name} 0 0" for name in bus('trim', 4).split())}
vpre_mid pre_mid 0 0
vpre_lo pre_lo 0 0
vpre_hi pre_hi 0 0
xbias vddc 0 pd ibn_vco ibn_ota icp_ref vmid vlo vhi bias
xring_in ibn_vco ibn_vco 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcp vddc 0 up upb dn dnb {bus('trim', 4)} icp_ref ibn_ota vctrl cp
xlpf vddc 0 vctrl vmid vlo vhi pre_mid pre_lo pre_hi lpf
* a 1 GOhm tie to the lock point sets the operating point; it is 2,000 times C1's impedance at 1 MHz
vtie tie 0 {vlock:.5f}
rtie tie vctrl 1g
iac 0 vctrl dc 0 ac 1
.option method=trap
.ac dec 1 1e6 1e9
.control
run
rusage all
wrdata {data} real(v(vctrl)) imag(v(vctrl))
.endc
.end
"""
    ngspice(deck, corner.dir, "filter_ac")
    data_rows = np.loadtxt(data)
    if data_rows.ndim != 2 or data_rows.shape[1] != 4 or len(data_rows) != 4:
        sys.exit(f"loop: filter_ac: {data_rows.shape} values, expected four frequencies of two columns")
    rows = data_rows[[0, -1]]
    return filter_from_impedance(rows[:, 0], rows[:, 1] + 1j * rows[:, 3])


def filter_from_impedance(freqs, z):
    """R, C1 and C2 of the series R-C1 branch beside C2, from vctrl's impedance at a middle
    frequency and at one far above the branch's corner."""
    (f_mid, f_high), (z_mid, z_high) = freqs, z
    if not (0 < f_mid < f_high) or z_mid == 0 or z_high == 0:
        sys.exit("loop: filter fit needs a middle and a high frequency with nonzero impedance")
    c2 = (1 / z_high).imag / (2 * math.pi * f_high)
    branch = 1 / (1 / z_mid - 2j * math.pi * f_mid * c2)
    r, c1 = branch.real, -1 / (2 * math.pi * f_mid * branch.imag)
    if min(r, c1, c2) <= 0:
        sys.exit(f"loop: filter fit gave R {r:.3g}, C1 {c1:.3g}, C2 {c2:.3g}: not a passive filter")
    return r, c1, c2


def model_step(corner, values, first_error):
    """The real-number model's phase error e(k) for the settling run's step. The model places
    its step by shifting the ring's phase at an fb edge, and where that shift moves a code
    capture by a cycle its first error lands a code step away; the step is then moved by the
    difference and the model run again, at most three times."""
    errors = []
    for _ in range(3):
        errors = model_run(corner, values)
        miss = first_error - errors[0]
        if abs(miss) < 1e-12:
            return errors
        values = dict(values, step=values["step"] + miss)
    sys.exit(f"loop: the model's first error stays {miss * 1e12:.1f} ps from the settling run's")


def model_run(corner, values):
    """One step run of the real-number model from a parameter file of this corner's values."""
    if not MODEL_STEP.exists():
        sys.exit(f"loop: {MODEL_STEP.relative_to(ROOT)} is missing: run make first")
    path = corner.dir / "model.params"
    path.write_text("# fitted by the loop bench at this corner\n"
                    + "".join(f"{key} = {value:.9g}\n" for key, value in values.items()))
    done = subprocess.run([str(MODEL_STEP), f"+params={path}", "+mode=step", "+verilator+quiet"],
                          stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, timeout=600)
    (corner.dir / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        sys.exit(f"loop: the model's step run failed; see {corner.dir / 'model.log'}")
    try:
        errors = np.array([float(line) for line in done.stdout.split()])
    except ValueError:
        sys.exit(f"loop: the model's step run printed a line that is not a number; see {corner.dir / 'model.log'}")
    if len(errors) != int(values["cycles"]):
        sys.exit(f"loop: the model printed {len(errors)} cycles, expected {int(values['cycles'])}")
    return errors


def step_error(e_transistor, e_model):
    """Largest gap between two phase-step responses as a share of the first one's step."""
    n = min(len(e_transistor), len(e_model))
    if n < 2 or e_transistor[0] == 0:
        sys.exit("loop: no step response to compare")
    gap = np.abs(np.asarray(e_transistor[:n]) - np.asarray(e_model[:n]))
    return float(np.max(gap) / abs(e_transistor[0])), int(np.argmax(gap))


def sequencer_trim(kvco, taps):
    """The trim the sequencer's calibration keeps for this gain and the bias block's vlo and vhi
    taps, by the pump bench's arithmetic in the logic's integers. Returns the trim and the
    count span."""
    spec = importlib.util.spec_from_file_location("pump_bench", PUMP_BENCH)
    pump = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(pump)
        logic = LOGIC.read_text()
        count_length = pump.logic_parameter(logic, "CountLength")
        trim_product = pump.logic_parameter(logic, "TrimProduct")
        return pump.calibration_trim(kvco, taps[0], taps[1], RATIO_CODE, count_length, trim_product)
    except (OSError, ValueError, AttributeError) as error:
        sys.exit(f"loop: no trim: {error}")


def first_edges():
    """Index of the PFD's first reference edge, and of the first edge after the moved period."""
    first = OPEN_CYCLES + 2
    if first <= MOVED_EDGE:
        sys.exit(f"loop: the PFD's first edge {first} is not after the moved period's edge {MOVED_EDGE}")
    return first, MOVED_EDGE


def close_time(edges):
    """When loop-open falls: 2 ns after the reference edge two before the PFD's first, so that the
    logic drops the preset switch at the next edge and enables the PFD on the ref fall after it."""
    first, _ = first_edges()
    return edges[first - 2] + 2e-9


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


def read_raw(path, names):
    """An ngspice binary rawfile of real vectors: the time scale, then the named vectors in the
    order they were written. The whole core's settling run wrote 388 MB as wrdata text."""
    try:
        raw = path.read_bytes()
        start = raw.index(b"Binary:\n") + len(b"Binary:\n")
    except (OSError, ValueError):
        sys.exit(f"loop: {path} is missing or is not a binary rawfile")
    head = dict(line.split(":", 1) for line in raw[:start].decode(errors="replace").splitlines() if ":" in line)
    variables, points = int(head.get("No. Variables", 0)), int(head.get("No. Points", 0))
    if "real" not in head.get("Flags", "") or variables != len(names) + 1:
        sys.exit(f"loop: {path} holds {variables} real vectors, expected {len(names) + 1}")
    data = np.frombuffer(raw, dtype="<f8", offset=start)
    if len(data) != variables * points:
        sys.exit(f"loop: {path} holds {len(data)} values, expected {variables} vectors of {points} points")
    data = data.reshape(points, variables)
    return data[:, 0].copy(), {name: data[:, k + 1].copy() for k, name in enumerate(names)}


def captured_codes(t, v, vdd, times):
    """The code p = 32 i + s that creg holds at each of the given times, and its tsel; -1
    where the select is not two adjacent hot bits."""
    codes, tsels = [], []
    for when in times:
        # interpolate within the few points around each time: over the whole record, 41 nodes
        # at each of the settling run's 250 fb edges took a minute
        near = np.searchsorted(t, when)
        window = slice(max(near - 2, 0), near + 2)
        level = {name: np.interp(when, t[window], v[name][window]) > vdd / 2 for name in CODE_NODES}
        index = [k for k in range(8) if level[f"sel{k}"] and level[f"sel{(k + 1) % 8}"]]
        count = sum(level[f"w{k}"] for k in range(32))
        if len(index) != 1 or sum(level[f"sel{k}"] for k in range(8)) != 2:
            codes.append(-1)
        else:
            i = index[0]
            codes.append(32 * i + (count if i % 2 == 0 else (32 - count) % 32))
        tsels.append(int(level["tsel"]))
    return codes, tsels


def path_delay(t, v, vdd, t_from):
    """fb's delay behind the ring: t(fb) - t(ph0 before q) - (1.5 + p/256) T, the median over
    the fb edges after t_from, with p the code creg holds."""
    fb = rising_edges(t, v["fb"], vdd / 2)
    q = rising_edges(t, v["q"], vdd / 2)
    ph0 = rising_edges(t, v["ph0"], vdd / 2)
    found = []
    for edge in fb[fb > t_from]:
        before = q[q < edge]
        if len(before) == 0:
            continue
        q_edge = before[-1]
        clock = ph0[ph0 < q_edge]
        ring = ph0[(ph0 > q_edge - 3e-9) & (ph0 < q_edge + 3e-9)]
        if len(clock) == 0 or len(ring) < 3:
            continue
        period = float(np.mean(np.diff(ring)))
        code = captured_codes(t, v, vdd, [edge])[0][0]
        if code < 0:
            continue
        found.append(edge - clock[-1] - (1.5 + code / 256) * period)
    if not found:
        sys.exit("loop: no fb edge gave a path delay")
    return float(np.median(found))


def judge(t, v, vdd, w, t_close, last=LAST):
    """Per-cycle phase error, lock, period check and power from one closed-loop run."""
    ref = rising_edges(t, v["ref"], vdd / 2)
    fb = rising_edges(t, v["fb"], vdd / 2)
    ph0 = rising_edges(t, v["ph0"], vdd / 2)
    q = rising_edges(t, v["q"], vdd / 2)
    ref = ref[ref > t_close]

    # pair each reference edge with its one fb edge; a reference edge whose half-period
    # window lies inside the record and holds no single fb edge is a slip
    pairs, slips = [], 0
    for r in ref:
        near = fb[np.abs(fb - r) < T_REF / 2]
        if len(near) == 1:
            pairs.append((r, near[0]))
        elif r + T_REF / 2 <= t[-1]:
            slips += 1
    if len(pairs) < last + 2:
        return None
    r = np.array([p[0] for p in pairs])
    f = np.array([p[1] for p in pairs])
    error = f - r
    tail = slice(len(error) - last, len(error))
    e_last = error[tail]
    mean_error = float(np.mean(e_last))
    spread = float(np.max(np.abs(e_last - mean_error)))
    slope = float(np.polyfit(np.arange(last), e_last, 1)[0])
    early_mean, late_mean = float(np.mean(e_last[:last // 2])), float(np.mean(e_last[last // 2:]))

    # every judged fb period against W ring periods, and the count that ended it
    deviation, counts = [], []
    for k in range(len(f) - last, len(f)):
        inside = ph0[(ph0 >= f[k - 1]) & (ph0 <= f[k])]
        if len(inside) < 2 or f[k] - f[k - 1] > 1.5 * T_REF:
            deviation.append(math.inf)
            counts.append(-1)
            continue
        ring_t = float(np.mean(np.diff(inside)))
        deviation.append(((f[k] - f[k - 1]) - w * ring_t) / (ring_t / 256))
        ends = q[q < f[k]]
        counts.append(int(round((ends[-1] - ends[-2]) / ring_t)) if len(ends) >= 2 else -1)
    codes, tsels = captured_codes(t, v, vdd, f[len(f) - last:])
    indices = [c // 32 if c >= 0 else -1 for c in codes]
    wraps = sum(1 for a, b in zip(indices, indices[1:]) if a == 0 and b == 7)

    start, stop = r[len(r) - last], r[-1]
    keep = (t >= start) & (t <= stop)
    current = integrate(-v["i_vdd"][keep], t[keep]) / (stop - start)

    # settled: the judged errors' mean and their spread about it, each within 5 % of the step
    step = abs(error[0])
    settled = abs(mean_error) < 0.05 * step and spread < 0.05 * step
    within = bool(np.all(np.abs(e_last) < 250e-12))
    periods_ok = max(abs(d) for d in deviation) <= 4
    return {
        "cycles": len(error),
        "error": error,
        "ref_times": r,
        "slips": slips,
        "initial_error_ps": error[0] * 1e12,
        "phase_error_ps": mean_error * 1e12,
        "settle_spread_ps": spread * 1e12,
        "slope_ps": slope * 1e12,
        "early_mean_ps": early_mean * 1e12,
        "late_mean_ps": late_mean * 1e12,
        "steady_ps": (late_mean - early_mean) * 1e12,
        "period_dev_max_steps": max(abs(d) for d in deviation),
        "counts": counts,
        "codes": codes,
        "indices": indices,
        "tsels": tsels,
        "has_count_15": int(15 in counts),
        "has_tsel": int(any(tsels)),
        "has_wrap": int(wraps > 0),
        "power_mw": current * vdd * 1e3,
        "settled": bool(settled),
        "within": within and slips == 0,
        "periods_ok": bool(periods_ok),
        "locked": int(settled and within and periods_ok and slips == 0),
    }


def print_judged(result, prefix="", run=""):
    """The counts, codes and indices of the judged cycles."""
    print(f"loop: {run}judged counts M: {' '.join(str(c) for c in result['counts'])}")
    print(f"loop: {run}judged codes p: {' '.join(str(c) for c in result['codes'])}")
    print(f"loop: {run}judged indices: {' '.join(str(i) for i in result['indices'])}; "
          f"tsel: {' '.join(str(s) for s in result['tsels'])}")
    print(f"{prefix}judged_count_15 = {result['has_count_15']}")
    print(f"{prefix}judged_tsel = {result['has_tsel']}")
    print(f"{prefix}judged_wrap = {result['has_wrap']}")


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
    print_judged(result)
    print(f"vctrl_lock_v = {tail_mean(t, v, result, 'vctrl'):.4f}")
    print(f"initial_error_ps = {result['initial_error_ps']:.1f}")
    print(f"settle_spread_ps = {result['settle_spread_ps']:.1f}")
    print(f"period_dev_max_steps = {result['period_dev_max_steps']:.2f}")
    print(f"phase_error_ps = {result['phase_error_ps']:.2f}")
    print(f"power_mw = {result['power_mw']:.3f}")
    locked = result["locked"] and result["has_count_15"] and result["has_tsel"] and result["has_wrap"]
    print(f"locked = {int(locked)}")
    print(f"loop_run_minutes = {seconds / 60:.2f}")


def probe_run(corner):
    """The stand-in path's own delay, loop open: the stand-in ring ignores the band and is
    fitted to run at the target from its starting vctrl, so this run needs no band search."""
    target = loop_target()
    vstart = corner.vdd / 2
    probe = Loop(corner, STANDINS, ring_fit=(target, KVCO_REF * target, vstart))
    # five periods, for the median over the fb edges after the first two
    edges = reference_edges(2e-9, 0.0, 0, PROBE_PERIODS + 3)
    t, v = probe.simulate(0, vstart, edges, 1e-3, edges[PROBE_PERIODS] + 0.5 * T_REF, "probe")
    return path_delay(t, v, corner.vdd, 2 * T_REF)


def settled_state(t, v, result):
    """vctrl and C1 1 ns before the settling run's last reference edge, the pump idle."""
    when = result["ref_times"][-1] - 1e-9
    return float(np.interp(when, t, v["vctrl"])), float(np.interp(when, t, v["vc1"])), when


def correction(t, v, result):
    """C1's step each cycle regressed on the phase error of the edge between: the pump must
    move C1 by Icp*e/C1 with the sign of e. Returns the correlation, the slope and the offset."""
    error = result["error"]
    c1 = np.interp(result["ref_times"] - 1e-9, t, v["vc1"])
    c1_step = np.diff(c1)
    if np.std(error[:-1]) > 0 and np.std(c1_step) > 0:
        corr = float(np.corrcoef(error[:-1], c1_step)[0, 1])
        slope, offset = np.polyfit(error[:-1], c1_step, 1)
        return corr, float(slope), float(offset)
    return 0.0, 0.0, 0.0


def run_b_step(stepped, held):
    """Run B's first error counted from run A's static phase error; the bench stops when it is
    under STEP_MIN, since the model's gap would then be measured on a small step."""
    step = stepped["error"][0] - held["phase_error_ps"] * 1e-12
    if step < STEP_MIN:
        sys.exit(f"loop: transistor run B started {step * 1e12:.1f} ps from run A's static phase error, "
                 f"under {STEP_MIN * 1e12:.0f} ps")
    return float(step)


def transistor_aims(settled_phase, balance_start, balance_aim):
    """fb's aims for runs A and B: the settled phase and STEP_B later, each less the balance
    run's miss (its first error less its aim). Returns the aims and the miss."""
    miss = float(balance_start - balance_aim)
    return {"a": settled_phase - miss, "b": settled_phase - miss + STEP_B}, miss


def balance_phase(t, v, result, c1, c2, skip=BALANCE_SKIP):
    """The filter's charge C1 v(C1) + C2 v(vctrl) 1 ns before each reference edge, its step over
    each cycle regressed on the error of the edge between, the first `skip` cycles left out.
    Returns the error at which the regression puts no charge (nan unless the charge rises with
    the error), the slope and the correlation."""
    error = np.asarray(result["error"])
    when = np.asarray(result["ref_times"]) - 1e-9
    charge = c1 * np.interp(when, t, v["vc1"]) + c2 * np.interp(when, t, v["vctrl"])
    step = np.diff(charge)[skip:]
    error = error[skip:-1]
    if len(step) < 2 or np.std(error) == 0 or np.std(step) == 0:
        return float("nan"), 0.0, 0.0
    slope, offset = np.polyfit(error, step, 1)
    corr = float(np.corrcoef(error, step)[0, 1])
    return zero_charge_phase(slope, offset), float(slope), corr


def zero_charge_phase(gain, offset):
    """The phase error at which the regression of correction() puts no charge on C1."""
    return -offset / gain if gain > 0 else float("nan")


def count_dip(result, last=LAST):
    """The error at the first judged cycle with a count of 15 less the mean of its two
    neighbours, and that cycle's index in the run; None when no judged cycle inside the
    window's ends has that count."""
    error = result["error"][-last:]
    for k, count in enumerate(result["counts"]):
        if count == 15 and 0 < k < len(error) - 1:
            return float(error[k] - (error[k - 1] + error[k + 1]) / 2), len(result["error"]) - last + k
    return None


def two_run_verdict(settle, held, stepped, drift, corr, c1_gain):
    """Lock from the settling run, transistor run A (held at the settled phase), transistor
    run B (the step), the predicted handoff drift and run B's correction; each part is
    returned beside it."""
    parts = {
        "settled": int(settle["settled"] and settle["within"]),
        "drift": int(abs(drift) < DRIFT_MAX),
        "corrected": int(corr > 0.5 and c1_gain > 0 and stepped["slips"] == 0),
        "holds": int(held["within"] and held["periods_ok"]),
        "slope": int(abs(held["slope_ps"]) < DRIFT_MAX * 1e12),
        "steady": int(abs(held["steady_ps"]) < STEADY_MAX * 1e12),
        "events": int(held["has_count_15"] and held["has_tsel"] and held["has_wrap"]),
    }
    parts["locked"] = int(all(parts.values()))
    return parts


def two_run_form(corner, band, vlock0, kvco, taps, cycles, transistor_cycles, step_cycles, probe):
    """Two open-loop calibration runs of the core give its ring line; a settling run
    with the ring and the divider path behavioural, fitted to that line, takes the 1.5 ns
    step. Beside it a short closed-loop run on transistors alone measures the phase at which the
    filter's charge stops moving. Two runs on transistors alone then start from the settling
    run's final vctrl and C1, run A at that phase and run B a step away from it."""
    target = loop_target()
    trim, span = sequencer_trim(kvco, taps)
    print(f"loop: taps {taps[0]:.4f} and {taps[1]:.4f} V, count span {span}: trim {trim}, Icp {10 + trim} units",
          flush=True)
    core = Loop(corner, [], trim=trim)
    links = {}

    # calibrate the core's ring either side of the ring-deck lock point
    start = time.time()
    line = core.calibrate(band, vlock0)
    links["calibration"] = time.time() - start
    vlock = line.vlock
    (_, _, (t_c, v_c)), _ = line.nearest(vlock)
    delay_tr = path_delay(t_c, v_c, corner.vdd, 2 * T_REF)
    delay_sb = probe.result()
    pi_delay = SB_PI_DELAY + delay_tr - delay_sb
    if pi_delay < 10e-12:
        sys.exit(f"loop: the stand-in path is slower than the transistors by {(delay_sb - delay_tr) * 1e12:.0f} ps")

    # settle from the 1.5 ns step on the core's ring line; beside it, the pump's gain and the
    # filter as the model needs them, then the balance run
    settle = Loop(corner, STANDINS, ring_fit=(target, line.gain, vlock), pi_delay=pi_delay, trim=trim)

    def beside_settle():
        pump = pump_sweep(corner, trim, vlock)
        lpf = filter_fit(corner, vlock)
        aim = -pump[1] / pump[0] + BALANCE_LEAD
        timing = core.align([line.edges_at(vlock, corner.vdd)], aim, "transistor_balance")
        if timing is None:
            print("loop: transistor_balance: no safe reference shift in the calibration runs", flush=True)
        run = core.run(band, vlock, BALANCE_CYCLES, aim, "transistor_balance", vc1=vlock, timing=timing)
        return pump, lpf, aim, run

    start = time.time()
    (t_a, v_a, first_a, seconds_settle), (pump, lpf, balance_aim, balance_run) = run_all([
        lambda: settle.run(band, vlock, cycles, STEP_LATE, "settle"), beside_settle])
    links["settle"] = time.time() - start
    a = judge(t_a, v_a, corner.vdd, settle.w, first_a)
    if a is None:
        sys.exit("loop: settling run: too few reference and feedback edge pairs after the loop closed")
    write_cycles(corner.dir / "loop_cycles.csv", a, t_a, v_a)
    delay_settle = path_delay(t_a, v_a, corner.vdd, first_a)
    vctrl_h, vc1_h, t_hand = settled_state(t_a, v_a, a)

    # with the pump idle the handed-over vctrl and C1 share their charge within R*C2 (14 ns at
    # tt), long before the loop closes: the ring runs at that voltage, not at vctrl's ripple
    pump_gain, charge0, reset_width = pump
    r_fit, c1_fit, c2_fit = lpf
    v_charge = (c1_fit * vc1_h + c2_fit * vctrl_h) / (c1_fit + c2_fit)
    drift = line.drift(v_charge)

    # the transistor loop's own settled phase: where the balance run's charge each cycle is zero
    t, v, t_first, seconds_balance = balance_run
    balance = judge(t, v, corner.vdd, core.w, t_first, last=BALANCE_CYCLES - 2)
    if balance is None:
        sys.exit("loop: balance run: too few reference and feedback edge pairs after the loop closed")
    settled_phase, balance_gain, balance_corr = balance_phase(t, v, balance, c1_fit, c2_fit)
    if math.isnan(settled_phase):
        sys.exit("loop: balance run: the filter's charge each cycle does not rise with the phase error")

    # hand the settled state to two transistor runs side by side, the reference timed from the
    # calibration runs' edges taken to the handed-over charge: run A at the balance run's phase,
    # run B STEP_B later; scaling one run's edges from time zero missed its aim by 30 ps at ff_cold.
    # The aims are moved by the balance run's own miss: at tt it and run A both started about
    # 2.5 ps early, with nearly the same reference shift
    aims, balance_miss = transistor_aims(settled_phase, balance["error"][0], balance_aim)
    counts = {"a": transistor_cycles, "b": step_cycles}
    calibrated = line.edges_at(v_charge, corner.vdd)
    timings = {}
    for run in ("a", "b"):
        timings[run] = core.align([calibrated], aims[run], f"transistor_{run}")
        if timings[run] is None:
            print(f"loop: transistor_{run}: no safe reference shift in the calibration runs", flush=True)
            timings[run] = core.find_timing(band, vctrl_h, aims[run], f"transistor_{run}", vc1=vc1_h,
                                            skip_first=True)
    start = time.time()
    runs = dict(zip(("a", "b"), run_all([
        lambda run=run: core.run(band, vctrl_h, counts[run], aims[run], f"transistor_{run}", vc1=vc1_h,
                                 timing=timings[run]) for run in ("a", "b")])))
    links["transistor"] = time.time() - start

    # run A: the static phase error, power and the period and count check
    t, v, t_first, seconds_held = runs["a"]
    held = judge(t, v, corner.vdd, core.w, t_first)
    if held is None:
        sys.exit("loop: transistor run A: too few reference and feedback edge pairs after the loop closed")
    write_cycles(corner.dir / "transistor_a_cycles.csv", held, t, v)
    _, held_gain, held_offset = correction(t, v, held)
    dip = count_dip(held)
    vctrl_lock = tail_mean(t, v, held, "vctrl")

    # run B: the correction of a step and the model's gap from the run's own start
    t, v, t_first, seconds_stepped = runs["b"]
    stepped = judge(t, v, corner.vdd, core.w, t_first, last=STEP_LAST)
    if stepped is None:
        sys.exit("loop: transistor run B: too few reference and feedback edge pairs after the loop closed")
    write_cycles(corner.dir / "transistor_b_cycles.csv", stepped, t, v)
    corr, c1_gain, c1_offset = correction(t, v, stepped)
    step_b = run_b_step(stepped, held)

    # the model at this corner, from the settling run's step and from run B's start
    start = time.time()
    values = {
        "f_ref": F_REF, "vdd": corner.vdd, "vdd_nominal": corner.vdd, "temp": corner.temp,
        "pump_gain": pump_gain, "t_reset": reset_width, "mismatch": charge0 / (pump_gain * reset_width),
        "i_leak": 0.0, "r": r_fit, "c1": c1_fit, "c2": c2_fit, "vco_tc": 0.0, "vco_push": 0.0,
        "band": band, "trim": trim, "ratio": RATIO_CODE / 256, "f_lock": target, "kvco": line.gain,
        "v_lock": vlock, "v_start": vlock, "path_delay": delay_settle, "step": a["error"][0],
        "cycles": len(a["error"]), "open_cycles": OPEN_CYCLES, "code_preset": CODE_PRESET}
    e_model = model_step(corner, values, a["error"][0])
    settle_gap, settle_worst = step_error(a["error"], e_model)
    e_model_b = model_step(corner, dict(values, v_start=v_charge, path_delay=delay_tr, step=stepped["error"][0],
                                        cycles=len(stepped["error"])), stepped["error"][0])
    stepped_gap, stepped_worst = step_error(stepped["error"], e_model_b)
    links["model"] = time.time() - start

    verdict = two_run_verdict(a, held, stepped, drift, corr, c1_gain)

    print(f"loop: calibration at {corner.name}: band {band}, ring-deck lock point {vlock0:.4f} V, the core's "
          f"ring line through its runs at {line.v_low:.4f} and {line.v_high:.4f} V")
    print(f"trim = {trim}")
    print(f"trim_count_span = {span}")
    print(f"f_core_low_mhz = {line.f_low / 1e6:.4f}")
    print(f"f_core_high_mhz = {line.f_high / 1e6:.4f}")
    print(f"kvco_core_mhz_per_v = {line.gain / 1e6:.2f}")
    print(f"vctrl_calibrated_v = {vlock:.5f}")
    print(f"path_delay_transistor_ps = {delay_tr * 1e12:.1f}")
    print(f"path_delay_standin_unfitted_ps = {delay_sb * 1e12:.1f}")
    print(f"path_delay_settle_ps = {delay_settle * 1e12:.1f}")
    print(f"standin_line_delay_ps = {pi_delay * 1e12:.1f}")

    print(f"loop: settling run at {corner.name}: pump, filter, PFD, bias and buffer as transistors; ring "
          f"behavioural, the core's ring line through {target / 1e6:.2f} MHz at {vlock:.5f} V; "
          f"divider path behavioural at this corner's levels, its delay fitted to the transistors'")
    print(f"settle_initial_error_ps = {a['initial_error_ps']:.1f}")
    print(f"settle_phase_error_ps = {a['phase_error_ps']:.2f}")
    print(f"settle_final_error_ps = {a['error'][-1] * 1e12:.2f}")
    print(f"settle_spread_ps = {a['settle_spread_ps']:.1f}")
    print(f"settle_slope_ps = {a['slope_ps']:.3f}")
    print(f"settle_period_dev_max_steps = {a['period_dev_max_steps']:.2f}")
    print(f"settle_slips = {a['slips']}")
    print(f"settle_settled = {verdict['settled']}")
    print(f"loop: handoff {(t_a[-1] - t_hand) * 1e9:.1f} ns before the settling run's end, 1 ns before its last "
          f"reference edge")
    print(f"settle_vctrl_end_v = {vctrl_h:.5f}")
    print(f"settle_c1_end_v = {vc1_h:.5f}")
    print(f"settle_charge_v = {v_charge:.5f}")
    print(f"loop: the core's ring line gives {line.frequency(v_charge) / 1e6:.4f} MHz at the handed-over charge's "
          f"{v_charge:.5f} V, {line.outside(v_charge) * 1e3:.1f} mV outside the calibrated span "
          f"({line.drift(vctrl_h) * 1e12:.3f} ps a cycle at vctrl itself)")
    print(f"handoff_drift_ps = {drift * 1e12:.3f}")

    print(f"loop: balance run at {corner.name}: every block transistors, vctrl and C1 at the core's lock point "
          f"{vlock:.5f} V, {BALANCE_CYCLES} closed cycles with fb aimed {BALANCE_LEAD * 1e12:.0f} ps past the "
          f"pump sweep's balance; the filter's charge C1 v(C1) + C2 v(vctrl) 1 ns before each reference edge, "
          f"its step over each cycle after the first {BALANCE_SKIP} regressed on that cycle's error")
    print("loop: phase error (ps), balance run: " + " ".join(f"{e * 1e12:.1f}" for e in balance["error"]))
    print(f"balance_aim_ps = {balance_aim * 1e12:.2f}")
    print(f"balance_charge_gain_ua = {balance_gain * 1e6:.2f}")
    print(f"balance_correlation = {balance_corr:.4f}")
    print(f"balance_slips = {balance['slips']}")
    print(f"balance_aim_miss_ps = {balance_miss * 1e12:.2f}")
    print(f"balance_zero_charge_phase_ps = {settled_phase * 1e12:.2f}")
    print(f"loop: the balance run's zero-charge phase lies {(settled_phase - a['error'][-1]) * 1e12:.2f} ps from "
          f"the settling run's last error and {(settled_phase + charge0 / pump_gain) * 1e12:.2f} ps from the "
          f"pump sweep's balance")

    print(f"loop: transistor run A at {corner.name}: every block transistors, vctrl {vctrl_h:.5f} V and C1 "
          f"{vc1_h:.5f} V from the settling run, {transistor_cycles} closed cycles with fb aimed at the balance "
          f"run's zero-charge phase, {settled_phase * 1e12:.2f} ps, less the balance run's aim miss")
    print("loop: phase error (ps), transistor run A: " + " ".join(f"{e * 1e12:.1f}" for e in held["error"]))
    print(f"transistor_a_initial_error_ps = {held['initial_error_ps']:.2f}")
    print(f"transistor_a_aim_miss_ps = {held['initial_error_ps'] - aims['a'] * 1e12:.2f}")
    print(f"transistor_a_start_from_balance_ps = {held['initial_error_ps'] - settled_phase * 1e12:.2f}")
    print_judged(held, "transistor_a_", "transistor run A: ")
    print(f"transistor_a_slips = {held['slips']}")
    print(f"transistor_a_period_dev_max_steps = {held['period_dev_max_steps']:.2f}")
    print(f"transistor_a_vctrl_lock_v = {vctrl_lock:.5f}")
    print(f"transistor_a_spread_ps = {held['settle_spread_ps']:.2f}")
    print(f"transistor_a_slope_ps = {held['slope_ps']:.3f}")
    print(f"transistor_a_early_mean_ps = {held['early_mean_ps']:.2f}")
    print(f"transistor_a_late_mean_ps = {held['late_mean_ps']:.2f}")
    print(f"transistor_a_steady_ps = {held['steady_ps']:.2f}")
    print(f"transistor_a_zero_charge_phase_ps = {zero_charge_phase(held_gain, held_offset) * 1e12:.1f}")
    print(f"loop: run A's zero-charge phase is where C1's step each cycle, regressed on the phase error, "
          f"crosses zero; its errors span only {np.ptp(held['error']) * 1e12:.1f} ps, so it is a rough figure")
    if dip is None:
        print("loop: transistor run A: the count of 15 is not inside its judged cycles, so no dip is measured")
    else:
        print(f"transistor_a_count_15_dip_ps = {dip[0] * 1e12:.2f}")
        print(f"loop: transistor run A: the error at cycle {dip[1]} (count 15, index wrap, tsel) less the mean of "
              f"its neighbours; the model's divider does not carry this dip")

    print(f"loop: transistor run B at {corner.name}: every block transistors, the same handed-over vctrl and C1, "
          f"{step_cycles} closed cycles with fb aimed {STEP_B * 1e12:.0f} ps later than the balance run's "
          f"zero-charge phase; its step is counted from run A's static phase error")
    print("loop: phase error (ps), transistor run B: " + " ".join(f"{e * 1e12:.1f}" for e in stepped["error"]))
    print(f"transistor_b_initial_error_ps = {stepped['initial_error_ps']:.2f}")
    print(f"transistor_b_step_ps = {step_b * 1e12:.2f}")
    print(f"transistor_b_slips = {stepped['slips']}")
    print(f"transistor_b_correction_corr = {corr:.3f}")
    print(f"transistor_b_c1_step_uv_per_ps = {c1_gain * 1e-6:.4f}")
    print(f"transistor_b_zero_charge_phase_ps = {zero_charge_phase(c1_gain, c1_offset) * 1e12:.1f}")
    print(f"transistor_b_correction_right = {verdict['corrected']}")

    print(f"loop: model at {corner.name}: real-number model (Verilator) with the pump's gain and balance from a "
          f"phase-offset sweep of the PFD and pump, the filter from its impedance with the idle pump, and the "
          f"core's ring line; no edge table, so the count of 15 moves no model edge")
    print(f"model_pump_gain_ua = {pump_gain * 1e6:.2f}")
    print(f"model_pump_balance_ps = {-charge0 / pump_gain * 1e12:.1f}")
    print(f"model_reset_pulse_ps = {reset_width * 1e12:.0f}")
    print(f"model_r_kohm = {r_fit / 1e3:.3f}")
    print(f"model_c1_pf = {c1_fit * 1e12:.2f}")
    print(f"model_c2_pf = {c2_fit * 1e12:.3f}")
    n = min(10, len(e_model), len(a["error"]))
    print("loop: first cycles' phase error (ps), settling run: " + " ".join(f"{e * 1e12:.0f}" for e in a["error"][:n]))
    print("loop: first cycles' phase error (ps), model from the settling run's step: "
          + " ".join(f"{e * 1e12:.0f}" for e in e_model[:n]))
    print(f"loop: the model and the settling run differ most at cycle {settle_worst}: "
          f"{a['error'][settle_worst] * 1e12:.1f} ps against {e_model[settle_worst] * 1e12:.1f} ps")
    print(f"model_settle_phase_error_ps = {np.mean(e_model[-LAST:]) * 1e12:.2f}")
    print(f"settle_step_error_pct = {settle_gap * 100:.2f}")
    print("loop: phase error (ps), model from transistor run B's start: "
          + " ".join(f"{e * 1e12:.1f}" for e in e_model_b))
    print(f"loop: the model and transistor run B differ most at cycle {stepped_worst}: "
          f"{stepped['error'][stepped_worst] * 1e12:.1f} ps against {e_model_b[stepped_worst] * 1e12:.1f} ps, "
          f"the model started at {v_charge:.5f} V with the transistor path delay")
    print(f"transistor_b_step_error_pct = {stepped_gap * 100:.2f}")
    print("loop: step_error_pct is the worse of the settling run's and transistor run B's comparisons with the model")
    print(f"step_error_pct = {max(settle_gap, stepped_gap) * 100:.2f}")

    print(f"calibration_minutes = {links['calibration'] / 60:.2f}")
    print(f"settle_link_minutes = {links['settle'] / 60:.2f}")
    print(f"settle_run_minutes = {seconds_settle / 60:.2f}")
    print(f"balance_run_minutes = {seconds_balance / 60:.2f}")
    print(f"transistor_link_minutes = {links['transistor'] / 60:.2f}")
    print(f"transistor_a_run_minutes = {seconds_held / 60:.2f}")
    print(f"transistor_b_run_minutes = {seconds_stepped / 60:.2f}")
    print(f"model_minutes = {links['model'] / 60:.2f}")
    print("loop: phase_error_ps (the mean of its last 16 errors) and power_mw come from transistor run A")
    print(f"phase_error_ps = {held['phase_error_ps']:.2f}")
    print(f"power_mw = {held['power_mw']:.3f}")
    print("loop: locked needs the settling run settled (the mean of its last 16 errors and their spread about it "
          "each under 5 % of its 1.5 ns step, all within 250 ps, no slip), the core's ring line predicting under "
          "1 ps of drift a cycle at the handed-over filter's voltage, transistor run A's last 16 errors within "
          "250 ps with a slope under 1 ps a cycle, the mean of its last 8 within 2 ps of the 8 before, every "
          "period within 4 steps, no slip and its judged cycles holding a count of 15, a code at index 7 and an "
          "index wrap, and transistor run B correcting its step with the right sign and no slip")
    print(f"locked = {verdict['locked']}")


def loop_target():
    return RATIO_CODE / 256 * F_REF


def main():
    global TRTOL, SLOTS
    start = time.time()
    parser = argparse.ArgumentParser(description="closed transistor loop at N = 15 + 246/256")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--process", default="tt")
    parser.add_argument("--vdd", default="1.8")
    parser.add_argument("--temp", default="27")
    parser.add_argument("--workdir", default="build/loop")
    parser.add_argument("--form", choices=["two-run", "full"], default=FORM)
    parser.add_argument("--standins", default="", help="full form: blocks taken from the behavioural stand-ins")
    parser.add_argument("--band", type=int, help="skip the band search")
    parser.add_argument("--vctrl", type=float, help="skip the band search: the ring-deck lock point")
    parser.add_argument("--kvco", type=float, help="ring gain in Hz/V, with --band and --vctrl")
    parser.add_argument("--cycles", type=int, help="closed-loop cycles of the full form or of the settling run")
    parser.add_argument("--transistor-cycles", type=int, default=TRANSISTOR_CYCLES, help="transistor run A")
    parser.add_argument("--step-cycles", type=int, default=STEP_CYCLES, help="transistor run B")
    parser.add_argument("--trtol", type=int, default=TRTOL, help="trtol of every deck (7; 1 for the comparison)")
    args = parser.parse_args()
    TRTOL = args.trtol
    if "SPICE_USERINIT_DIR" in os.environ and TRTOL != 7:
        sys.exit("loop: under signoff the start-up file sets the solver; --trtol runs outside it")

    SLOTS = threading.Semaphore(RUNS_AT_ONCE)
    corner = Corner(args)
    standins = [b for b in args.standins.split(",") if b]
    for block in standins:
        if block not in BLOCKS:
            sys.exit(f"loop: no block {block}")
    loop = Loop(corner, standins)
    devices = count_devices(loop.cells, loop.core())
    print(f"loop: corner {corner.name}, {devices} kit devices in the core, stand-ins: "
          f"{', '.join(standins) or 'none'}, form: {args.form}, trtol {TRTOL} with KLU in every deck", flush=True)

    # the stand-in path's delay needs no band: run it beside the band search
    background = ThreadPoolExecutor(1)
    probe = background.submit(probe_run, corner) if args.form == "two-run" else None
    started = time.time()
    if args.band is not None and args.vctrl is not None:
        band, vlock, kvco = args.band, args.vctrl, (args.kvco or float("nan"))
        taps = None
        if args.form == "two-run":
            # the trim needs the bias block's taps: one ring deck at vmid gives them
            loop.ring_frequency(band, corner.vdd / 2, f"b{band}_taps")
            taps = loop.taps[(band, corner.vdd / 2)]
    else:
        band, vlock, kvco, taps = loop.preset()
    print(f"band = {band}")
    if not math.isnan(kvco):
        print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"vctrl_preset_v = {vlock:.4f}")
    print(f"devices = {devices}")
    print(f"trtol = {TRTOL}")
    print(f"preset_minutes = {(time.time() - started) / 60:.2f}", flush=True)
    if args.form == "full":
        if not standins:
            line = loop.calibrate(band, vlock)
            vlock = line.vlock
            print(f"vctrl_calibrated_v = {vlock:.5f}")
        full_form(corner, loop, band, vlock, args.cycles or LOOP_CYCLES)
    else:
        if math.isnan(kvco):
            sys.exit("loop: the two-run form needs the ring's gain (run the preset, or give --kvco)")
        two_run_form(corner, band, vlock, kvco, taps, args.cycles or SETTLE_CYCLES, args.transistor_cycles,
                     args.step_cycles, probe)
    background.shutdown()

    # every child has been waited for
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"core_minutes = {(used.ru_utime + used.ru_stime) / 60:.2f}")
    print(f"bench_minutes = {(time.time() - start) / 60:.2f}")


if __name__ == "__main__":
    main()
