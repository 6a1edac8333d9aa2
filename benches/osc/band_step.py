#!/usr/bin/env python3
# Band change while the ring runs

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import osc  # noqa: E402

STEP_AT = 15e-9
STOP = 120e-9
EDGE = 100e-12
SETTLED = 0.002                # a period within 0.2 % of the final mean counts as settled

INVERTER = """
.subckt bench_inv vdd vss a y wn=1 wp=2
xn y a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w={wn} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w={wp} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends bench_inv
"""


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="ff_cold")
    ap.add_argument("--vdd", type=float, default=1.89)
    ap.add_argument("--temp", type=float, default=-40)
    ap.add_argument("--header", default=None)
    ap.add_argument("--workdir", default="/tmp/osc_band_step")
    ap.add_argument("--vctrl", type=float, default=None)
    ap.add_argument("--start", type=int, default=7)
    ap.add_argument("--end", type=int, default=8)
    args = ap.parse_args()
    corner = osc.Corner(args)
    vdd = corner.vdd
    vctrl = args.vctrl if args.vctrl is not None else vdd / 2

    # build the core's ring deck, then drive the band bits through kit inverters from stepped sources
    deck = osc.ring_deck(corner, [], "step")
    deck = deck.split(".control")[0]
    lines = []
    for line in deck.splitlines():
        if line.startswith("vband"):
            continue
        if line.startswith("vctl "):
            line = f"vctl vctrl 0 {vctrl}"
        lines.append(line)
    old, new = osc.bits(args.start, 4), osc.bits(args.end, 4)
    for k, (b0, b1) in zip(range(3, -1, -1), zip(old, new)):
        # the inverter inverts, so each source carries the bit's complement
        v0, v1 = (1 - b0) * vdd, (1 - b1) * vdd
        lines.append(f"vbandn{k} bandn{k} 0 pwl(0 {v0} {STEP_AT} {v0} {STEP_AT + EDGE} {v1})")
        lines.append(f"xbandd{k} vddc 0 bandn{k} band{k} bench_inv")
    lines.append(INVERTER)
    lines += [".control", f"tran 20p {STOP:.3e} 0 25p", "wrdata band_step_0.dat v(ph0)", ".endc", ".end", ""]
    osc.ngspice(corner, "band_step", "\n".join(lines))
    (t,), (v,) = osc.read_columns(corner.dir / "band_step_0.dat", 1)
    edges = measure.crossings(t, v, vdd / 2)
    periods = [(b, b - a) for a, b in zip(edges, edges[1:]) if a > 5e-9]
    before = [p for e, p in periods if e < STEP_AT]
    after = [p for e, p in periods if e > STOP - 20e-9]
    if len(before) < 5 or len(after) < 5:
        sys.exit("band_step: too few periods before the step or at the end")
    f_before = len(before) / sum(before)
    final = sum(after) / len(after)
    late = [e for e, p in periods if e > STEP_AT and abs(p / final - 1) > SETTLED]
    settle = (late[-1] - STEP_AT) if late else 0.0
    print(f"band_step: {corner.name}, band {args.start} to {args.end} at {STEP_AT * 1e9:.0f} ns, vctrl {vctrl:.3f} V; "
          f"from the schematic, run band_step")
    print(f"f_before_mhz = {f_before / 1e6:.1f}")
    print(f"f_after_mhz = {1 / final / 1e6:.1f}")
    print(f"settle_ns = {settle * 1e9:.1f}")
    # print the period every 10 ns after the step, to show any slow creep
    for mark in range(int(STEP_AT * 1e9) + 10, int(STOP * 1e9), 10):
        near = [p for e, p in periods if mark - 5 <= e * 1e9 < mark + 5]
        if near:
            print(f"band_step: {mark} ns: {len(near) / sum(near) / 1e6:.2f} MHz")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, osc.SimulationError) as error:
        sys.exit(f"band_step: {error}")
