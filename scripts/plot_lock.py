#!/usr/bin/env python3
# Lock transient plot

import argparse
import csv

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt


def main():
    parser = argparse.ArgumentParser(description="plot vctrl and the per-cycle phase error of a loop run")
    parser.add_argument("cycles", help="loop_cycles.csv written by benches/loop/loop.py")
    parser.add_argument("png")
    parser.add_argument("--transistor", help="transistor_a_cycles.csv of the two-run form (run A), drawn after the first")
    parser.add_argument("--title", default="Loop run, tt, N = 15 + 246/256 (schematic transistors)")
    args = parser.parse_args()

    # read the per-cycle records; the transistor run continues after the settling run
    runs = [(args.cycles, "settling run" if args.transistor else "loop run", 0.0)]
    if args.transistor:
        runs.append((args.transistor, "transistor run A, started in lock", None))
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100)
    end = 0.0
    for path, label, offset in runs:
        with open(path) as handle:
            rows = list(csv.DictReader(handle))
        if not rows:
            raise SystemExit(f"plot_lock: {path} has no cycles")
        start = float(rows[0]["t_ref_s"]) * 1e6
        shift = offset if offset is not None else end - start + 0.02
        t = [float(r["t_ref_s"]) * 1e6 + shift for r in rows]
        error = [float(r["phase_error_s"]) * 1e12 for r in rows]
        vctrl = [float(r["vctrl_v"]) for r in rows]
        end = t[-1]
        top.plot(t, vctrl, ".-", markersize=3, label=label)
        bottom.plot(t, error, ".-", markersize=3, label=label)
        print(f"plot_lock: {len(rows)} cycles from {path}")

    # label both traces on one time axis
    top.set_ylabel("vctrl (V)")
    top.grid(alpha=0.3)
    if args.transistor:
        top.legend(fontsize=8)
    bottom.axhline(0, color="gray", linewidth=0.8)
    bottom.set_ylabel("t(fb) - t(ref) (ps)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    top.set_title(args.title, fontsize=10)
    figure.tight_layout()
    figure.savefig(args.png)
    print(f"plot_lock: wrote {args.png}")


if __name__ == "__main__":
    main()
