#!/usr/bin/env python3
"""Tuning-curve plot of the vco from scripts/vco_sweep.py tables.

Usage: python3 scripts/vco_plot.py -o doc/vco_tuning.png TT_BANDS [SS_BANDS FF_BANDS] [--fine TT_FINE]
Each input is the printed output of `vco_sweep.py --corner C bands` (or `fine B`).
tt: every band; ss and ff: their lowest and highest band, dashed and dotted.
"""
import argparse
import matplotlib
matplotlib.use('Agg')
import matplotlib.pyplot as plt


def read(path):
    corner, rows = 'tt', []
    for line in open(path):
        t = line.split()
        if t[:2] == ['corner', '=']:
            corner = t[2]
        elif len(t) == 4 and t[0].isdigit():
            rows.append((int(t[0]), float(t[1]), float(t[2])))
    return corner, rows


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('-o', '--out', required=True)
    ap.add_argument('--fine')
    ap.add_argument('tables', nargs='+')
    a = ap.parse_args()
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    style = {'tt': '-', 'ss': '--', 'ff': ':'}
    for path in a.tables:
        corner, rows = read(path)
        bands = sorted({b for b, _, _ in rows})
        if corner != 'tt':
            bands = [bands[0], bands[-1]]
        for b in bands:
            pts = sorted((v, f) for bb, v, f in rows if bb == b)
            lab = None
            if corner == 'tt' and b in (0, 15):
                lab = 'tt band %d' % b
            elif corner != 'tt' and b == bands[-1]:
                lab = '%s bands %d, %d' % (corner, bands[0], bands[-1])
            ax.plot([p[0] for p in pts], [p[1] for p in pts], style.get(corner, '-'),
                    color='C0' if corner == 'tt' else ('C3' if corner == 'ss' else 'C2'),
                    lw=1, marker='.' if corner == 'tt' else None, label=lab)
    if a.fine:
        _, rows = read(a.fine)
        ax.plot([v for _, v, _ in rows], [f for _, _, f in rows], 'o', ms=3, color='k',
                label='tt band %d, 0.05 V steps' % rows[0][0])
    for y, txt, va in ((390, '390 MHz', 'bottom'), (820, '820 MHz', 'bottom'), (798, '798 MHz', 'top')):
        ax.axhline(y, color='0.6', lw=0.6)
        ax.text(1.16, y, txt, fontsize=7, va=va, ha='right', color='0.4')
    ax.axvline(0.9, color='0.8', lw=0.6)
    ax.set_xlabel('vctrl (V)')
    ax.set_ylabel('f (MHz)')
    ax.set_title('vco tuning, schematic (transistors), bench vco_tune.sp\n'
                 'tt 1.8 V 27 C, ss 1.71 V 125 C, ff 1.89 V -40 C', fontsize=9)
    ax.legend(fontsize=7, loc='upper left')
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(a.out)


if __name__ == '__main__':
    main()
