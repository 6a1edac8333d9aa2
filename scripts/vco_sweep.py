#!/usr/bin/env python3
"""Sweep the vco bench (benches/dev/vco_tune.sp) over bands and vctrl in one ngspice run.

Usage (from the repo root, after `make build/vco.spice`):
  python3 scripts/vco_sweep.py --corner tt bands     # every band at vctrl 0.65, 0.9, 1.15 V
  python3 scripts/vco_sweep.py --corner tt fine 13   # one band, vctrl 0.75..1.05 V by 0.05 V
  python3 scripts/vco_sweep.py --corner tt top       # band 15 at vctrl = vdd
  python3 scripts/vco_sweep.py --corner tt point 13 0.9
Corners: tt (1.8 V, 27 C), ss (1.71 V, 125 C), ff (1.89 V, -40 C).
Prints one row a point: band, vctrl, f (MHz), supply power of the vco (mW).
Runs in a scratch folder (--work, default /tmp/vco_sweep); writes nothing in the repo.
"""
import argparse, os, re, subprocess, sys, time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, 'benches', 'dev', 'vco_tune.sp')
CORNERS = {'tt': ('tt', 1.8, 27), 'ss': ('ss', 1.71, 125), 'ff': ('ff', 1.89, -40)}


def deck(corner, points):
    lib, vsup, temp = CORNERS[corner]
    body = []
    for line in open(BENCH):
        if line.startswith('.tran'):
            break                      # keep the circuit and .ic, drop the single-point analysis
        line = re.sub(r'(sky130\.lib\.spice) tt', r'\1 ' + lib, line)
        line = line.replace('../../build/', os.path.join(ROOT, 'build') + '/')
        line = re.sub(r'^\.temp .*', '.temp %g' % temp, line)
        line = re.sub(r'vsup=[0-9.]+', 'vsup=%g' % vsup, line)
        body.append(line)
    ctl = ['.control', 'set num_threads=1', 'option temp=%g' % temp]
    for band, vc in points:
        bits = [(band >> i) & 1 for i in range(4)]
        ctl += ['alter vctl dc=%g' % vc] + ['alter vb%d dc=%g' % (i, vsup * bits[i]) for i in range(4)]
        # 20 ps steps: 50 a cycle at 1 GHz; 10 cycles measured after 4 to start
        ctl += ['tran 20p %dn 0 20p' % (60 if band < 6 else 40),
                'let t1 = -1', 'let t2 = -1', 'let iv = 1',
                'meas tran t1 when v(ph0)=%g rise=4' % (vsup / 2),
                'meas tran t2 when v(ph0)=%g rise=14' % (vsup / 2),
                'meas tran iv avg i(vdd) from=10n to=40n',
                'echo "ROW %d %g $&t1 $&t2 $&iv"' % (band, vc),
                'destroy all']
    ctl += ['quit', '.endc', '.end']
    return ''.join(body) + '\n'.join(ctl) + '\n'


def run(corner, points, work):
    os.makedirs(work, exist_ok=True)
    path = os.path.join(work, 'sweep_%s.sp' % corner)
    open(path, 'w').write(deck(corner, points))
    t0 = time.time()
    res = subprocess.run(['ngspice', '-b', path], cwd=work, capture_output=True, text=True)
    open(os.path.join(work, 'sweep_%s.log' % corner), 'w').write(res.stdout + res.stderr)
    rows = []
    vsup = CORNERS[corner][1]
    for line in res.stdout.splitlines():
        m = line.split()
        if len(m) == 6 and m[0] == 'ROW':
            band, vc, t1, t2, iv = int(m[1]), float(m[2]), float(m[3]), float(m[4]), float(m[5])
            ok = t1 > 0 and t2 > t1 and iv < 0
            f = 10 / (t2 - t1) / 1e6 if ok else float('nan')
            p = -iv * vsup * 1e3 if ok else float('nan')
            rows.append((band, vc, f, p))
    if len(rows) != len(points):
        sys.exit('vco_sweep: %d of %d points came back (see %s)' % (len(rows), len(points), work))
    return rows, time.time() - t0


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--corner', default='tt', choices=CORNERS)
    ap.add_argument('--work', default='/tmp/vco_sweep')
    ap.add_argument('mode', choices=['bands', 'fine', 'top', 'point'])
    ap.add_argument('args', nargs='*')
    a = ap.parse_args()
    if a.mode == 'bands':
        bands = [int(x) for x in a.args] if a.args else range(16)
        pts = [(b, v) for b in bands for v in (0.65, 0.9, 1.15)]
    elif a.mode == 'fine':
        pts = [(int(a.args[0]), round(0.75 + 0.05 * i, 2)) for i in range(7)]
    elif a.mode == 'top':
        pts = [(15, CORNERS[a.corner][1])]
    else:
        pts = [(int(a.args[0]), float(a.args[1]))]
    rows, dt = run(a.corner, pts, a.work)
    print('corner = %s' % a.corner)
    print('%4s %6s %9s %8s' % ('band', 'vctrl', 'f_MHz', 'p_mW'))
    bad = 0
    for b, v, f, p in rows:
        print('%4d %6.3f %9.1f %8.2f' % (b, v, f, p))
        bad += f != f
    if a.mode == 'bands' and not bad and len(set(b for b, _, _, _ in rows)) > 1:
        span = {}
        for b, v, f, p in rows:
            lo, hi = span.get(b, (f, f))
            span[b] = (min(lo, f), max(hi, f))
        bs = sorted(span)
        ov = min((span[b][1] - span[c][0]) / min(span[b][1] - span[b][0], span[c][1] - span[c][0])
                 for b, c in zip(bs, bs[1:]))
        print('f_low_MHz = %.1f' % span[bs[0]][0])
        print('f_high_MHz = %.1f' % span[bs[-1]][1])
        print('overlap_min_pct = %.0f' % (100 * ov))
    print('run_time_s = %.0f' % dt)
    if bad:
        sys.exit('vco_sweep: %d points did not oscillate or failed to measure' % bad)


if __name__ == '__main__':
    main()
