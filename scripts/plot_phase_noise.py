#!/usr/bin/env python3
# Phase noise by source

import argparse
import math
import sys
import textwrap
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "budget"))
import noise  # noqa: E402

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LOW, HIGH = noise.BAND


def find_file(run):
    """phase_noise.txt of a model bench run, given the run's --out folder or the file itself."""
    run = Path(run)
    if run.is_file():
        return run
    found = sorted(run.glob("**/noise/phase_noise.txt"))
    if len(found) != 1:
        sys.exit(f"plot_phase_noise: {len(found)} noise/phase_noise.txt files under {run}, one expected")
    return found[0]


def dbc(psd):
    """L(f) in dBc/Hz from a one-sided phase density in rad^2/Hz."""
    return 10 * np.log10(np.maximum(np.asarray(psd) / 2, 1e-30))


def main():
    parser = argparse.ArgumentParser(description="plot each source's phase noise and the total from a model "
                                                 "bench run's noise/phase_noise.txt")
    parser.add_argument("run", help="the run's --out folder (or its phase_noise.txt)")
    parser.add_argument("png")
    parser.add_argument("--name", help="the run's name in the caption (default: the folder's name)")
    args = parser.parse_args()
    path = find_file(args.run)
    name = args.name or Path(args.run).name
    print(f"plot_phase_noise: reading {path}", flush=True)

    # read the densities and check them against the jitter the bench printed
    offsets, columns, notes = noise.read_densities(path)
    reference = columns.pop(noise.REFERENCE_COLUMN)
    total = sum(columns.values())
    inside = (offsets >= LOW * (1 - 1e-9)) & (offsets <= HIGH * (1 + 1e-9))
    jitter = noise.jitter_seconds(offsets[inside], total[inside]) * 1e12
    printed = float(notes.get("jitter_ps", "nan"))
    if not abs(jitter - printed) <= max(0.01 * printed, 0.006):
        sys.exit(f"plot_phase_noise: the densities give {jitter:.2f} ps, the run printed {printed:.2f} ps")
    shares = {source: noise.jitter_seconds(offsets[inside], psd[inside]) * 1e12 for source, psd in columns.items()}

    # draw each source, largest first, then the total and the reference
    figure, axes = plt.subplots(figsize=(8.4, 4.4), dpi=90)
    for source in sorted(columns, key=lambda x: -shares[x]):
        axes.semilogx(offsets, dbc(columns[source]), linewidth=1.2, label=f"{source}: {shares[source]:.2f} ps")
    axes.semilogx(offsets, dbc(total), "k", linewidth=2, label=f"total: {jitter:.2f} ps rms")
    axes.semilogx(offsets, dbc(reference), "k:", linewidth=1, label="reference, assumed -150 dBc/Hz (not in total)")
    axes.set_xlim(LOW, HIGH)
    top = math.ceil(float(dbc(total).max()) / 10) * 10 + 10
    axes.set_ylim(top - 80, top)
    axes.set_xlabel("offset from 800 MHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Phase noise by source, 800 MHz, N 16 (estimate), run {name}", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0), borderaxespad=0)
    caption = (f"Estimate from simulated .noise and charge kicks on the schematic, shaped by the loop "
               f"({notes.get('loop', 'loop not noted')}); {notes.get('point', '')}; "
               f"supply {notes.get('supply_noise', 'not noted')}; rms over 10 kHz to 25 MHz.")
    figure.text(0.01, 0.01, "\n".join(textwrap.wrap(caption, 170)), fontsize=6)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(args.png)
    print(f"plot_phase_noise: {len(columns)} sources, total {jitter:.2f} ps; wrote {args.png}")


if __name__ == "__main__":
    main()
