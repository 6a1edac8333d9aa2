#!/usr/bin/env python3
# Filter preset settling measurement tests

import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches" / "lpf"))
import lpf  # noqa: E402

FAILED = []


def check(name, condition):
    print(f"{'ok  ' if condition else 'FAIL'} {name}", flush=True)
    if not condition:
        FAILED.append(name)


# check an exponential from 0 V to 0.9 V with tau 5 us: 1 mV after 5 us x ln(900) = 34.01 us
t = np.linspace(0, 100e-6, 200001)
rise = np.where(t < 20e-9, 0.0, 0.9 * (1 - np.exp(-(t - 20e-9) / 5e-6)))
settle = lpf.settling_time(t, rise, 0.9, 1e-3, 20e-9)
check("rise from 0 V settles in 34.01 us", settle is not None and abs(settle - 34.01e-6) < 0.01e-6)

# check the same from above: the sign of the step must not matter
fall = 1.8 - rise * 1.8 / 0.9 * 0.5
settle = lpf.settling_time(t, fall, 0.9, 1e-3, 20e-9)
check("fall from 1.8 V settles in 34.01 us", settle is not None and abs(settle - 34.01e-6) < 0.01e-6)

# check that a later excursion outside the band counts, and an unsettled end fails
bump = rise + np.where((t > 60e-6) & (t < 61e-6), 2e-3, 0.0)
settle = lpf.settling_time(t, bump, 0.9, 1e-3, 20e-9)
check("a 2 mV bump at 60 us moves settling past it", settle is not None and settle > 60.9e-6)
check("an end outside the band gives no time", lpf.settling_time(t, rise, 0.95, 1e-3, 20e-9) is None)
check("a target off by the whole step gives no time", lpf.settling_time(t, rise, 0.0, 1e-3, 20e-9) is None)

# check the leakage points and the worst leakage, in both orders and signs
points = lpf.leak_points(0.6, 1.1, 10)
check("11 leakage points from 0.6 to 1.1 V, 50 mV apart",
      len(points) == 11 and abs(points[0] - 0.6) < 1e-12 and abs(points[-1] - 1.1) < 1e-12 and abs(points[1] - 0.65) < 1e-12)
for low, high, steps in [(1.1, 0.6, 10), (0.6, 0.6, 10), (0.6, 1.1, 0)]:
    try:
        lpf.leak_points(low, high, steps)
        refused = False
    except ValueError:
        refused = True
    check(f"leakage points from {low} to {high} V in {steps} steps fail", refused)
amps = [0.1e-9, -0.3e-9, 0.2e-9]
check("worst leakage -0.3 nA of -0.3, 0.1 and 0.2", lpf.worst_leak(amps) == -0.3e-9)
check("worst leakage in the other order", lpf.worst_leak(amps[::-1]) == -0.3e-9)
check("worst leakage keeps a positive sign", lpf.worst_leak([-x for x in amps]) == 0.3e-9)
for name, values in [("an empty", []), ("a nan", [0.1e-9, float("nan")])]:
    try:
        lpf.worst_leak(values)
        refused = False
    except ValueError:
        refused = True
    check(f"{name} leakage sweep fails", refused)

# check that a garbled or short trace fails
with tempfile.TemporaryDirectory() as folder:
    for name, text in [("garbled", "0 1\n1e-9 x\n2e-9 1\n"), ("short", "0 1\n"), ("columns", "0 1 0\n1 1 1\n2 2 2\n"),
                       ("nan", "0 1\n1e-9 nan\n2e-9 1\n"), ("missing", None)]:
        path = Path(folder) / f"{name}.dat"
        if text is not None:
            path.write_text(text)
        try:
            lpf.read_columns(path, 1)
            refused = False
        except (SystemExit, ValueError):
            refused = True
        check(f"a {name} trace fails", refused)

# check the filter fit on a known R, C1 and C2 written as ngspice's wrdata writes it
def impedance_file(path, freqs, r, c1, c2):
    w = 2 * np.pi * np.asarray(freqs)
    z = 1 / (1j * w * c2 + 1 / (r + 1 / (1j * w * c1)))
    path.write_text("".join(f"{f:.6e} {v.real:.9e} {f:.6e} {v.imag:.9e}\n" for f, v in zip(freqs, z)))


with tempfile.TemporaryDirectory() as folder:
    path = Path(folder) / "impedance.dat"
    impedance_file(path, [1e6, 1e7, 1e8, 1e9], 12e3, 55e-12, 1.15e-12)
    r, c1, c2 = lpf.filter_fit(path)
    check("fit gives R 12 kOhm", abs(r / 12e3 - 1) < 0.01)
    check("fit gives C1 55 pF", abs(c1 / 55e-12 - 1) < 0.01)
    check("fit gives C2 1.15 pF", abs(c2 / 1.15e-12 - 1) < 0.01)
    impedance_file(path, [1e6, 1e7, 1e8, 1e9], 6e3, 55e-12, 1.15e-12)
    check("half the resistor is seen", abs(lpf.filter_fit(path)[0] / 6e3 - 1) < 0.01)
    impedance_file(path, [1e6, 1e7, 1e8], 12e3, 55e-12, 1.15e-12)
    try:
        lpf.filter_fit(path)
        refused = False
    except SystemExit:
        refused = True
    check("three frequencies fail", refused)

print(f"{len(FAILED)} failed")
sys.exit(1 if FAILED else 0)
