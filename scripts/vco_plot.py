#!/usr/bin/env python3
# VCO tuning plot

import argparse
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

BAND = re.compile(r"^osc: band\s+(\d+) at ([0-9.]+) V: ([0-9.]+) MHz$")
CORNER = re.compile(r"^osc: (\S+): pump window ([0-9.]+) to ([0-9.]+) V$")
STYLE = {"tt": ("-", "C0"), "ss_hot": ("--", "C3"), "ff_cold": (":", "C2")}


# read one corner's band ends from the osc bench's printout
def read(path):
    corner, bands = None, {}
    for line in open(path):
        line = line.strip()
        found = CORNER.match(line)
        if found:
            corner = found.group(1)
        found = BAND.match(line)
        if found:
            bands.setdefault(int(found.group(1)), []).append((float(found.group(2)), float(found.group(3))))
    if corner is None or len(bands) != 16 or any(len(p) != 2 for p in bands.values()):
        sys.exit(f"vco_plot: {path} does not hold one corner's 16 bands at two vctrl points")
    return corner, bands


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("-o", "--out", required=True)
    ap.add_argument("logs", nargs="+")
    args = ap.parse_args()
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=80)

    # draw every band across its corner's pump window
    for path in args.logs:
        corner, bands = read(path)
        print(f"vco_plot: {corner}: 16 bands from {path}", flush=True)
        line, color = STYLE.get(corner, ("-", "k"))
        for band, points in sorted(bands.items()):
            points.sort()
            ax.plot([p[0] for p in points], [p[1] for p in points], line, color=color, lw=1,
                    marker="." if corner == "tt" else None, label=corner if band == 0 else None)

    # mark the range targets
    for level, place in ((390, "bottom"), (798, "top"), (820, "bottom")):
        ax.axhline(level, color="0.6", lw=0.6)
        ax.text(ax.get_xlim()[1], level, f"{level} MHz", fontsize=7, va=place, ha="right", color="0.4")
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("f (MHz)")
    ax.set_title("vco bands over the pump window (two measured ends a band), schematic, osc bench\n"
                 "tt 1.8 V 27 C, ss_hot 1.71 V 125 C, ff_cold 1.89 V -40 C", fontsize=9)
    ax.legend(fontsize=7, loc="upper left")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(args.out)

    # store it with a small palette to keep the file small
    from PIL import Image
    Image.open(args.out).convert("RGB").quantize(colors=32).save(args.out, optimize=True)
    print(f"vco_plot: wrote {args.out}")


if __name__ == "__main__":
    main()
