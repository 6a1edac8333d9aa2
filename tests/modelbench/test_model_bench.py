#!/usr/bin/env python3
# Model bench measurement tests

import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches" / "model"))
import model  # noqa: E402

TAPS = """Circuit: * huespan bias taps
v(vmid) = 9.011000e-01
v(vlo) = 6.515000e-01
v(vhi) = 1.150800e+00
"""


class Taps(unittest.TestCase):
    def test_printed_values(self):
        print("model bench: taps from a printed operating point")
        self.assertEqual(model.parse_taps(TAPS), (0.9011, 0.6515, 1.1508))

    def test_missing_and_swapped(self):
        print("model bench: a missing tap and taps out of order stop the bench")
        with self.assertRaises(SystemExit):
            model.parse_taps(TAPS.replace("v(vhi)", "v(vhx)"))
        with self.assertRaises(SystemExit):
            model.parse_taps(TAPS.replace("6.515000e-01", "9.515000e-01"))


class Quadratic(unittest.TestCase):
    def test_known_curve(self):
        print("model bench: a band's curve through three points")
        f = [800e6 + 400e6 * x - 300e6 * x * x for x in (-0.25, 0.0, 0.25)]
        f0, kv, k2 = model.quadratic((0.65, 0.9, 1.15), f, 0.9)
        self.assertAlmostEqual(f0, 800e6, delta=1)
        self.assertAlmostEqual(kv, 400e6, delta=1)
        self.assertAlmostEqual(k2, -300e6, delta=1)

    def test_bad_points(self):
        print("model bench: two equal voltages or a zero frequency stop the fit")
        with self.assertRaises(ValueError):
            model.quadratic((0.65, 0.65, 1.15), (1e8, 2e8, 3e8), 0.9)
        with self.assertRaises(ValueError):
            model.quadratic((0.65, 0.9, 1.15), (1e8, 0.0, 3e8), 0.9)


class LockLoop(unittest.TestCase):
    FIT = {"bands": {5: (500e6, 400e6, -300e6)}, "vmid": 0.9, "icp_unit": 2e-6, "r": 12e3, "c1": 55e-12,
           "c2": 1.1e-12, "path_delay": 2.4e-9}

    def test_local_gain_and_pump(self):
        print("model bench: the loop at a lock point takes the curve's slope there and the trim's current")
        loop = model.lock_loop({"band": 5, "trim": 11, "vctrl_v": 1.0, "ratio_code": 2560}, self.FIT)
        self.assertAlmostEqual(loop.kvco, 400e6 - 2 * 300e6 * 0.1, delta=1)
        self.assertAlmostEqual(loop.icp, 42e-6, delta=1e-12)
        self.assertAlmostEqual(loop.detector_gain, 42e-6 / (2 * math.pi), delta=1e-12)
        self.assertEqual(loop.n, 10.0)
        below = model.lock_loop({"band": 5, "trim": 11, "vctrl_v": 0.8, "ratio_code": 2560}, self.FIT)
        self.assertGreater(below.kvco, loop.kvco)


class Figures(unittest.TestCase):
    def test_parse(self):
        print("model bench: figures printed once each, nan kept")
        found = model.parse_figures("band = 13\nvctrl_v = nan\nnoise\n", ["band", "vctrl_v"])
        self.assertEqual(found["band"], 13.0)
        self.assertTrue(math.isnan(found["vctrl_v"]))

    def test_missing_twice_garbled(self):
        print("model bench: a missing, repeated or garbled figure is refused")
        for text in ("trim = 3\n", "band = 1\nband = 2\n", "band = x1\n"):
            with self.assertRaises(ValueError):
                model.parse_figures(text, ["band"])


class EdgeTable(unittest.TestCase):
    def test_written(self):
        print("model bench: the simulated errors become the model's code and error lines")
        out = Path(tempfile.mkdtemp()) / "out.txt"
        model.write_edge_table([0.01 * k for k in range(256)], out)
        lines = out.read_text().splitlines()
        self.assertEqual(len(lines), 256)
        self.assertEqual(lines[3], "3 0.030000")
        self.assertEqual(lines[200], "200 2.000000")

    def test_short_and_nan(self):
        print("model bench: a table short of a code or holding nan stops the bench")
        out = Path(tempfile.mkdtemp()) / "out.txt"
        with self.assertRaises(SystemExit):
            model.write_edge_table([0.0] * 255, out)
        with self.assertRaises(SystemExit):
            model.write_edge_table([0.0] * 255 + [math.nan], out)


if __name__ == "__main__":
    unittest.main(verbosity=0)
