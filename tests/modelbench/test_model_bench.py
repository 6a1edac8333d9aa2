#!/usr/bin/env python3
# Model bench measurement tests

import math
import sys
import tempfile
import threading
import time
import unittest
from concurrent.futures import Future
from types import SimpleNamespace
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


class Blocks(unittest.TestCase):
    """The block measurements with each deck stubbed by a short sleep that counts the runs at once;
    a ring session counts from its opening to the pool's closing."""

    def run_blocks(self, name, sessions_wanted=3):
        lock, state, ran = threading.Lock(), {"now": 0, "most": 0, "sessions": 0}, []

        def count(step):
            with lock:
                state["now"] += step
                state["most"] = max(state["most"], state["now"])

        def deck(label, result):
            def run(*args):
                count(1)
                time.sleep(0.05)
                count(-1)
                with lock:
                    ran.append(label)
                return result
            return run

        class Rings:
            open_at_most = sessions_wanted

            def __init__(self, corner, points):
                self.points = points

            def pending(self):
                return len(self.points) if state["sessions"] < self.open_at_most else 0

            def open(self, sessions):
                count(sessions)
                state["sessions"] += sessions

            def wait(self, points):
                time.sleep(0.05)
                for k, p in enumerate(points):
                    p["f"] = 1e8 * (1 + k) if p["use"] == "line" else 8e8 + 4e8 * (p["vdd"] - 1.8)

            def close(self):
                count(-state["sessions"])

            def stop(self):
                pass

        saved = (model.path_run, model.loop_bench.pump_sweep, model.loop_bench.filter_fit, model.ring_pool)
        try:
            model.path_run = deck("path", 2.4e-9)
            model.loop_bench.pump_sweep = deck("pump", (42e-6, 1e-15, 150e-12))
            model.loop_bench.filter_fit = deck("filter", (12e3, 55e-12, 1.2e-12))
            model.ring_pool = Rings
            corner = SimpleNamespace(name=name, dir=Path(tempfile.mkdtemp()), vdd=1.8)
            found = model.measure_blocks(corner, (0.65, 0.9, 1.15))
        finally:
            (model.path_run, model.loop_bench.pump_sweep, model.loop_bench.filter_fit, model.ring_pool) = saved
        return found, ran, state

    def test_typical_corner(self):
        print("model bench: the path, pump and filter on one run, then every run a ring session, three at once")
        found, ran, state = self.run_blocks("tt")
        (table, pushing), blocks = found
        self.assertEqual(table[0], [1e8, 2e8, 3e8])
        self.assertAlmostEqual(pushing, 4e8, delta=1)
        self.assertEqual(blocks, ((42e-6, 1e-15, 150e-12), (12e3, 55e-12, 1.2e-12), 2.4e-9))
        self.assertEqual(ran, ["path", "pump", "filter"])
        self.assertEqual(state["sessions"], model.RUNS_AT_ONCE)
        self.assertLessEqual(state["most"], model.RUNS_AT_ONCE)

    def test_one_run_at_once(self):
        print("model bench: with one run at once the path run takes the pump and filter, then the rings")
        saved = model.RUNS_AT_ONCE
        try:
            model.RUNS_AT_ONCE = 1
            found, ran, state = self.run_blocks("tt", sessions_wanted=1)
        finally:
            model.RUNS_AT_ONCE = saved
        self.assertEqual(ran, ["path", "pump", "filter"])
        self.assertEqual(state["sessions"], 1)
        self.assertEqual(state["most"], 1)

    def test_no_session_without_points(self):
        print("model bench: a run that finds no ring point left opens no ring session")
        found, ran, state = self.run_blocks("tt", sessions_wanted=1)
        self.assertEqual(state["sessions"], 1)
        self.assertEqual(found[0][0][0], [1e8, 2e8, 3e8])

    def test_jitter_needs_every_deck(self):
        print("model bench: the jitter budget stops when a noise deck failed or left no output in this run")
        corner = SimpleNamespace(name="tt", dir=Path(tempfile.mkdtemp()))
        point = model.noise.LockPoint(13, 3, 0.86, 150e-12, -14e-12)
        failed = Future()
        failed.set_exception(SystemExit("noise: ring_noise.sp failed"))
        with self.assertRaises(SystemExit):
            model.jitter(corner, None, 4e8, point, failed)
        done = Future()
        done.set_result({"vbp": -1e9, "vbn": 1e9})
        with self.assertRaises(SystemExit):
            model.jitter(corner, None, 4e8, point, done)


class RingTable(unittest.TestCase):
    def points(self):
        corner = SimpleNamespace(vdd=1.71)
        points = model.ring_points(corner, (0.6, 0.85, 1.1))
        for p in points:
            p["f"] = 400e6 + 100e6 * p["band"] + 300e6 * p["vctrl"] if p["use"] == "line" else \
                700e6 + 450e6 * (p["vdd"] - 1.71)
        return points

    def test_known_table(self):
        print("model bench: three points a band in vctrl order, pushing over the 0.1 V between its vdd points")
        table, pushing = model.ring_table(self.points())
        self.assertEqual(sorted(table), list(range(16)))
        self.assertAlmostEqual(table[2][0], 780e6, delta=1)
        self.assertAlmostEqual(table[2][2], 930e6, delta=1)
        self.assertAlmostEqual(pushing, 450e6, delta=1)
        self.assertAlmostEqual(model.ring_table(self.points()[::-1])[1], 450e6, delta=1)

    def test_missing_points(self):
        print("model bench: a point with no frequency, or a missing pushing or band point, stops the bench")
        points = self.points()
        del points[5]["f"]
        with self.assertRaises(SystemExit):
            model.ring_table(points)
        with self.assertRaises(SystemExit):
            model.ring_table([p for p in self.points() if p["use"] == "line"])
        with self.assertRaises(SystemExit):
            model.ring_table(self.points()[1:])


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
