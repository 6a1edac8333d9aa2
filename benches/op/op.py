#!/usr/bin/env python3
# Operating point of every block, model checks on

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import kit  # noqa: E402

BLOCKS = ["bias", "pfd", "cp", "lpf", "vco", "div", "creg", "psel", "pi", "obuf"]
CORNERS = {
    "tt": dict(process="tt", vdd=1.8, temp=27, rescap="typical"),
    "ss_hot": dict(process="ss", vdd=1.71, temp=125, rescap="high"),
    "ff_cold": dict(process="ff", vdd=1.89, temp=-40, rescap="low"),
}
RUNS_AT_ONCE = 2
TRIM = 11
BAND = 8


def header(corner):
    """The kit's models at one corner, with its res and cap, as signoff loads them."""
    c = CORNERS[corner]
    passive = {"typical": "nom"}.get(c["rescap"], c["rescap"])
    return kit.model_header(c["process"], c["temp"], passive, passive)


def bits(value, width):
    return [(value >> i) & 1 for i in range(width - 1, -1, -1)]


def pins(netlist):
    """Ports in order and their directions, from the netlist's PININFO line."""
    text = re.sub(r"\n\+", " ", netlist.read_text())
    head = re.search(r"(?im)^\.subckt\s+\S+((?:[ \t]+[^\s=]+)*?)[ \t]*$", text)
    info = dict(re.findall(r"(\S+):([IOB])", re.search(r"(?im)^\*\.PININFO(.*)$", text).group(1)))
    return head.group(1).split(), info


def levels(block, vdd):
    """DC levels of a block's inputs: supplies, idle clocks, mid-range codes."""
    v = {"vdd": vdd, "vss": 0}
    if block == "bias":
        v.update(pd=0)
    elif block == "pfd":
        v.update(ref=0, fb=0, en=vdd)
    elif block == "cp":
        v.update(up=0, upb=vdd, dn=0, dnb=vdd, vctrl=vdd / 2)
        v.update({f"trim{k}": b * vdd for k, b in zip(range(4, -1, -1), bits(TRIM, 5))})
    elif block == "lpf":
        v.update(vmid=vdd / 2, vlo=10 / 36 * vdd, vhi=23 / 36 * vdd, pre_mid=vdd, pre_lo=0, pre_hi=0)
    elif block == "vco":
        v.update(vctrl=vdd / 2)
        v.update({f"band{k}": b * vdd for k, b in zip(range(3, -1, -1), bits(BAND, 4))})
    elif block == "div":
        v.update({f"ph{k}": (vdd if k < 4 else 0) for k in range(8)}, ms=0, tsel=0)
        v.update({f"m{k}": b * vdd for k, b in zip(range(4, -1, -1), bits(16, 5))})
    elif block == "creg":
        v.update(q=0, **{f"c_in{k}": (vdd if k % 2 else 0) for k in range(41)})
    elif block == "psel":
        v.update({f"d{k}": 0 for k in range(8)})
        v.update({f"sel{k}": (vdd if k < 2 else 0) for k in range(8)})
    elif block == "pi":
        v.update(ae=0, ao=0, pchg=0)
        v.update({f"w{k}": (vdd if k < 16 else 0) for k in range(32)})
    elif block == "obuf":
        v.update({"in": 0, "en": vdd})
    return v


# bias currents that the blocks draw from the bias block, sunk or sourced by the bench
CURRENTS = {"cp": {"icp_ref": 20e-6, "ibn_ota": 10e-6}, "vco": {"ibn": 20e-6}}


def deck(block, corner):
    vdd = CORNERS[corner]["vdd"]
    netlist = ROOT / "build" / f"{block}.spice"
    ports, info = pins(netlist)
    level = levels(block, vdd)
    sources, nets = [], []
    for port in ports:
        if port in CURRENTS.get(block, {}):
            sources.append(f"i_{port} vdd {port} {CURRENTS[block][port]:g}")
            nets.append(port)
        elif port in level:
            if port != "vdd":
                sources.append(f"v_{port} {port} 0 {level[port]:g}")
            nets.append(port)
        elif info.get(port) == "I":
            # an input this script does not know: held low, and said so in the table
            sources.append(f"v_{port} {port} 0 0")
            nets.append(port)
        else:
            nets.append(port)
    loads = []
    if block == "bias":
        # load the current outputs as the pump and the ring do: a diode-connected nfet each
        for k, port in enumerate(["ibn_vco", "ibn_ota", "icp_ref"]):
            loads.append(f"xload{k} {port} {port} 0 0 sky130_fd_pr__nfet_01v8 l=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58")
    unknown = [p for p in ports if p not in level and info.get(p) == "I" and p not in CURRENTS.get(block, {})]
    text = f"""* {block} operating point at {corner}
{header(corner)}.include {netlist}
vdd vdd 0 {vdd}
{chr(10).join(sources)}
{chr(10).join(loads)}
xdut {' '.join(nets)} {block}
.control
echo nomodcheck_set=$?ng_nomodcheck
op
print v(vdd)
.endc
.end
"""
    return text, unknown


def run(block, corner, folder):
    run_dir = folder / f"{block}_{corner}"
    run_dir.mkdir(parents=True, exist_ok=True)
    # the start-up file sets one thread and leaves every model check on
    (run_dir / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    text, unknown = deck(block, corner)
    (run_dir / "op.sp").write_text(text)
    env = {k: v for k, v in os.environ.items() if k != "SPICE_USERINIT_DIR"}
    done = subprocess.run(["ngspice", "-b", "op.sp"], cwd=run_dir, env=env, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    (run_dir / "op.log").write_text(done.stdout)
    log = done.stdout
    errors = [line.strip() for line in log.splitlines()
              if re.search(r"error|fatal|not positive|aborted|singular|interrupted", line, re.I)]
    warnings = [line.strip() for line in log.splitlines() if re.match(r"\s*warning", line, re.I)]
    ran = re.search(r"^v\(vdd\)\s*=", log, re.M) is not None
    checked = re.search(r"^nomodcheck_set=0\s*$", log, re.M) is not None
    if ran and not checked:
        status = "ran with ng_nomodcheck set: model checks were off"
    elif not ran or errors or done.returncode != 0:
        status = "stopped: " + (errors[0] if errors else f"exit {done.returncode}, no operating point")
    elif warnings:
        status = f"ran; {len(warnings)} warnings, first: {warnings[0]}"
    else:
        status = "clean"
    if unknown:
        status += f" (inputs held low: {', '.join(unknown)})"
    return block, corner, status


def main():
    parser = argparse.ArgumentParser(description="each block's operating point at each corner, model checks on")
    parser.add_argument("--blocks", default=",".join(BLOCKS))
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--workdir", default="/tmp/huespan-op")
    args = parser.parse_args()
    blocks = args.blocks.split(",")
    corners = args.corners.split(",")
    folder = Path(args.workdir).resolve()
    for block in blocks:
        if not (ROOT / "build" / f"{block}.spice").exists():
            sys.exit(f"op: no build/{block}.spice; netlist it first")
    # start the slowest operating points first
    jobs = sorted([(b, c) for b in blocks for c in corners], key=lambda job: job[0] != "div")
    print(f"op: {len(jobs)} operating points, {RUNS_AT_ONCE} at a time, in {folder}", flush=True)
    results = {}
    with ThreadPoolExecutor(RUNS_AT_ONCE) as pool:
        for block, corner, status in pool.map(lambda job: run(job[0], job[1], folder), jobs):
            results[(block, corner)] = status
            print(f"op: {block} at {corner}: {status}", flush=True)

    # print the table
    print()
    print("| block | " + " | ".join(corners) + " |")
    print("|---|" + "---|" * len(corners))
    for block in blocks:
        print(f"| {block} | " + " | ".join(results[(block, c)] for c in corners) + " |")
    sys.exit(0 if all(not s.startswith(("stopped", "ran with")) and "held low" not in s
                      for s in results.values()) else 1)


if __name__ == "__main__":
    main()
