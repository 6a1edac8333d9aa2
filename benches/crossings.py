#!/usr/bin/env python3
# Block benches at the crossings of the corners

import argparse
import contextlib
import importlib.util
import io
import os
import re
import sys
import threading
import tomllib
import types
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "op"))
import op  # noqa: E402
import kit  # noqa: E402

# The specification's operating ranges meet here in ways that its three corners do not: the
# transistors' process at the other end of temperature or supply, and the passives against them.
CROSSINGS = {
    "ss_cold": dict(process="ss", vdd=1.71, temp=-40, rescap="typical"),
    "ff_hot_low": dict(process="ff", vdd=1.71, temp=125, rescap="typical"),
    "ss_hot_rc_low": dict(process="ss", vdd=1.71, temp=125, rescap="low"),
    "ff_cold_rc_high": dict(process="ff", vdd=1.89, temp=-40, rescap="high"),
}
# Each process at both ends of temperature and supply, with the passives its corner takes, named
# as ff_125_1v89.
PASSIVES = {"tt": "typical", "ss": "high", "ff": "low"}
CROSSINGS.update({f"{p}_{t}_{v:.2f}".replace(".", "v"): dict(process=p, vdd=v, temp=t, rescap=PASSIVES[p])
                  for p in PASSIVES for t in (-40, 125) for v in (1.71, 1.89)})
op.CORNERS.update(CROSSINGS)
CORNERS = op.CORNERS
ALL_CELLS = ["bias", "pfd", "cp", "lpf", "vco", "div", "creg", "psel", "pi", "obuf"]
BENCHES = {
    "osc": ("osc/osc.py", ["bias", "cp", "vco", "div", "obuf"]),
    "pump": ("pump/pump.py", ["bias", "pfd", "cp", "lpf", "vco", "div", "obuf"]),
    "lpf": ("lpf/lpf.py", ["bias", "lpf"]),
    "interp": ("interp/interp.py", ["div", "psel", "pi"]),
    "cal": ("cal/cal.py", ["bias", "cp", "lpf", "vco", "div", "obuf"]),
    "lock": ("model/model.py", ALL_CELLS),
}
RUNS_AT_ONCE = 2
# the lock runs take the interpolator as ideal: the calibration and the lock do not read its edges
IDEAL_TABLE = ROOT / "tests" / "cases" / "model_edges_zero.table"


def say(text):
    print(f"crossings: {text}", flush=True)


def start_file(folder):
    """ngspice's start-up lines as sign-off writes them, with the configuration's own."""
    config = tomllib.loads((ROOT / "signoff" / "huespan.toml").read_text())
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa",
             f"setcs sourcepath = ( $sourcepath '{ROOT}' )", *config["spice"]["init"]]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    sys.path.insert(0, str(path.parent))
    spec.loader.exec_module(module)
    return module


def subset_inl(edges, period):
    """INL of a subset of codes, in steps of period / 256, with the subset's own mean removed.
    edges maps each code to its edge time in seconds."""
    if len(edges) < 2:
        raise ValueError(f"need at least two codes, got {len(edges)}")
    if not period > 0:
        raise ValueError("period must be positive")
    step = period / 256
    deviation = {k: t - k * step for k, t in edges.items()}
    offset = sum(deviation.values()) / len(deviation)
    return {k: (d - offset) / step for k, d in deviation.items()}


def printed_edges(text, mhz, codes):
    """The interp bench's edge_<MHz>_<code>_ps lines, every asked code present."""
    found = {int(k): float(t) * 1e-12 for k, t in re.findall(rf"(?m)^edge_{mhz}_(\d+)_ps = (\S+)$", text)}
    missing = [k for k in codes if k not in found]
    if missing:
        raise ValueError(f"{mhz} MHz: no edge printed for codes {missing[:8]}")
    return {k: found[k] for k in codes}


def run_interp_subset(bench, codes):
    """Run the interp bench on a few codes and print each frequency's INL over that subset."""
    captured = io.StringIO()

    class Both(io.TextIOBase):
        def write(self, text):
            captured.write(text)
            return sys.__stdout__.write(text)

        def flush(self):
            sys.__stdout__.flush()

    status = 0
    with contextlib.redirect_stdout(Both()):
        try:
            bench.main()
        except SystemExit as done:
            status = done.code or 0
    if status:
        sys.exit(f"crossings: the interp bench exited with {status}")
    for mhz in bench.FREQUENCIES:
        inl = subset_inl(printed_edges(captured.getvalue(), mhz, codes), 1e-6 / mhz)
        code = max(inl, key=lambda k: abs(inl[k]))
        print(f"crossings: {mhz} MHz INL over {len(codes)} of 256 codes ({','.join(map(str, codes))}), "
              f"mean of the subset removed")
        print(f"inl_{mhz}_subset_steps = {abs(inl[code]):.4f}")
        print(f"inl_{mhz}_subset_worst_code = {code}")


def run_locks(bench, folder, rest):
    """Fit the model at the crossing from the schematics, then lock it with the logic at every
    ratio of the model bench. Exits non-zero when a ratio neither locks cleanly nor raises cal_err."""
    params = folder / "model.params"
    params.unlink(missing_ok=True)
    sys.argv = ["model.py", "--workdir", str(folder), "--fit-only", str(params), *rest]
    bench.main()
    if not params.is_file():
        sys.exit("crossings: the fit wrote no parameters")
    place = types.SimpleNamespace(dir=folder)
    with ThreadPoolExecutor(RUNS_AT_ONCE) as pool:
        points = list(pool.map(lambda code: bench.lock_point(place, params, IDEAL_TABLE, code), bench.RATIOS))
    for p in points:
        say(f"ratio {p['ratio_code'] / 256:.3f}: band {p['band']:.0f}, trim {p['trim']:.0f}, vctrl "
            f"{p['vctrl_v']:.3f} V, locked {p['locked']:.0f}, cal_err {p['cal_err']:.0f}, {p['failures']:.0f} failed checks")

    # report every clean cal_err, and fail on anything else that did not lock cleanly
    _, refused, failed = bench.judge_lock_points(points, [p["ratio_code"] / 256 for p in points])
    refused = [p["ratio_code"] / 256 for p in refused]
    failed = [p["ratio_code"] / 256 for p in failed]
    say("model fitted at this crossing from the schematics, interpolator ideal; calibration refused (cal_err) at " +
        (", ".join(f"{r:.3f}" for r in refused) if refused else "no ratio"))
    print(f"lock_points = {len(points)}")
    print(f"cal_err_ratios = {len(refused)}")
    print(f"lock_points_failed = {len(failed)}")
    if failed:
        sys.exit(f"crossings: {len(failed)} ratios neither locked cleanly nor raised cal_err: {failed}")


def main():
    parser = argparse.ArgumentParser(description="one block bench at one corner or crossing, outside sign-off")
    parser.add_argument("bench", choices=[*BENCHES, "op"])
    parser.add_argument("corner", choices=list(CORNERS))
    parser.add_argument("--workdir", default=str(ROOT / "build" / "crossings"))
    parser.add_argument("rest", nargs=argparse.REMAINDER, help="options passed on to the bench")
    args = parser.parse_args()
    corner = CORNERS[args.corner]
    folder = Path(args.workdir).resolve() / args.bench / args.corner
    say(f"{args.bench} at {args.corner}: {corner['process']}, {corner['vdd']} V, {corner['temp']} C, "
        f"res and cap {corner['rescap']}, in {folder}")

    # run the operating-point bench on its own corner table
    if args.bench == "op":
        sys.argv = ["op.py", "--corners", args.corner, "--workdir", str(folder), *args.rest]
        op.main()
        return

    # write the corner's header and the bench's cells
    script, cells = BENCHES[args.bench]
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    passive = {"typical": "nom"}.get(corner["rescap"], corner["rescap"])
    header.write_text(kit.model_header(corner["process"], corner["temp"], passive, passive, vdd=corner["vdd"], seed=1,
                                       title=args.corner))
    netlist = folder / "cells.spice"
    missing = [c for c in cells if not (ROOT / "build" / f"{c}.spice").is_file()]
    if missing:
        sys.exit(f"crossings: no build/{missing[0]}.spice; run make first")
    netlist.write_text("\n".join([f"* The cells of bench {args.bench}"]
                                 + [(ROOT / "build" / f"{c}.spice").read_text() for c in cells]))
    start_file(folder / "spice")
    passives = {"typical": "typ"}.get(corner["rescap"], corner["rescap"])
    os.environ.update({
        "SIGNOFF_CORNER": args.corner, "SIGNOFF_PROCESS": corner["process"], "SIGNOFF_VDD": str(corner["vdd"]),
        "SIGNOFF_TEMP": str(corner["temp"]), "SIGNOFF_RES": passives, "SIGNOFF_CAP": passives,
        "SIGNOFF_SEED": "", "SIGNOFF_DIR": str(folder), "SIGNOFF_NETLIST": str(netlist),
        "SIGNOFF_HEADER": str(header), "SPICE_USERINIT_DIR": str(folder / "spice"), "OPENBLAS_NUM_THREADS": "1",
    })

    # hold the bench to two ngspice runs at a time; its searches are left as they are
    bench = load(ROOT / "benches" / script, args.bench)
    if args.bench == "osc":
        bench.RUNS_AT_ONCE = RUNS_AT_ONCE
    if args.bench == "pump":
        bench.SLOTS = threading.BoundedSemaphore(RUNS_AT_ONCE)
    sys.argv = [script, *args.rest]
    if args.bench == "interp" and "--sessions" not in args.rest:
        sys.argv += ["--sessions", str(RUNS_AT_ONCE)]
    os.chdir(ROOT)
    if args.bench == "lock":
        run_locks(bench, folder, args.rest)
        return
    if args.bench == "interp" and "--codes" in args.rest:
        codes = [int(c) for c in args.rest[args.rest.index("--codes") + 1].split(",")]
        run_interp_subset(bench, codes)
        return
    bench.main()


if __name__ == "__main__":
    main()
