#!/usr/bin/env python3
# Selector and interpolator linearity bench

import argparse
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, inl_steps, parse_edges, worst

ROOT = Path(__file__).resolve().parents[2]
CELLS = ["div", "psel", "pi"]

# ring frequency (MHz) and the count that spaces the code slots: 7, the shortest, leaves the
# summing node the least time to recover
FREQUENCIES = {400: 7, 800: 7}
RUNS_AT_ONCE = 3
CHUNKS = 3

# Step check, tt, 800 MHz, codes 0, 16, 31, 224, 240 and 255 (slots of 8 ring periods), each
# edge against a 5 ps maximum step (trtol 1 and 7 gave the same edges there): 20 ps at trtol 1
# spread the edges by 0.16 steps peak to peak, 50 ps at trtol 1 by 0.17, and 20 ps at trtol 7
# by 0.34. --step-check repeats the comparison for 20 ps.
MAX_STEP = 20e-12
TRTOL = 1

# div output stage: the register flops' output inverters, the tsel muxes and the output inverters
FLOPS = 9
STAGE_PORTS = (["vdd", "vss"] + ["r%d_s3" % k for k in range(FLOPS)] + ["tsel", "pchgb"]
               + ["d%d" % k for k in range(8)] + ["pchg"])
STAGE_NET = re.compile(r"^(d[0-7]|d[0-8]r|dm[0-7]|dm[0-7]_\w+|tselb|pchg)$")

# driver edges and delays
EDGE = 60e-12
PCHG_LEAD = 100e-12
CODE_EDGE = 100e-12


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


# piecewise-linear source text for one bit over the slots
def pwl(name, node, levels, changes, vdd):
    points = ["0 %g" % (levels[0] * vdd)]
    for level_before, level, t in zip(levels, levels[1:], changes):
        if level != level_before:
            points.append("%.6e %g %.6e %g" % (t, level_before * vdd, t + CODE_EDGE, level * vdd))
    text = "V%s %s_src 0 PWL(%s)\nR%s %s_src %s 1k\n" % (name, node, " ".join(points), name, node, node)
    return text


def deck(header, cells, stage, codes, mhz, count, vdd, max_step, title, probe_sum=False):
    period = 1e-6 / mhz
    slot = count * period
    start = 2 * period
    slots = len(codes)
    stop = start + slots * slot
    out = ["%s" % title, ".include %s" % header, cells, stage,
           ".option method=trap klu trtol=%g" % TRTOL,
           "Vdd vdd 0 %g" % vdd,
           "Vss vss 0 0"]

    # drive each register flop's stage-3 node as a TSPC flop does, through n 0.6 / p 1.0
    for k in range(FLOPS):
        rise = start + 1.5 * period + k * period / 8
        out.append("Vr%d r%d_in 0 PULSE(0 %g %.6e %.3e %.3e %.6e %.6e)"
                   % (k, k, vdd, rise - EDGE / 2, EDGE, EDGE, 3 * period - EDGE, slot))
        out.append("XNr%d r%d_s3 r%d_in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78" % (k, k, k))
        out.append("XPr%d r%d_s3 r%d_in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58" % (k, k, k))

    # drive pchgb high from q rising to d8 falling, through div's NAND strength (n 1.0 series / p 1.0)
    out.append("Vpg pg_in 0 PULSE(%g 0 %.6e %.3e %.3e %.6e %.6e)"
               % (vdd, start + PCHG_LEAD - EDGE / 2, EDGE, EDGE, 5.5 * period - EDGE, slot))
    out.append("XNpg pchgb pg_in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58")
    out.append("XPpg pchgb pg_in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58")

    # change the codes one ring period before each slot, while every phase is low
    bits = [code_bits(code) for code in codes]
    changes = [start + j * slot - period for j in range(1, slots)]
    for k in range(8):
        out.append(pwl("sel%d" % k, "sel%d" % k, [b[0][k] for b in bits], changes, vdd))
    out.append(pwl("tsel", "tsel", [b[1] for b in bits], changes, vdd))
    for j in range(32):
        out.append(pwl("w%d" % j, "w%d" % j, [b[2][j] for b in bits], changes, vdd))

    # place the blocks as in the core, fb into a PFD clock input
    out.append("Xout vdd vss " + " ".join(STAGE_PORTS[2:]) + " divout")
    out.append("Xsel vdd vss d0 d1 d2 d3 d4 d5 d6 d7 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 ae ao psel")
    out.append("Xpi vdd vss ae ao " + " ".join("w%d" % j for j in range(31, -1, -1)) + " pchg fb pi")
    out.append("XPL fbl fb vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58")
    out.append("XNL fbl fb vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58")

    # measure fb's rising edge in each slot from the slot's start; slot 0 is a warm-up
    ctl = [".control", "set numdgt=12", "tran 2p %.6e 0 %.3e" % (stop, max_step)]
    for j in range(1, slots):
        ts = start + j * slot
        ctl.append("let tr = -1")
        ctl.append("meas tran tr trig at=%.6e targ v(fb) val=%g rise=1 td=%.6e" % (ts, vdd / 2, ts))
        ctl.append("echo edge %d $&tr" % codes[j])
        if probe_sum:
            ctl.append("let tr = -1")
            ctl.append("meas tran tr trig at=%.6e targ v(xpi.sum) val=%g fall=1 td=%.6e" % (ts, vdd / 2, ts))
            ctl.append("echo sum %d $&tr" % codes[j])
    ctl += ["rusage time", "quit", ".endc", ".end"]
    return "\n".join(out + ctl) + "\n"


def ngspice(text, folder, name):
    folder.mkdir(parents=True, exist_ok=True)
    if "SPICE_USERINIT_DIR" not in os.environ:
        (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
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


# split a code list into contiguous runs, each led by a warm-up slot with the previous code
def chunks(codes, parts):
    size = math.ceil(len(codes) / parts)
    out = []
    for i in range(0, len(codes), size):
        part = codes[i:i + size]
        out.append([(part[0] - 1) % 256] + part)
    return out


def measure(env, codes, mhz, max_step, tag):
    count = FREQUENCIES[mhz]
    jobs = []
    for n, part in enumerate(chunks(codes, CHUNKS)):
        title = "interp %s: %d MHz, codes %d-%d, %s" % (tag, mhz, part[1], part[-1], env["corner"])
        jobs.append((deck(env["header"], env["cells"], env["stage"], part, mhz, count, env["vdd"],
                          max_step, title), "%s_%d_%d" % (tag, mhz, n)))
    return jobs


def collect(logs, codes):
    text = "\n".join(logs)
    return parse_edges(text, codes)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--workdir", default="/tmp/interp")
    parser.add_argument("--step-check", action="store_true")
    parser.add_argument("--runs", type=int, default=RUNS_AT_ONCE)
    args = parser.parse_args()

    # read the corner and the cells
    folder = Path(os.environ.get("SIGNOFF_DIR", args.workdir)).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD", args.vdd))
    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    header = os.environ.get("SIGNOFF_HEADER")
    if not header:
        if corner != "tt":
            raise SystemExit("interp: corner %s needs SIGNOFF_HEADER (its res and cap models)" % corner)
        header = folder / "header.spice"
        lib = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
        header.write_text(".lib %s %s\n.temp %g\n.param vdd=%g\n" % (lib, corner.split("_")[0], args.temp, vdd))
    netlist = os.environ.get("SIGNOFF_NETLIST")
    text = Path(netlist).read_text() if netlist else "\n".join(
        (ROOT / "build" / ("%s.spice" % c)).read_text() for c in CELLS)
    blocks = split_subckts(text)
    missing = [c for c in CELLS if c not in blocks]
    if missing:
        raise SystemExit("interp: no netlist for %s" % ", ".join(missing))
    stage, devices = output_stage(blocks["div"])
    cells = "\n".join(blocks[c] for c in ("psel", "pi"))
    env = {"header": header, "cells": cells, "stage": stage, "vdd": vdd, "corner": corner}
    log("%s, vdd %g; div output stage: %d devices copied from the div netlist" % (corner, vdd, devices))

    # compare maximum steps on a few codes, against a 5 ps reference
    if args.step_check:
        codes = [0, 16, 31, 224, 240, 255]
        settings = [5e-12, MAX_STEP]
        jobs = []
        for max_step in settings:
            tag = "step%dp" % round(max_step * 1e12)
            part = [(codes[0] - 1) % 256] + codes
            jobs.append((deck(header, cells, stage, part, 800, FREQUENCIES[800], vdd, max_step,
                              "interp step check: %s, 800 MHz, max step %s" % (corner, tag), True), tag))
        with ThreadPoolExecutor(args.runs) as pool:
            logs = list(pool.map(lambda job: ngspice(job[0], folder, job[1]), jobs))
        edges = [collect([one], codes) for one in logs]
        step = 1.25e-9 / 256
        diff = [(edges[1][c] - edges[0][c]) / step for c in codes]
        mean = sum(diff) / len(diff)
        print("step_check_offset_steps = %.4f" % mean)
        print("step_check_error_steps = %.4f" % max(abs(d - mean) for d in diff))
        return

    # run every code at both frequencies, at most three runs at once
    codes = list(range(256))
    jobs = []
    for mhz in FREQUENCIES:
        jobs += measure(env, codes, mhz, MAX_STEP, "inl")
    begun = time.time()
    with ThreadPoolExecutor(args.runs) as pool:
        logs = list(pool.map(lambda job: ngspice(job[0], folder, job[1]), jobs))
    log("all runs done in %.0f s" % (time.time() - begun))

    # judge each frequency and write its edge table
    status = 0
    for n, mhz in enumerate(FREQUENCIES):
        period = 1e-6 / mhz
        try:
            found = collect(logs[n * CHUNKS:(n + 1) * CHUNKS], codes)
            times = [found[k] for k in codes]
            late = [k for k in codes if not period < times[k] < FREQUENCIES[mhz] * period - 0.5e-9]
            if late:
                raise MeasureError("codes %s: fb edge outside its slot" % late[:8])
            inl = inl_steps(times, period)
        except MeasureError as error:
            print("interp: %d MHz: %s" % (mhz, error), file=sys.stderr)
            status = 1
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
        log("%d MHz: peak INL %.3f steps at code %d (schematic, %s, no mismatch); table %s"
            % (mhz, value, code, corner, table))
    sys.exit(status)


if __name__ == "__main__":
    main()
