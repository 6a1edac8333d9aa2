#!/usr/bin/env python3
# Huespan oscillator bench

import argparse
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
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
KVCO_STEP = 0.25               # gain taken over vmid +/- this, the calibration taps
PUSH_STEP = 0.05               # vdd moved by this much each way for the pushing figure
TARGET = 800e6
START = 2e-9                   # ring runs: edges counted from here
EDGES = 4                      # ring runs: edges wanted after START
TMAX = 25e-12


def bits(value, width):
    return [(value >> i) & 1 for i in range(width - 1, -1, -1)]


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


def ngspice(corner, name, deck):
    # clear this deck's old data files, so that a run that writes nothing cannot pass old values
    for old in corner.dir.glob(f"{name}_*.dat"):
        old.unlink()

    # one thread a run; signoff's start-up file says the same when it runs the bench
    if "SPICE_USERINIT_DIR" not in os.environ:
        (corner.dir / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    path = corner.dir / f"{name}.sp"
    path.write_text(deck)
    log = corner.dir / f"{name}.log"
    # no time-out of its own: the bench's limit in the configuration stops it, and a deck slowed by
    # other runs on the machine must not fail a corner that the limit still allows
    done = subprocess.run(["ngspice", "-b", "-o", str(log), str(path)], cwd=corner.dir,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    text = log.read_text(errors="replace") if log.exists() else ""
    if done.returncode != 0 or re.search(r"^\s*Error|simulation aborted|timestep too small|cannot open|"
                                         r"failed to|no such vector", text, re.I | re.M):
        sys.exit(f"osc: ngspice failed in {name}; see {log}")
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


# ring: loaded as in the core (bias, idle pump, divider, buffer and its copies)
def ring_deck(corner, points, tag):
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
    levels = [f"band{k}" for k in range(3, -1, -1)] + [f"m{k}" for k in range(4, -1, -1)] + ["ms", "tsel"] + \
             [f"trim{k}" for k in range(4, -1, -1)]
    fixed = [0, 0, 0, 0] + bits(16, 5) + [0, 0] + bits(TRIM, 5)
    for name, bit in zip(levels, fixed):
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
    lines.append(".control")
    for k, p in enumerate(points):
        vdd = p["vdd"]
        lines.append(f"option temp={p['temp']:g}")
        sources = {"vddc": vdd, "ven": vdd, "vupb": vdd, "vdnb": vdd, "vctl": p["vctrl"]}
        for name, bit in zip(levels, [*bits(p["band"], 4), *fixed[4:]]):
            sources[f"v{name}"] = bit * vdd
        lines += [f"alter {name} dc = {value:.6g}" for name, value in sources.items()]
        stop = START + EDGES / p["guess"] + 0.5e-9
        lines.append(f"tran 20p {stop:.4e} 0 {TMAX:.0e}")
        lines.append(f"wrdata {tag}_{k}.dat v(ph0)")
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def guess(band, corner):
    """A low guess of the frequency, to size each run's length."""
    return 240e6 * (1.07 ** band)


def run_points(corner, points, tag):
    """Split the points over RUNS_AT_ONCE decks; return each point's frequency."""
    for p in points:
        p.setdefault("vdd", corner.vdd)
        p.setdefault("temp", corner.temp)
        p.setdefault("guess", guess(p["band"], corner))
    groups = [points[k::RUNS_AT_ONCE] for k in range(RUNS_AT_ONCE)]
    groups = [g for g in groups if g]

    def one(k, group):
        name = f"{tag}{k}"
        ngspice(corner, name, ring_deck(corner, group, name))
        found = []
        for j, p in enumerate(group):
            (t,), (v,) = read_columns(corner.dir / f"{name}_{j}.dat", 1)
            try:
                found.append(measure.frequency(t, v, p["vdd"] / 2, START, least_edges=4))
                continue
            except MeasureError as error:
                first = error

            # a ring slower than its guess gets one run of twice the length
            print(f"osc: {name} point {j} ran short ({first}); running it again, twice as long", flush=True)
            again = dict(p, guess=p["guess"] / 2.5)
            ngspice(corner, f"{name}_{j}x", ring_deck(corner, [again], f"{name}_{j}x"))
            (t,), (v,) = read_columns(corner.dir / f"{name}_{j}x_0.dat", 1)
            try:
                found.append(measure.frequency(t, v, p["vdd"] / 2, START, least_edges=4))
            except MeasureError as error:
                raise MeasureError(f"{name} point {j} (band {p['band']}, vctrl {p['vctrl']:.3f} V, "
                                   f"{p['temp']:g} C, vdd {p['vdd']:.3f} V): {error}")
        return found

    with ThreadPoolExecutor(RUNS_AT_ONCE) as pool:
        futures = [pool.submit(one, k, g) for k, g in enumerate(groups)]
        results = [f.result() for f in futures]
    for k, group in enumerate(groups):
        for p, f in zip(group, results[k]):
            p["f"] = f
    return points


def figure(name, value, fmt, source):
    print(f"osc: {name} from the schematic ({source})")
    print(f"{name} = {value:{fmt}}", flush=True)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--vdd", type=float, default=1.8)
    ap.add_argument("--temp", type=float, default=27)
    ap.add_argument("--header", default=None)
    ap.add_argument("--workdir", default="/tmp/osc")
    args = ap.parse_args()
    corner = Corner(args)
    began = time.time()
    vdd, vmid = corner.vdd, corner.vdd / 2

    # find the pump's window
    lo, hi = pump_window(corner)
    ring_deck(corner, [], "check")
    for net in corner.opened:
        print(f"osc: {net} is a port the core does not wire in this bench; left open as an output")
    print(f"osc: {corner.name}: pump window {lo:.3f} to {hi:.3f} V", flush=True)

    # run every band at the window's ends, the drift bands at vmid and each temperature, the top at vdd
    points = [{"band": b, "vctrl": v, "use": "span"} for b in range(16) for v in (lo, hi)]
    points += [{"band": b, "vctrl": vmid, "temp": t, "use": "drift"} for b in DRIFT_BANDS for t in TEMPS]
    points += [{"band": b, "vctrl": vmid + s * KVCO_STEP, "use": "kvco"} for b in DRIFT_BANDS for s in (-1, 1)]
    points.append({"band": 15, "vctrl": vdd, "use": "top"})
    run_points(corner, points, "ring")
    print(f"osc: {corner.name}: {len(points)} ring points in {time.time() - began:.0f} s", flush=True)

    table = {}
    for p in points:
        if p["use"] == "span":
            table.setdefault(p["band"], []).append(p["f"])
            print(f"osc: band {p['band']:2d} at {p['vctrl']:.3f} V: {p['f'] / 1e6:.1f} MHz")
    band_spans = measure.spans(table)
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

    # take the band and vctrl nearest 800 MHz at vmid, then move vdd both ways
    near = None
    for b, fl, fh in band_spans:
        if fl <= TARGET <= fh:
            v = measure.interpolate(TARGET, [fl, fh], [lo, hi])
            if near is None or abs(v - vmid) < abs(near[1] - vmid):
                near = (b, v)
    if near is None:
        sys.exit("osc: no band reaches 800 MHz inside the window")
    push = [{"band": near[0], "vctrl": near[1], "vdd": vdd + s * PUSH_STEP, "use": "push"} for s in (-1, 1)]
    run_points(corner, push, "push")
    pushing = (push[1]["f"] - push[0]["f"]) / (2 * PUSH_STEP)
    print(f"osc: {corner.name}: 800 MHz in band {near[0]} at vctrl {near[1]:.3f} V (interpolated); "
          f"{push[0]['f'] / 1e6:.1f} and {push[1]['f'] / 1e6:.1f} MHz at vdd {push[0]['vdd']:.3f} and "
          f"{push[1]['vdd']:.3f} V")

    source = "runs window and ring0-2 at the corner, band ends at the pump window"
    fig = [
        ("f_low_mhz", band_spans[0][1] / 1e6, ".1f", source),
        ("f_high_mhz", band_spans[-1][2] / 1e6, ".1f", source),
        ("overlap_min_pct", 100 * measure.worst(pairs, lambda x: x[2], "pair")[2], ".1f", source),
        ("drift_pct", 100 * d, ".2f", f"runs ring0-2, bands {', '.join(map(str, DRIFT_BANDS))} at vctrl "
                                      f"{vmid:.3f} V and -40, 27, 125 C; worst band {d_band}"),
        ("pushing_mhz_per_v", pushing / 1e6, ".0f", f"runs push0-1, band {near[0]} at {near[1]:.3f} V, "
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


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"osc: {error}")
