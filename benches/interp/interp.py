#!/usr/bin/env python3
# Selector and interpolator linearity bench

import argparse
import hashlib
import importlib.util
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path


# load the measurements by path: the model bench also loads the oscillator bench's own measure
def load_measure():
    spec = importlib.util.spec_from_file_location("interp_measure", Path(__file__).resolve().parent / "measure.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


measure = load_measure()
MeasureError = measure.MeasureError
compare_edges, inl_steps, parse_edges = measure.compare_edges, measure.inl_steps, measure.parse_edges
parse_phases, phase_spacing, worst = measure.parse_phases, measure.phase_spacing, measure.worst
parse_wave, rising_crossing = measure.parse_wave, measure.rising_crossing
table_with_phases = measure.table_with_phases

ROOT = Path(__file__).resolve().parents[2]
CELLS = ["div", "psel", "pi"]
FREQUENCIES = [400, 800]

# each session loads the models once (about 25 s) and runs its codes one after another
SESSIONS_AT_ONCE = 2
CHUNKS = 2

# Every code's edge is a transient of its own from the precharged operating point, stopped a
# little after fb's edge; the next code's stop follows from this edge. bypass and saving fb alone
# cut the cost of a point. The accuracy check (make interp-check) compares the edges with slots of
# the divider's own count at a 5 ps maximum step.
TRTOL = 1
STOP_MARGIN = 150e-12
FIRST_MARGIN = 4e-9

# Steps of up to 60 ps (200 ps at 400 MHz) are taken until shortly before the selected phase's
# flop edge and about 9 ps from there on. ngspice has one maximum step for a whole transient,
# so three sines 60 degrees apart, each on a capacitor tied to nothing else, start at the
# window and hold the step there through their truncation error. The divider deck keeps a
# plain 10 ps maximum. Note that code decks at a plain 5 ps step are still up to 0.054 steps
# from the slot reference, whose precharge is finite, so a finer step does not bring the check
# lower.
COARSE_STEP = {400: 200e-12, 800: 60e-12}
PACER_HZ = 11e9
WINDOW_LEAD = 0.2e-9

# The flop, d and ae/ao edges in the first 1.2 ns of the window need the 9 ps step at both
# frequencies: a window opened 0.3 ns later moved 800 MHz edges by 0.27 steps. On the summing
# node's slow ramp after them the 400 MHz edges keep the check with longer steps, so there the
# pacer's amplitude decays with a 1.4 ns time constant and the step before the window may reach
# 200 ps. The 800 MHz decks stay as they were, because the model bench's table uses them and
# every change tried there (a decaying pacer, 200 ps before the window, trtol 7) took the check
# over 0.05. A pacer at half the frequency at 400 MHz, the same step in steps of T/256 as at
# 800 MHz, left edges 0.087 steps off.
PACER_DECAY = {400: 0.7e9, 800: 0}
MAX_STEP = 10e-12
CHECK_CODES = list(range(0, 256, 17))
# the divider's own count at each frequency sets the reference's slot, and with it the precharge
CHECK_SLOTS = {400: 8, 800: 16}
CHECK_STEP = 5e-12
CHECK_LIMIT = 0.05

# div output stage: the register flops' output inverters, the tsel muxes and the output inverters
FLOPS = 9
STAGE_PORTS = (["vdd", "vss"] + ["r%d_s3" % k for k in range(FLOPS)] + ["tsel", "pchgb"]
               + ["d%d" % k for k in range(8)] + ["pchg"])
STAGE_NET = re.compile(r"^(d[0-7]|d[0-8]r|dm[0-7]|dm[0-7]_\w+|tselb|pchg)$")

# driver edges and delays
EDGE = 60e-12
PCHG_LEAD = 100e-12
CODE_EDGE = 100e-12
PHASE_START = 1.5             # ring periods from pchgb rising to d0's flop edge, as q to d0 in div

# div alone: count 16 (m = 16, ms = 0) at 800 MHz, its register edges in the third count
DIV_MHZ = 800
DIV_COUNT = 16
DIV_COUNTS = 3


def log(message):
    print("interp: %s" % message, file=sys.stderr, flush=True)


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


# join continuation lines of one subcircuit body
def logical_lines(body):
    lines = []
    for line in body.splitlines()[1:-1]:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    return lines


# copy div's output stage into a subcircuit of its own, by the nets its devices touch
def output_stage(div_body):
    keep = []
    for line in logical_lines(div_body):
        words = line.split()
        kind = words[0][0].lower()
        if kind == "x" and "sky130_fd_pr__" in line:
            nodes = words[1:5]
        elif kind == "c":
            nodes = words[1:3]
        else:
            continue
        if any(STAGE_NET.match(node) for node in nodes):
            keep.append(line)
    text = "\n".join(keep)
    for port in STAGE_PORTS:
        if not re.search(r"\s%s\s" % re.escape(port), text + " "):
            raise SystemExit("interp: div's output stage has no net %s" % port)
    if len(keep) < 8 * 10:
        raise SystemExit("interp: div's output stage found only %d devices" % len(keep))
    return ".subckt divout %s\n%s\n.ends\n" % (" ".join(STAGE_PORTS), text), len(keep)


# decode one code into sel[7:0], tsel and w[31:0]
def code_bits(code):
    index, step = code >> 5, code & 31
    sel = [0] * 8
    sel[index] = sel[(index + 1) % 8] = 1
    count = 32 - step if index & 1 else step
    w = [1 if j < count else 0 for j in range(32)]
    return sel, 1 if index == 7 else 0, w


def code_levels(code):
    sel, tsel, w = code_bits(code)
    levels = {"sel%d" % k: sel[k] for k in range(8)}
    levels["tsel"] = tsel
    levels.update({"w%d" % j: w[j] for j in range(32)})
    return levels


# piecewise-linear source text for one bit over the slots
def pwl(name, node, levels, changes, vdd):
    points = ["0 %g" % (levels[0] * vdd)]
    for level_before, level, t in zip(levels, levels[1:], changes):
        if level != level_before:
            points.append("%.6e %g %.6e %g" % (t, level_before * vdd, t + CODE_EDGE, level * vdd))
    text = "V%s %s_src 0 PWL(%s)\nR%s %s_src %s 1k\n" % (name, node, " ".join(points), name, node, node)
    return text


# flops and precharge as div drives them: each flop's stage-3 node through n 0.6 / p 1.0,
# pchgb through div's NAND strength (n 1.0 series / p 1.0)
def drivers(vdd, period, start, slot, high_periods, pchg_periods):
    out = []
    for k in range(FLOPS):
        rise = start + PHASE_START * period + k * period / 8
        out.append("Vr%d r%d_in 0 PULSE(0 %g %.6e %.3e %.3e %.6e %.6e)"
                   % (k, k, vdd, rise - EDGE / 2, EDGE, EDGE, high_periods * period - EDGE, slot))
        out.append("XNr%d r%d_s3 r%d_in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78" % (k, k, k))
        out.append("XPr%d r%d_s3 r%d_in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58" % (k, k, k))
    out.append("Vpg pg_in 0 PULSE(%g 0 %.6e %.3e %.3e %.6e %.6e)"
               % (vdd, start + PCHG_LEAD - EDGE / 2, EDGE, EDGE, pchg_periods * period - EDGE, slot))
    out.append("XNpg pchgb pg_in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58")
    out.append("XPpg pchgb pg_in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58")
    return out


# the blocks as in the core, fb into a PFD clock input
def blocks_placed():
    return ["Xout vdd vss " + " ".join(STAGE_PORTS[2:]) + " divout",
            "Xsel vdd vss d0 d1 d2 d3 d4 d5 d6 d7 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 ae ao psel",
            "Xpi vdd vss ae ao " + " ".join("w%d" % j for j in range(31, -1, -1)) + " pchg fb pi",
            "XPL fbl fb vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58",
            "XNL fbl fb vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58"]


# reference deck: the codes in slots of several ring periods in one transient
def slot_deck(env, codes, mhz, count, max_step, title):
    vdd = env["vdd"]
    period = 1e-6 / mhz
    slot = count * period
    start = 2 * period
    slots = len(codes)
    stop = start + slots * slot
    out = [title, ".include %s" % env["header"], env["cells"], env["stage"],
           ".option method=trap klu trtol=%g" % TRTOL, "Vdd vdd 0 %g" % vdd, "Vss vss 0 0"]
    # as div: q high for 3 ring periods, pchgb high until d8 falls, precharge for the rest of the count
    out += drivers(vdd, period, start, slot, 3, 5.5)

    # change the codes one ring period before each slot, while every phase is low
    bits = [code_levels(code) for code in codes]
    changes = [start + j * slot - period for j in range(1, slots)]
    for name in bits[0]:
        out.append(pwl(name, name, [b[name] for b in bits], changes, vdd))
    out += blocks_placed()

    # fb's rising edge in each slot from the slot's start; slot 0 is a warm-up
    ctl = [".control", "set numdgt=12", "save fb", "tran 2p %.6e 0 %.3e" % (stop, max_step)]
    for j in range(1, slots):
        ts = start + j * slot
        ctl.append("let tr = -1")
        ctl.append("meas tran tr trig at=%.6e targ v(fb) val=%g rise=1 td=%.6e" % (ts, vdd / 2, ts))
        ctl.append("echo edge %d $&tr" % codes[j])
    ctl += ["quit", ".endc", ".end"]
    return "\n".join(out + ctl) + "\n"


# step pacer: sines on capacitors of their own, idle until each code's window
def pacer_lines():
    lines = []
    for k in range(3):
        lines.append("Vpace%d pace%d 0 SIN(4 1 %g 1 0 %d)" % (k, k, PACER_HZ, 60 * k))
        lines.append("Cpace%d pace%d 0 1p" % (k, k))
    return lines


def pacer_start(start, decay):
    return ["alter @vpace%d[sin] = [ 4 1 %g %.6e %g %d ]" % (k, PACER_HZ, start, decay, 60 * k) for k in range(3)]


# fb's record of one code in one session
def wave_name(session, code):
    return "%s_fb_%d.txt" % (session, code)


# The circuit text is the same in every session of a run, so that the kit's mismatch draws
# (taken in netlist order from the seed) are the same devices' in every session.
def code_deck(env, codes, mhz, title, session, margin=STOP_MARGIN):
    vdd = env["vdd"]
    period = 1e-6 / mhz
    out = [title, ".include %s" % env["header"], env["cells"], env["stage"],
           ".option method=trap klu trtol=%g bypass=1 noinit" % TRTOL, "Vdd vdd 0 %g" % vdd, "Vss vss 0 0"]
    out += pacer_lines()
    out += drivers(vdd, period, 0, 1, 3, 5.5)
    names = list(code_levels(0))
    for name in names:
        out.append("V%s %s_src 0 0\nR%s %s_src %s 1k" % (name, name, name, name, name))
    out += blocks_placed()

    # each code from its own operating point: precharged, every phase low
    first = codes[0]
    stop = (PHASE_START + ((first >> 5) + 1) / 8) * period + FIRST_MARGIN
    ctl = [".control", "set numdgt=12", "save fb", "let stopv = %.6e" % stop]
    levels = {name: 0 for name in names}
    for n, code in enumerate(codes):
        for name, level in code_levels(code).items():
            if level != levels[name] or n == 0:
                ctl.append("alter v%s dc = %g" % (name, level * vdd))
        levels = code_levels(code)
        ctl += pacer_start((PHASE_START + (code >> 5) / 8) * period - WINDOW_LEAD, PACER_DECAY[mhz])
        ctl.append("tran 2p $&stopv 0 %.3e" % COARSE_STEP[mhz])
        ctl.append("let tr = -1")
        ctl.append("meas tran tr when v(fb)=%g rise=1" % (vdd / 2))
        ctl.append("echo edge %d $&tr" % code)
        ctl.append("wrdata %s v(fb)" % wave_name(session, code))
        if n + 1 < len(codes):
            shift = (codes[n + 1] - code) * period / 256
            ctl.append("let stopv = tr + %.6e" % (shift + margin))
    ctl += ["quit", ".endc", ".end"]
    return "\n".join(out + ctl) + "\n"


# div alone, driven by the ring's eight phases, loaded by psel and pi at code 0
def div_deck(env, title):
    vdd = env["vdd"]
    period = 1e-6 / DIV_MHZ
    stop = (DIV_COUNTS * DIV_COUNT + 4) * period
    out = [title, ".include %s" % env["header"], env["div"], env["cells"],
           ".option method=trap klu trtol=%g bypass=1" % TRTOL, "Vdd vdd 0 %g" % vdd, "Vss vss 0 0",
           # ring phase driver: 60 ps source edges through an inverter pair, n 1 / p 2 then n 2 / p 4
           ".subckt phdrv in out vdd vss",
           "XN1 a in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
           "XP1 a in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
           "XN2 out a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
           "XP2 out a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
           ".ends"]
    for k in range(8):
        delay = period / 4 + k * period / 8
        out.append("Vph%d ph%d_in 0 PULSE(%g 0 %.6e %.3e %.3e %.6e %.6e)"
                   % (k, k, vdd, delay, EDGE, EDGE, period / 2 - EDGE, period))
        out.append("Xph%d ph%d_in ph%d vdd vss phdrv" % (k, k, k))
    levels = code_levels(0)
    levels.update({"m4": 1, "m3": 0, "m2": 0, "m1": 0, "m0": 0, "ms": 0})
    for name, level in levels.items():
        out.append("V%s %s 0 %g" % (name, name, level * vdd))
    out.append("Xdiv vdd vss ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 m4 m3 m2 m1 m0 ms tsel q "
               "d0 d1 d2 d3 d4 d5 d6 d7 pchg div")
    out += blocks_placed()[1:]

    # each register flop's stage-3 node falls as its divided phase rises; the last count's edges
    frm = (DIV_COUNTS - 1) * DIV_COUNT * period
    ctl = [".control", "set numdgt=12", "save " + " ".join("xdiv.r%d_s3" % k for k in range(FLOPS)) + " q",
           "tran 2p %.6e 0 %.3e" % (stop, MAX_STEP)]
    for k in range(FLOPS):
        ctl.append("let tf = -1")
        ctl.append("meas tran tf when v(xdiv.r%d_s3)=%g fall=1 td=%.6e" % (k, vdd / 2, frm))
        ctl.append("echo phase %d $&tf" % k)
    ctl += ["quit", ".endc", ".end"]
    return "\n".join(out + ctl) + "\n"


def ngspice(text, folder, name):
    folder.mkdir(parents=True, exist_ok=True)
    if "SPICE_USERINIT_DIR" not in os.environ and not (folder / ".spiceinit").exists():
        (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset xtrtol=7\n")
    path = folder / ("%s.sp" % name)
    path.write_text(text)
    logfile = folder / ("%s.log" % name)
    begun = time.time()
    done = subprocess.run(["ngspice", "-b", "-o", str(logfile), str(path)], cwd=folder,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    result = logfile.read_text(errors="replace") if logfile.exists() else ""
    if done.returncode != 0 or re.search(r"^\s*Error|simulation aborted|timestep too small|cannot open",
                                         result, re.I | re.M):
        raise SystemExit("interp: ngspice failed in %s; see %s" % (name, logfile))
    log("%s done in %.0f s" % (name, time.time() - begun))
    return result


def run_all(jobs, folder, sessions):
    with ThreadPoolExecutor(sessions) as pool:
        return list(pool.map(lambda job: ngspice(job[1], folder, job[0]), jobs))


def split(codes, parts):
    size = -(-len(codes) // parts)
    return [codes[i:i + size] for i in range(0, len(codes), size)]


def code_jobs(env, codes, mhz, tag, parts, margin=STOP_MARGIN):
    jobs = []
    for n, part in enumerate(split(codes, parts)):
        title = "interp %s: %d MHz, codes %d-%d, %s" % (tag, mhz, part[0], part[-1], env["label"])
        session = "%s_%d_%d" % (tag, mhz, n)
        jobs.append((session, code_deck(env, part, mhz, title, session, margin), part))
    return jobs


# Each code's edge is the cubic crossing in fb's record; the session's own linear measure of
# the same crossing must agree with it to a tenth of a step, or the record is not that edge's.
def code_edges(jobs, logs, folder, codes, period, level):
    found = {}
    for (session, _, part), text in zip(jobs, logs):
        for code, rough in parse_edges(text, part).items():
            record = Path(folder) / wave_name(session, code)
            if not record.exists():
                raise MeasureError("code %d: no record of fb (%s)" % (code, record.name))
            edge = rising_crossing(*parse_wave(record.read_text()), level)
            if abs(edge - rough) > period / 2560:
                raise MeasureError("code %d: cubic edge %.3f ps and measured %.3f ps disagree"
                                   % (code, edge * 1e12, rough * 1e12))
            found[code] = edge
    missing = sorted(set(codes) - set(found))
    extra = sorted(set(found) - set(codes))
    if missing or extra:
        raise MeasureError("edges: missing %s, unexpected %s" % (missing[:8], extra[:8]))
    return found


# each edge after its first selected phase's flop edge and before its session stopped it
def edges_in_window(found, codes, period):
    late = [k for k in codes
            if not (PHASE_START + (k >> 5) / 8) * period < found[k] < (PHASE_START + 1.125) * period + FIRST_MARGIN]
    if late:
        raise MeasureError("codes %s: fb edge outside its window" % late[:8])
    return [found[k] for k in codes]


def fingerprint(blocks):
    return {name: hashlib.sha256(blocks[name].encode()).hexdigest() for name in CELLS}


def environment(header, netlist_text, vdd, label):
    blocks = split_subckts(netlist_text)
    missing = [c for c in CELLS if c not in blocks]
    if missing:
        raise SystemExit("interp: no netlist for %s" % ", ".join(missing))
    stage, devices = output_stage(blocks["div"])
    return {"header": header, "cells": "\n".join(blocks[c] for c in ("psel", "pi")), "stage": stage,
            "div": blocks["div"], "vdd": vdd, "label": label, "devices": devices,
            "sha256": fingerprint(blocks)}


# The model's table: INL of every code at 800 MHz plus the spacing error of the divided phases
# that each code interpolates between, in steps of T/256, mean removed.
def model_edge_table(header, netlist_text, vdd, folder, label, sessions=3):
    env = environment(header, netlist_text, vdd, label)
    period = 1e-6 / 800
    codes = list(range(256))
    jobs = [("div_800", div_deck(env, "interp div register: 800 MHz, count 16, %s" % label))]
    jobs += code_jobs(env, codes, 800, "table", sessions)
    logs = run_all(jobs, Path(folder), sessions)
    spacing = phase_spacing(parse_phases(logs[0], FLOPS), period)
    found = code_edges(jobs[1:], logs[1:], folder, codes, period, vdd / 2)
    inl = inl_steps(edges_in_window(found, codes, period), period)
    return table_with_phases(inl, spacing, period), inl, spacing, env["sha256"]


def run_dir(args):
    folder = Path(os.environ.get("SIGNOFF_DIR", args.workdir)).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


# Outside sign-off: the corner's devices with its res and cap, without mismatch, included as
# sign-off's own header includes them
HEADER_CORNERS = {"tt": ("tt", "nom", "nom", "typical", "typical"), "ss_hot": ("ss", "high", "high", "high", "high")}


def corner_header(folder, corner, vdd, temp):
    header = os.environ.get("SIGNOFF_HEADER")
    if header:
        return header
    if corner not in HEADER_CORNERS:
        raise SystemExit("interp: corner %s needs SIGNOFF_HEADER (its res and cap models)" % corner)
    fet, res, cap, res_file, cap_file = HEADER_CORNERS[corner]
    combined = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined"
    names = ["continuous/parameters_fet_%s.spice" % fet, "continuous/parameters_res_%s.spice" % res,
             "continuous/parameters_cap_%s.spice" % cap]
    names += ["continuous/models_%s.spice" % kind for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    names += ["corners/%s.spice" % fet, "corners/%s/specialized_cells.spice" % fet,
              "rescap/res_%s__cap_%s.spice" % (res_file, cap_file), "rescap/res_%s__cap_%s__lin.spice" % (res_file, cap_file)]
    text = "".join(".param %s=%s\n" % pair for pair in (("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0),
                   ("corner_factor", 1), ("process_mc_factor", 1), ("mismatch_factor", 1)))
    text += "".join(".include %s\n" % (combined / name) for name in names)
    header = folder / "header.spice"
    header.write_text(text + ".temp %g\n.param vdd=%g\n" % (temp, vdd))
    return str(header)


# the codes against slots of 7 ring periods at a 5 ps maximum step, both frequencies
def accuracy_check(env, folder, sessions):
    jobs = []
    for mhz in FREQUENCIES:
        # warm up on the first code itself: after code 255 the tsel mux is still settling at
        # code 0's edge, which is the code change's effect and not the code's own edge
        part = [CHECK_CODES[0]] + CHECK_CODES
        jobs.append(("reference_%d" % mhz, slot_deck(env, part, mhz, CHECK_SLOTS[mhz], CHECK_STEP,
                     "interp reference: %d MHz, slots of %d periods, max step 5 ps, %s"
                     % (mhz, CHECK_SLOTS[mhz], env["label"]))))
        jobs += code_jobs(env, CHECK_CODES, mhz, "check", 1, margin=400e-12)
    logs = run_all(jobs, folder, sessions)
    worst_error = 0
    for n, mhz in enumerate(FREQUENCIES):
        step = 1e-6 / mhz / 256
        reference = parse_edges(logs[2 * n], CHECK_CODES)
        fast = code_edges(jobs[2 * n + 1:2 * n + 2], logs[2 * n + 1:2 * n + 2], folder, CHECK_CODES,
                          1e-6 / mhz, env["vdd"] / 2)
        offset, errors = compare_edges(fast, reference, step)
        for code in CHECK_CODES:
            log("%d MHz code %3d: %.4f steps from the reference" % (mhz, code, errors[code]))
        value, _ = worst(list(errors.values()))
        worst_error = max(worst_error, abs(value))
        print("check_%d_offset_ps = %.3f" % (mhz, offset * 1e12))
        print("check_%d_error_steps = %.4f" % (mhz, abs(value)))
    if worst_error > CHECK_LIMIT:
        log("an edge is %.3f steps from the reference, more than %.2f" % (worst_error, CHECK_LIMIT))
        return 1
    return 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--workdir", default="build/interp/run")
    parser.add_argument("--check", action="store_true")
    parser.add_argument("--codes", help="comma-separated codes, for a trial run")
    parser.add_argument("--sessions", type=int, default=SESSIONS_AT_ONCE)
    args = parser.parse_args()
    # yield the cores to the loop bench, whose serial chain sets sign-off's wall time
    os.nice(19)
    begun = time.time()

    # read the corner, the sample and the cells
    folder = run_dir(args)
    vdd = float(os.environ.get("SIGNOFF_VDD", args.vdd))
    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    header = corner_header(folder, corner, vdd, args.temp)
    seed = os.environ.get("SIGNOFF_SEED")
    label = "%s, %s" % (corner, "mismatch seed %s" % seed if seed else "no mismatch")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    text = Path(netlist).read_text() if netlist else "\n".join(
        (ROOT / "build" / ("%s.spice" % c)).read_text() for c in CELLS)
    env = environment(header, text, vdd, label)
    log("%s, vdd %g; div output stage: %d devices copied from the div netlist" % (label, vdd, env["devices"]))

    if args.check:
        status = accuracy_check(env, folder, args.sessions)
        finish(begun)
        sys.exit(status)

    # every code at both frequencies, each session one chunk of codes
    codes = [int(c) for c in args.codes.split(",")] if args.codes else list(range(256))
    jobs = []
    for mhz in FREQUENCIES:
        jobs += code_jobs(env, codes, mhz, "inl", CHUNKS)
    logs = run_all(jobs, folder, args.sessions)

    # judge each frequency and write its edge table
    status = 0
    for n, mhz in enumerate(FREQUENCIES):
        period = 1e-6 / mhz
        try:
            found = code_edges(jobs[n * CHUNKS:(n + 1) * CHUNKS], logs[n * CHUNKS:(n + 1) * CHUNKS],
                               folder, codes, period, vdd / 2)
            times = edges_in_window(found, codes, period)
            if not args.codes:
                inl = inl_steps(times, period)
        except MeasureError as error:
            print("interp: %d MHz: %s" % (mhz, error), file=sys.stderr)
            status = 1
            continue
        if args.codes:
            for k in codes:
                print("edge_%d_%d_ps = %.4f" % (mhz, k, found[k] * 1e12))
            continue
        value, code = worst(inl)
        table = folder / ("edge_table_%d.csv" % mhz)
        with open(table, "w") as handle:
            handle.write("code,t_minus_kstep_ps,inl_steps\n")
            for k in codes:
                handle.write("%d,%.4f,%.4f\n" % (k, (times[k] - k * period / 256) * 1e12, inl[k]))
        dnl = max(abs((times[k] - times[k - 1]) / (period / 256) - 1) for k in range(1, 256))
        print("inl_%d_steps = %.4f" % (mhz, abs(value)))
        print("inl_%d_worst_code = %d" % (mhz, code))
        print("dnl_%d_steps = %.4f" % (mhz, dnl))
        log("%d MHz: peak INL %.3f steps at code %d (schematic, %s); table %s" % (mhz, value, code, label, table))
    finish(begun)
    sys.exit(status)


def finish(begun):
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("core_minutes = %.2f" % ((used.ru_utime + used.ru_stime) / 60))
    print("bench_minutes = %.2f" % ((time.time() - begun) / 60))


if __name__ == "__main__":
    main()
