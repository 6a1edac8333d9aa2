#!/usr/bin/env python3
# Huespan oscillator bench

import argparse
import heapq
import os
import re
import resource
import subprocess
import sys
import threading
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
CELLS = ["bias", "cp", "vco", "div", "obuf"]
RUNS_AT_ONCE = 3
TRIM = 11                      # pump trim at the typical lock point, as the loop run presets it
TEMPS = (-40, 27, 125)
DRIFT_BANDS = (0, 15)
KVCO_STEP = 0.25               # gain taken over vmid +/- this
PUSH_STEP = 0.05               # vdd moved by this much each way for the pushing figure
TARGET = 800e6
# Ring runs count their edges from START. On the ring before its off plates got their gated
# pull-ups, band 15 at the window's low end read 2.3 to 2.8 % fast from 2 ns and needed 40 to
# 50 ns to come within 0.05 %. On today's ring every point of the model bench (each band's taps
# and vmid at -40 and 125 C) read within 0.016 % from 15 ns of its frequency from 60 ns at every
# corner, so the bench counts from 15 ns.
START = 15e-9
EDGES = 4                      # ring runs: edges wanted after START
LONGER = 2.5                   # a run short of EDGES edges is made again with its guess divided by this
SIZED = 0.9                    # a sized pool's guess for a point expected short, as a share of the estimate
# Largest step. At -40 C a 30 ps step took 12 to 15 Newton iterations a point against 6 at 20 ps,
# which halves the ff_cold bench; band 15 at the window's top still reads 0.25 % higher at 15 ps.
TMAX = 20e-12
# The ring is loaded by the divider's first two inverter stages on each phase, not the whole divider.
# The rest took four fifths of the bench's time and moved no ring frequency by more than 0.004 % at
# tt and 0.05 % at ff_cold (band 15 at the window's top, where the 20 ps step alone reads 0.25 % high).
DIVIDER_STAGES = 2
SUPPLIES = ("vdd", "vss")
SWEEP = (1.71, 1.89, 0.01)      # supply sweep of the ring's bias path, the specification's range
FAILED = re.compile(r"^(ngspice \d+ -> )?\s*Error|simulation aborted|timestep too small|cannot open|failed to|"
                    r"no such vector|no such command", re.I | re.M)
PRINTING = threading.Lock()


def bits(value, width):
    return [(value >> i) & 1 for i in range(width - 1, -1, -1)]


def say(line):
    # write each line whole, since the ring sessions report from their own threads
    with PRINTING:
        sys.stdout.write(line + "\n")
        sys.stdout.flush()


class SimulationError(Exception):
    pass


def split_subckts(text):
    blocks, current, name = {}, None, None
    for line in text.splitlines():
        start = re.match(r"\s*\.subckt\s+(\S+)", line, re.I)
        if start:
            name, current = start.group(1).lower(), [line]
            continue
        if current is not None:
            current.append(line)
            if re.match(r"\s*\.ends\b", line, re.I):
                blocks[name], current = "\n".join(current), None
    return blocks


def divider_front(text, stages=DIVIDER_STAGES):
    """The divider's subcircuit cut to the stages the ring drives: the transistors gated by ph0 to
    ph7, then those gated by their drains, and so on for the given number of stages, with the wire
    loads on their nets. The port list stays, so the instance is wired as in the core."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    head = re.match(r"\s*\.subckt\s+(\S+)\s+(.*)$", lines[0], re.I) if lines else None
    if not head or not re.match(r"\s*\.ends\b", lines[-1], re.I):
        raise MeasureError("the divider's netlist is not one subcircuit")
    phases = [f"ph{k}" for k in range(8)]
    missing = [p for p in phases if p not in head.group(2).split()]
    if missing:
        raise MeasureError(f"the divider has no port {', '.join(missing)}")

    # sort the body into transistors and wire loads
    fets, loads = [], []
    for line in lines[1:-1]:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0][0] in "xX" and len(fields) >= 6 and re.search(r"__[np]fet", fields[5], re.I):
            fets.append((fields, line))
        elif fields[0][0] in "cC" and len(fields) >= 4:
            loads.append((fields, line))
        else:
            raise MeasureError(f"the divider holds an element the cut does not know: {fields[0]}")

    # follow the phases stage by stage, through gates
    nets, kept = set(phases), []
    for stage in range(stages):
        layer = [(f, line) for f, line in fets if f[2] in nets and (f, line) not in kept]
        if not layer:
            raise MeasureError(f"no divider transistor at stage {stage + 1} from the phases")
        for f, _ in layer:
            if f[3] not in SUPPLIES or f[4] not in SUPPLIES:
                raise MeasureError(f"{f[0]} at stage {stage + 1} is stacked; the cut keeps whole inverters only")
        kept += layer
        nets = {f[1] for f, _ in layer} - set(SUPPLIES)
    touched = {net for f, _ in kept for net in f[1:3]}
    wires = [line for f, line in loads if {f[1], f[2]} <= touched | set(SUPPLIES) and {f[1], f[2]} & touched]
    return "\n".join([lines[0]] + [line for _, line in kept] + wires + [lines[-1]])


def child_minutes(usage):
    """User and system time of the waited-for children, in minutes."""
    seconds = usage.ru_utime + usage.ru_stime
    if not seconds >= 0:
        raise MeasureError(f"child time of {seconds} s")
    return seconds / 60


class Corner:
    def __init__(self, args):
        self.name = os.environ.get("SIGNOFF_CORNER", args.corner)
        self.vdd = float(os.environ.get("SIGNOFF_VDD", args.vdd))
        self.temp = float(os.environ.get("SIGNOFF_TEMP", args.temp))
        self.header_file = os.environ.get("SIGNOFF_HEADER", args.header)
        self.netlist_file = os.environ.get("SIGNOFF_NETLIST")
        self.dir = Path(os.environ.get("SIGNOFF_DIR", args.workdir)).resolve()
        self.dir.mkdir(parents=True, exist_ok=True)
        self.opened = []
        if not self.header_file or not Path(self.header_file).is_file():
            sys.exit("osc: no corner header (SIGNOFF_HEADER or --header)")
        if self.netlist_file:
            text = Path(self.netlist_file).read_text()
        else:
            text = "\n".join((ROOT / "build" / f"{c}.spice").read_text() for c in CELLS)
        blocks = split_subckts(text)
        missing = [c for c in CELLS if c not in blocks]
        if missing:
            sys.exit(f"osc: no netlist for {', '.join(missing)}")
        blocks["div"] = divider_front(blocks["div"])
        self.cells = "\n\n".join(blocks[c] for c in CELLS) + "\n"
        self.ports = {c: re.match(r"\s*\.subckt\s+\S+\s+([^\n]*)", blocks[c], re.I).group(1).split() for c in CELLS}

    def instance(self, name, cell, nets):
        """An instance line with each port on the net of its own name, as in the core; ports
        the core does not wire here are left open and named."""
        wired = []
        for port in self.ports[cell]:
            net = nets.get(port, port)
            if port not in nets and not re.fullmatch(r"(ph|d|m|trim|band)\d|ms|tsel|q|up|upb|dn|dnb|en|pd|ibn_vco|"
                                                     r"ibn_ota|icp_ref|vmid|vlo|vhi|vctrl|clk_out|in", port):
                net = f"open_{name}_{port}"
                if net not in self.opened:
                    self.opened.append(net)
            wired.append(net)
        return f"{name} {' '.join(wired)} {cell}"


# ring bias path: the bias block and the vco's current-setting path. The path keeps every other device of the vco and, as gate loads on vbp and
# vbn, the ring's headers and footers, whose drains then connect to nothing else; the rest of the
# ring's nets match RING_NET.
RING_NET = re.compile(r"^([ab]\d|ph\d|ph_|nf_|lh_|lf_|cb\d|pu\d|pi\d|bandb?\d)")


def path_cut(text):
    """The vco's subcircuit cut to its current-setting path, as subcircuit vco_path (vdd vss
    vctrl ibn), with 0 V probes on the copies' drain (vfloor) and the pmos diode's source
    (vdiode)."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    head = [k for k, line in enumerate(lines) if re.match(r"\s*\.subckt\s+vco\b", line, re.I)]
    if len(head) != 1:
        raise MeasureError(f"{len(head)} vco subcircuits in the netlist")
    kept, probes = [], {"floor": 0, "diode": 0}
    for line in lines[head[0] + 1:]:
        if re.match(r"\s*\.ends\b", line, re.I):
            break
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0][0] in "xX" and re.search(r"__[np]fet", line):
            nets = fields[1:5]
        elif fields[0][0] in "xXcC":
            nets = [f for f in fields[1:] if "=" not in f and not f.startswith("sky130")][:2]
        else:
            raise MeasureError(f"the vco holds an element the cut does not know: {fields[0]}")
        ring = [n for n in nets if RING_NET.match(n)]
        starving = len(nets) == 4 and nets[1] in ("vbp", "vbn") and {nets[2], nets[3]} <= set(SUPPLIES)
        if ring and not (starving and ring == [nets[0]]):
            continue
        if fields[0].upper() == "XMNI":
            fields[1], probes["floor"] = "floor", 1
        if fields[0].upper() == "XMPD":
            fields[3], probes["diode"] = "vdd_diode", 1
        kept.append(" ".join(fields))
    if not all(probes.values()):
        raise MeasureError("the vco has no XMNI (the copies) or no XMPD (the pmos diode) to probe")
    return "\n".join([".subckt vco_path vdd vss vctrl ibn", *kept, "vfloor floor vbp 0",
                      "vdiode vdd vdd_diode 0", ".ends vco_path"]) + "\n"


def path_netlist(corner, vdd_net, vctrl, pd):
    """The bias block, the vco's path and an idle pump on the bias outputs, as in the core."""
    cells = split_subckts(corner.cells)
    supply = {"vdd": vdd_net, "vss": "0"}
    trim = bits(TRIM, 5)
    lines = [cells["bias"], cells["cp"], path_cut(cells["vco"]),
             f"vctl vctrl 0 {vctrl:.4f}", "vup up 0 0", f"vupb upb 0 {corner.vdd}", "vdn dn 0 0",
             f"vdnb dnb 0 {corner.vdd}", pd]
    lines += [f"vtrim{k} trim{k} 0 {bit * corner.vdd}" for k, bit in zip(range(4, -1, -1), trim)]
    lines.append(corner.instance("xbias", "bias", {**supply, "ibn_vco": "ibn_out"}))
    lines.append(corner.instance("xcp", "cp", supply))
    lines += ["vibn ibn_out ibn 0", f"xvco {vdd_net} 0 vctrl ibn vco_path"]
    return "\n".join(lines)


def supply_sweep(corner):
    """ibn, the copies' fixed current and the pmos diode's whole current against vdd from 1.71 to
    1.89 V, vctrl held at the corner's vdd / 2; each one's change per volt as a share of its value
    at the corner's vdd."""
    data = corner.dir / "supply_sweep.dat"
    data.unlink(missing_ok=True)
    vctrl = corner.vdd / 2
    deck = f"""* huespan ring bias supply sweep
.include {corner.header_file}
vddc vddc 0 {corner.vdd}
{path_netlist(corner, "vddc", vctrl, "vpd pd 0 0")}
.control
dc vddc {SWEEP[0]} {SWEEP[1]} {SWEEP[2]}
wrdata {data} i(vibn) i(v.xvco.vfloor) i(v.xvco.vdiode)
.endc
.end
"""
    ngspice(corner, "supply_sweep", deck)
    supplies, columns = read_columns(data, 3)
    if any(s != supplies[0] for s in supplies):
        raise MeasureError("the supply sweep's columns have different supply points")
    names = ("ibn", "floor", "starving")
    currents = {name: [abs(x) for x in column] for name, column in zip(names, columns)}
    slopes = {name: measure.supply_slope(supplies[0], values, corner.vdd) for name, values in currents.items()}
    levels = {name: values[min(range(len(values)), key=lambda k: abs(supplies[0][k] - corner.vdd))]
              for name, values in currents.items()}
    return slopes, levels, vctrl


def start_file(corner):
    # one thread a run; signoff's start-up file says the same when it runs the bench
    if "SPICE_USERINIT_DIR" not in os.environ:
        (corner.dir / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")


def ngspice(corner, name, deck):
    # clear this deck's old data files, so that a run that writes nothing cannot pass old values
    for old in corner.dir.glob(f"{name}_*.dat"):
        old.unlink()

    start_file(corner)
    path = corner.dir / f"{name}.sp"
    path.write_text(deck)
    log = corner.dir / f"{name}.log"
    # no time-out of its own: the bench's limit in the configuration stops it, and a deck slowed by
    # other runs on the machine must not fail a corner that the limit still allows
    done = subprocess.run(["ngspice", "-b", "-o", str(log), str(path)], cwd=corner.dir,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    text = log.read_text(errors="replace") if log.exists() else ""
    if done.returncode != 0 or FAILED.search(text):
        raise SimulationError(f"ngspice failed in {name}; see {log}")
    return text


def read_columns(path, count):
    """wrdata columns: time, value pairs; every pair's time must equal the first."""
    if not path.is_file():
        raise MeasureError(f"{path.name} was not written")
    rows = []
    for line in path.read_text().split("\n"):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 * count:
            raise MeasureError(f"{path.name}: a row of {len(fields)} fields, {2 * count} expected")
        rows.append([float(x) for x in fields])
    if len(rows) < 3:
        raise MeasureError(f"{path.name}: {len(rows)} rows")
    return [[r[2 * k] for r in rows] for k in range(count)], [[r[2 * k + 1] for r in rows] for k in range(count)]


# pump window: UP and DN current against vctrl, with the bias block as the pump's reference
def pump_window(corner):
    vdd = corner.vdd
    trim = " ".join(f"vt{k} trim{k} 0 {b * vdd}" for k, b in zip(range(4, -1, -1), bits(TRIM, 5)))
    data = {side: corner.dir / f"window_{side}.dat" for side in ("up", "dn")}
    deck = f"""* huespan pump window
.include {corner.header_file}
{corner.cells}
vddc vddc 0 {vdd}
vpd pd 0 0
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
{trim.replace(' vt', chr(10) + 'vt')}
vctl vctrl 0 {vdd / 2}
{corner.instance("xbias", "bias", {"vdd": "vddc", "vss": "0"})}
{corner.instance("xcp", "cp", {"vdd": "vddc", "vss": "0"})}
rvco ibn_vco 0 20k
.control
alter vup dc = {vdd}
alter vupb dc = 0
dc vctl 0.05 {vdd - 0.05:.3f} 0.005
wrdata {data['up']} i(vctl)
alter vup dc = 0
alter vupb dc = {vdd}
alter vdn dc = {vdd}
alter vdnb dc = 0
dc vctl 0.05 {vdd - 0.05:.3f} 0.005
wrdata {data['dn']} i(vctl)
.endc
.end
"""
    ngspice(corner, "window", deck)
    (vc,), (i_up,) = read_columns(data["up"], 1)
    (vc2,), (i_dn,) = read_columns(data["dn"], 1)
    if vc != vc2:
        raise MeasureError("the two pump sweeps have different vctrl points")
    # UP sources into vctrl, so the source sinks it: i(vctl) is positive; DN the other way
    return measure.window(vc, i_up, [-i for i in i_dn], vdd / 2)


# ring: loaded as in the core (bias, idle pump, the divider's input stages, buffer and its copies)
LEVELS = [f"band{k}" for k in range(3, -1, -1)] + [f"m{k}" for k in range(4, -1, -1)] + ["ms", "tsel"] + \
         [f"trim{k}" for k in range(4, -1, -1)]
FIXED = [0, 0, 0, 0] + bits(16, 5) + [0, 0] + bits(TRIM, 5)


def ring_netlist(corner):
    vdd0 = corner.vdd
    lines = [f"""* huespan ring frequency
.include {corner.header_file}
{corner.cells}
vddc vddc 0 {vdd0}
vctl vctrl 0 {vdd0 / 2}
vpd pd 0 0
ven en 0 {vdd0}
vup up 0 0
vupb upb 0 {vdd0}
vdn dn 0 0
vdnb dnb 0 {vdd0}"""]
    for name, bit in zip(LEVELS, FIXED):
        lines.append(f"v{name} {name} 0 {bit * vdd0}")
    supply = {"vdd": "vddc", "vss": "0"}
    lines.append(corner.instance("xbias", "bias", supply))
    lines.append(corner.instance("xcp", "cp", supply))
    lines.append(corner.instance("xvco", "vco", {**supply, "ibn": "ibn_vco"}))
    lines.append(corner.instance("xdiv", "div", supply))
    lines.append(corner.instance("xobuf", "obuf", {**supply, "in": "ph0"}))
    lines += [corner.instance(f"xload{k}", "obuf", {**supply, "in": f"ph{k}", "en": "0", "clk_out": f"nc_load{k}"})
              for k in range(1, 8)]
    lines.append("cload clk_out 0 100f")
    lines.append(".option method=trap klu trtol=7")
    lines.append(".ic v(xvco.a1)=0 v(xvco.b1)={:g}".format(vdd0))
    return "\n".join(lines)


def point_commands(point, stop, data):
    """Set the sources for one point, run it to stop and write ph0 to data."""
    vdd = point["vdd"]
    lines = [f"option temp={point['temp']:g}"]
    sources = {"vddc": vdd, "ven": vdd, "vupb": vdd, "vdnb": vdd, "vctl": point["vctrl"]}
    for name, bit in zip(LEVELS, [*bits(point["band"], 4), *FIXED[4:]]):
        sources[f"v{name}"] = bit * vdd
    lines += [f"alter {name} dc = {value:.6g}" for name, value in sources.items()]
    lines.append(f"tran 20p {stop:.4e} 0 {TMAX:.3g}")
    lines.append(f"wrdata {data} v(ph0)")
    lines.append("destroy all")
    return lines


def ring_deck(corner, points, tag):
    """The ring netlist with its points run one after another in a control block."""
    lines = [ring_netlist(corner), ".control"]
    for k, point in enumerate(points):
        lines += point_commands(point, stops(point)[0], f"{tag}_{k}.dat")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def guess(band, corner):
    """A low guess of the frequency, to size each run's length."""
    return 240e6 * (1.07 ** band)


def stops(point):
    """A point's run length, and the longer one it gets when the first holds too few edges; rounded
    as the deck prints them, since each is also the end of that run's measurement."""
    first = START + EDGES / point["guess"] + 0.5e-9
    second = START + EDGES / (point["guess"] / LONGER) + 0.5e-9
    return float(f"{first:.4e}"), float(f"{second:.4e}")


class Session:
    """One ngspice process in pipe mode on the ring netlist; each point is sent to it as commands, so
    that the netlist and models are read once and points can be handed out one at a time."""

    def __init__(self, corner, name):
        self.corner, self.name, self.marks, self.count = corner, name, 0, 0
        deck = corner.dir / f"{name}.sp"
        deck.write_text(ring_netlist(corner) + "\n.end\n")
        start_file(corner)
        self.log_path = corner.dir / f"{name}.log"
        self.log = self.log_path.open("w")
        self.process = subprocess.Popen(["ngspice", "-p", str(deck)], cwd=corner.dir, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.send(["set noaskquit"])

    def send(self, commands):
        """Send commands and return what ngspice printed up to the echoed mark that follows them."""
        self.marks += 1
        mark = f"osc-mark-{self.marks}"
        try:
            self.process.stdin.write("\n".join(commands + [f"echo {mark}"]) + "\n")
            self.process.stdin.flush()
        except (BrokenPipeError, ValueError):
            raise SimulationError(f"ngspice in {self.name} has stopped; see {self.log_path}")
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == mark:
                break
            lines.append(line)
        else:
            raise SimulationError(f"ngspice in {self.name} stopped before its run ended; see {self.log_path}")
        self.log.flush()
        text = "".join(lines)
        if FAILED.search(text):
            raise SimulationError(f"ngspice failed in {self.name}; see {self.log_path}")
        return text

    def run(self, point, stop, data):
        # clear the point's old data file, so that a run that writes nothing cannot pass old values
        path = self.corner.dir / data
        if path.exists():
            path.unlink()
        self.send(point_commands(point, stop, data))
        (t,), (v,) = read_columns(path, 1)
        return t, v

    def measure(self, point, long_first):
        """A point's frequency over the same edges as a run of its first length, or of its second where
        the first holds fewer than EDGES: run to the first length, and again to the second if short,
        or run once to the second length where the point is expected to fall short."""
        first, second = stops(point)
        tag = f"{self.name}_{self.count}"
        self.count += 1
        level = point["vdd"] / 2
        t, v = self.run(point, second if long_first else first, f"{tag}.dat")
        try:
            return measure.frequency(t, v, level, START, least_edges=EDGES, end=first)
        except MeasureError as error:
            short = error
        if not long_first:
            say(f"osc: {tag} ran short ({short}); running it again to {second * 1e9:.1f} ns")
            t, v = self.run(point, second, f"{tag}x.dat")
        try:
            return measure.frequency(t, v, level, START, least_edges=EDGES, end=second)
        except MeasureError as error:
            raise MeasureError(f"{tag} (band {point['band']}, vctrl {point['vctrl']:.3f} V, {point['temp']:g} C, "
                               f"vdd {point['vdd']:.3f} V): {error}")

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.process.wait()
        self.log.close()

    def kill(self):
        if self.process.poll() is None:
            self.process.kill()


class Pool:
    """Ring sessions that take points from one queue, lowest rank first. A point whose period, from
    the finished points at the same vctrl, temperature and vdd, gives fewer than EDGES - 0.5 edges in
    its first length runs once to its second length instead of twice, or in a sized pool to a first
    length set from that period."""

    def __init__(self, corner, tag, sized=False):
        self.corner, self.tag, self.sized = corner, tag, sized
        self.queue, self.count, self.sessions, self.threads = [], 0, [], []
        self.periods = {}
        self.failure = None
        self.changed = threading.Condition()

    def open(self, count):
        for _ in range(count):
            session = Session(self.corner, f"{self.tag}{len(self.sessions)}")
            self.sessions.append(session)
            thread = threading.Thread(target=self.work, args=(session,), daemon=True)
            self.threads.append(thread)
            thread.start()

    def add(self, points, rank):
        with self.changed:
            for p in points:
                p.setdefault("vdd", self.corner.vdd)
                p.setdefault("temp", self.corner.temp)
                p.setdefault("guess", guess(p["band"], self.corner))
                heapq.heappush(self.queue, (rank, self.count, p))
                self.count += 1
            self.changed.notify_all()

    def pending(self):
        with self.changed:
            return len(self.queue)

    def wait(self, points):
        with self.changed:
            while self.failure is None and any("f" not in p for p in points):
                self.changed.wait()
            if self.failure is not None:
                raise self.failure

    def close(self):
        with self.changed:
            for _ in self.sessions:
                heapq.heappush(self.queue, (float("inf"), self.count, None))
                self.count += 1
            self.changed.notify_all()
        for thread in self.threads:
            thread.join()
        for session in self.sessions:
            session.close()
        if self.failure is not None:
            raise self.failure

    def stop(self):
        for session in self.sessions:
            session.kill()

    def key(self, p):
        return round(p["vctrl"], 6), p["temp"], round(p["vdd"], 6)

    def expected_period(self, p):
        known = self.periods.get(self.key(p), {})
        return measure.period_at(p["band"], known) if len(known) >= 2 else None

    def long_first(self, p):
        """Whether the point's first length is expected to hold too few edges. A sized pool also
        takes a point that may fall one edge short by its phase, since sizing it costs little."""
        period = self.expected_period(p)
        if period is None:
            return False
        expected = (stops(p)[0] - START) / period
        return expected < EDGES + (0.5 if self.sized else -0.5)

    def work(self, session):
        while True:
            with self.changed:
                while not self.queue:
                    self.changed.wait()
                point = heapq.heappop(self.queue)[2]
                if point is None or self.failure is not None:
                    return
                long_first, sized = self.long_first(point), False
                # a sized pool gives such a point a first length of EDGES / SIZED periods instead
                if long_first and self.sized:
                    point["guess"] = SIZED / self.expected_period(point)
                    long_first, sized = False, True
            began = time.time()
            try:
                f = session.measure(point, long_first)
            except Exception as error:
                with self.changed:
                    self.failure = self.failure or error
                    self.changed.notify_all()
                return
            say(f"osc: {session.name}: band {point['band']} at {point['vctrl']:.3f} V, {point['temp']:g} C, "
                f"vdd {point['vdd']:.3f} V: {f / 1e6:.2f} MHz in {time.time() - began:.0f} s"
                f"{', run long at once' if long_first else ''}{', sized from its neighbours' if sized else ''}")
            with self.changed:
                point["f"] = f
                self.periods.setdefault(self.key(point), {})[point["band"]] = 1 / f
                self.changed.notify_all()


def run_points(corner, points, tag):
    """Run the points on RUNS_AT_ONCE ring sessions, fastest bands first so that the slow ones can be
    sized from them; return them with each one's frequency."""
    pool = Pool(corner, tag)
    try:
        pool.add(sorted(points, key=lambda p: -p["band"]), 1)
        pool.open(RUNS_AT_ONCE)
        pool.wait(points)
        pool.close()
    except BaseException:
        pool.stop()
        raise
    return points


def figure(name, value, fmt, source):
    print(f"osc: {name} from the schematic ({source})")
    print(f"{name} = {value:{fmt}}", flush=True)


def corner_arguments(workdir):
    """The corner's options outside sign-off, which Corner takes where signoff's variables are unset."""
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--vdd", type=float, default=1.8)
    ap.add_argument("--temp", type=float, default=27)
    ap.add_argument("--header", default=None)
    ap.add_argument("--workdir", default=workdir)
    return ap.parse_args()


def main():
    args = corner_arguments("/tmp/osc")
    # yield the cores to the loop bench, whose serial chain sets sign-off's wall time
    os.nice(19)
    corner = Corner(args)
    began = time.time()
    vdd, vmid = corner.vdd, corner.vdd / 2

    # start the points that need no pump window, longest first, on all sessions but one
    others = [{"band": b, "vctrl": vmid, "temp": t, "use": "drift"} for b in DRIFT_BANDS for t in TEMPS]
    others += [{"band": b, "vctrl": vmid + s * KVCO_STEP, "use": "kvco"} for b in DRIFT_BANDS for s in (-1, 1)]
    others.append({"band": 15, "vctrl": vdd, "use": "top"})
    others.sort(key=lambda p: p["band"])
    pool = Pool(corner, "ring")
    try:
        pool.add(others, 2)
        pool.open(RUNS_AT_ONCE - 1)

        # find the pump's window beside them
        lo, hi = pump_window(corner)
        ring_netlist(corner)
        for net in corner.opened:
            say(f"osc: {net} is a port the core does not wire in this bench; left open as an output")
        say(f"osc: {corner.name}: pump window {lo:.3f} to {hi:.3f} V")

        # sweep the supply over the ring's bias path
        slopes, levels, sweep_vctrl = supply_sweep(corner)

        # run every band at the window's ends, fastest first, so that the slow ones can be sized from them
        spans = [{"band": b, "vctrl": v, "use": "span"} for b in range(15, -1, -1) for v in (lo, hi)]
        pool.add(spans, 1)
        pool.open(1)
        pool.wait(spans)

        # take the band and vctrl nearest 800 MHz at vmid, then move vdd both ways
        table = {}
        for p in spans:
            table.setdefault(p["band"], []).append(p["f"])
        band_spans = measure.spans(table)
        near = None
        for b, fl, fh in band_spans:
            if fl <= TARGET <= fh:
                v = measure.interpolate(TARGET, [fl, fh], [lo, hi])
                if near is None or abs(v - vmid) < abs(near[1] - vmid):
                    near = (b, v)
        if near is None:
            sys.exit("osc: no band reaches 800 MHz inside the window")
        push = [{"band": near[0], "vctrl": near[1], "vdd": vdd + s * PUSH_STEP, "use": "push"} for s in (-1, 1)]
        pool.add(push, 0)
        pool.wait(others + push)
        pool.close()
    except BaseException:
        pool.stop()
        raise
    points = sorted(spans, key=lambda p: (p["band"], p["vctrl"])) + others
    print(f"osc: {corner.name}: {len(points)} ring points and {len(push)} pushing points in "
          f"{time.time() - began:.0f} s", flush=True)

    for p in points:
        if p["use"] == "span":
            print(f"osc: band {p['band']:2d} at {p['vctrl']:.3f} V: {p['f'] / 1e6:.1f} MHz")
    pairs = measure.overlaps(band_spans)
    drifts = {}
    for b in DRIFT_BANDS:
        by_temp = {p["temp"]: p["f"] for p in points if p["use"] == "drift" and p["band"] == b}
        drifts[b] = measure.drift(by_temp)
        print("osc: band %d at %.3f V: %s" % (b, vmid, ", ".join(f"{by_temp[t] / 1e6:.1f} MHz at {t:g} C"
                                                                for t in sorted(by_temp))))
    d_band = max(drifts, key=lambda b: drifts[b])
    d = drifts[d_band]
    shares = [(b, (fh - fl) / ((fh + fl) / 2)) for b, fl, fh in band_spans]
    span = measure.worst(shares, lambda x: x[1], "band")
    gains = []
    for b in DRIFT_BANDS:
        f_lo, f_hi = [p["f"] for p in points if p["use"] == "kvco" and p["band"] == b]
        f_mid = [p["f"] for p in points if p["use"] == "drift" and p["band"] == b and p["temp"] == corner.temp]
        if len(f_mid) != 1:
            raise MeasureError(f"no run of band {b} at vmid and the corner's temperature")
        gains.append((b, (f_hi - f_lo) / (2 * KVCO_STEP) / f_mid[0]))
        print(f"osc: band {b}: {f_lo / 1e6:.1f}, {f_mid[0] / 1e6:.1f}, {f_hi / 1e6:.1f} MHz at vmid -{KVCO_STEP}, 0, "
              f"+{KVCO_STEP} V")
    kvco = measure.worst(gains, lambda x: x[1], "band")
    f_top = [p for p in points if p["use"] == "top"][0]["f"]

    pushing = (push[1]["f"] - push[0]["f"]) / (2 * PUSH_STEP)
    print(f"osc: {corner.name}: 800 MHz in band {near[0]} at vctrl {near[1]:.3f} V (interpolated); "
          f"{push[0]['f'] / 1e6:.1f} and {push[1]['f'] / 1e6:.1f} MHz at vdd {push[0]['vdd']:.3f} and "
          f"{push[1]['vdd']:.3f} V")

    source = ("runs window and ring0-2 at the corner, band ends at the pump window, ring loaded by the buffer, "
              "its copies and the divider's first two stages")
    fig = [
        ("f_low_mhz", band_spans[0][1] / 1e6, ".1f", source),
        ("f_high_mhz", band_spans[-1][2] / 1e6, ".1f", source),
        ("overlap_min_pct", 100 * measure.worst(pairs, lambda x: x[2], "pair")[2], ".1f", source),
        ("drift_pct", 100 * d, ".2f", f"runs ring0-2, bands {', '.join(map(str, DRIFT_BANDS))} at vctrl "
                                      f"{vmid:.3f} V and -40, 27, 125 C; worst band {d_band}"),
        ("pushing_mhz_per_v", pushing / 1e6, ".0f", f"runs ring0-2, band {near[0]} at {near[1]:.3f} V, "
                                                   f"vdd {vdd:g} V +/- {PUSH_STEP * 1000:.0f} mV"),
        ("kvco_min_frac_per_v", kvco[1], ".3f", f"bands {', '.join(map(str, DRIFT_BANDS))} over vmid +/- "
                                                f"{KVCO_STEP} V, worst band {kvco[0]}"),
        ("span_min_pct", 100 * span[1], ".1f", f"least band span over the pump window as a share of f, band {span[0]}"),
        ("window_lo_v", lo, ".3f", "run window: pump transistors with the bias block, trim 11"),
        ("window_hi_v", hi, ".3f", "run window: pump transistors with the bias block, trim 11"),
        ("f_max_mhz", f_top / 1e6, ".1f", "band 15 at vctrl = vdd"),
        ("overlap_rule_min_pct", 100 * measure.worst(pairs, lambda x: x[3], "pair")[3], ".2f",
         "shared span of adjacent bands as a share of f, against 2 d + 1 %"),
        ("overlap_rule_need_pct", 100 * (2 * d + 0.01), ".2f", "2 d + 1 %"),
        ("f_low_need_mhz", min(390, 398 * (1 - d - 0.005)), ".1f", "398 (1 - d - 0.5 %), at most 390"),
        ("f_high_need_mhz", max(820, 800 * (1 + d + 0.005)), ".1f", "800 (1 + d + 0.5 %), at least 820"),
    ]
    sweep = (f"run supply_sweep: bias block, the vco's current-setting path and an idle pump, vdd {SWEEP[0]} to "
             f"{SWEEP[1]} V, vctrl {sweep_vctrl:.3f} V; per volt, as a share of the value at {vdd:g} V")
    fig += [("ibn_supply_pct_per_v", 100 * slopes["ibn"], ".2f", f"ibn ({levels['ibn'] * 1e6:.2f} uA), {sweep}"),
            ("floor_supply_pct_per_v", 100 * slopes["floor"], ".2f",
             f"the ring's fixed starving current ({levels['floor'] * 1e6:.1f} uA), {sweep}"),
            ("starving_supply_pct_per_v", 100 * slopes["starving"], ".2f",
             f"the pmos diode's whole current ({levels['starving'] * 1e6:.1f} uA), {sweep}")]
    needed = measure.bands_needed(kvco[1] * 2 * KVCO_STEP, d)
    for name, value, fmt, where in fig:
        figure(name, value, fmt, where)
    if needed == float("inf"):
        print("osc: no band step can hold the overlap rule: the least span is below 2 d + 1 %")
        figure("bands_needed", 999, "d", "least span less 2 d + 1 % as the largest step; 999: none can")
    else:
        figure("bands_needed", needed, "d", "Kvco over a 0.5 V window less 2 d + 1 % as the largest step, 398 to 800 MHz")
    figure("band_near_800", near[0], "d", "band whose window holds 800 MHz nearest vmid")
    figure("vctrl_near_800_v", near[1], ".3f", "interpolated between the window's ends")
    print(f"osc: {corner.name}: done in {time.time() - began:.0f} s", flush=True)
    print(f"core_minutes = {child_minutes(resource.getrusage(resource.RUSAGE_CHILDREN)):.2f}")
    print(f"bench_minutes = {(time.time() - began) / 60:.2f}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, SimulationError) as error:
        sys.exit(f"osc: {error}")
