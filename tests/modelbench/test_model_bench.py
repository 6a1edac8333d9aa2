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

            def add(self, points, rank):
                self.points = self.points + points

            def open(self, sessions):
                count(sessions)
                state["sessions"] += sessions

            def wait(self, points):
                time.sleep(0.05)
                for p in points:
                    p["f"] = RingTable.frequency(p, 1.8)

            def close(self):
                count(-state["sessions"])

            def stop(self):
                pass

        saved = (model.path_run, model.loop_bench.pump_sweep, model.loop_bench.filter_fit, model.ring_pool,
                 model.pump_curves, model.bias_pole)
        try:
            model.path_run = deck("path", 2.4e-9)
            model.loop_bench.pump_sweep = deck("pump", (42e-6, 1e-15, 150e-12))
            model.loop_bench.filter_fit = deck("filter", (12e3, 55e-12, 1.2e-12))
            model.pump_curves = deck("dc", "currents")
            model.bias_pole = deck("pole", 1.5e-6)
            model.ring_pool = Rings
            corner = SimpleNamespace(name=name, dir=Path(tempfile.mkdtemp()), vdd=1.8, temp=27.0)
            found = model.measure_blocks(corner, (0.65, 0.9, 1.15))
        finally:
            (model.path_run, model.loop_bench.pump_sweep, model.loop_bench.filter_fit, model.ring_pool,
             model.pump_curves, model.bias_pole) = saved
        return found, ran, state

    def test_typical_corner(self):
        print("model bench: the path, pump and filter on one run, then every run a ring session, three at once")
        found, ran, state = self.run_blocks("tt")
        (curves, drifts, pushing), blocks = found
        self.assertEqual(curves[5][0], [0.65, 0.775, 0.9, 1.15])
        self.assertEqual(curves[2][0], model.ring_grid(1.8, (0.65, 0.9, 1.15)))
        self.assertAlmostEqual(curves[5][1][0], 9.95e8, delta=1)
        self.assertAlmostEqual(curves[2][1][0], 5e8, delta=1)
        self.assertAlmostEqual(pushing, 4.5e8, delta=1)
        self.assertEqual(blocks, ((42e-6, 1e-15, 150e-12), (12e3, 55e-12, 1.2e-12), 2.4e-9, "currents", 1.5e-6))
        self.assertEqual(ran, ["path", "pole", "pump", "filter", "dc"])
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
        self.assertEqual(ran, ["path", "pole", "pump", "filter", "dc"])
        self.assertEqual(state["sessions"], 1)
        self.assertEqual(state["most"], 1)

    def test_no_session_without_points(self):
        print("model bench: a run that finds no ring point left opens no ring session")
        found, ran, state = self.run_blocks("tt", sessions_wanted=1)
        self.assertEqual(state["sessions"], 1)
        self.assertAlmostEqual(found[0][0][2][1][0], 5e8, delta=1)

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
    @staticmethod
    def frequency(p, vdd):
        """A ring that gains 100 MHz a band and 300 MHz a volt, 0.1 % a degree above 27 C, and
        450 MHz a volt of supply."""
        f = 300e6 + 100e6 * p["band"] + 300e6 * p["vctrl"]
        return f * (1 + 1e-3 * (p.get("temp", 27) - 27)) + 450e6 * (p.get("vdd", vdd) - vdd)

    def points(self, temp=27):
        corner = SimpleNamespace(vdd=1.71, temp=temp)
        points = model.ring_points(corner, (0.6, 0.85, 1.1)) + model.outer_points(corner, (0.6, 0.85, 1.1), [2])
        for p in points:
            p.setdefault("temp", temp)
            p["f"] = self.frequency(p, 1.71)
        return points

    def test_first_points(self):
        print("model bench: the first points are every band at the three taps and halfway from vlo to vmid, "
              "vmid at the other two temperatures and two pushing points, 98 in all")
        points = model.ring_points(SimpleNamespace(vdd=1.8, temp=27), (0.6, 0.9, 1.2))
        self.assertEqual(len(points), 98)
        self.assertEqual(sorted({p["vctrl"] for p in points if p["use"] == "line"}), [0.6, 0.75, 0.9, 1.2])
        outer = model.outer_points(SimpleNamespace(vdd=1.8, temp=27), (0.6, 0.9, 1.2), [13, 0])
        self.assertEqual(len(outer), 8)
        self.assertEqual(sorted({p["vctrl"] for p in outer}), [0.0, 0.3, 1.5, 1.8])
        self.assertTrue(all(p["guess"] < model.osc_bench.guess(0, SimpleNamespace(vdd=1.8, temp=27, name="tt"))
                            for p in outer if p["band"] == 0 and p["vctrl"] < 0.6))

    def test_grid(self):
        print("model bench: eight curve points a band from 0 V to vdd, the taps and halfway from vlo to vmid among them")
        grid = model.ring_grid(1.8, (0.6, 0.9, 1.2))
        self.assertEqual(len(grid), 8)
        for want, got in zip([0, 0.3, 0.6, 0.75, 0.9, 1.2, 1.5, 1.8], grid):
            self.assertAlmostEqual(want, got, delta=1e-12)

    def test_known_table(self):
        print("model bench: each band's curve in vctrl order, its drift points, pushing over 0.1 V of vdd")
        for order in (1, -1):
            curves, drifts, pushing = model.ring_table(self.points()[::order], 27, (0.6, 0.85, 1.1))
            self.assertEqual(sorted(curves), list(range(16)))
            v, f = curves[2]
            self.assertEqual(v, sorted(v))
            self.assertEqual(len(v), 8)
            self.assertEqual(curves[3][0], [0.6, 0.725, 0.85, 1.1])
            self.assertAlmostEqual(f[0], 500e6, delta=1)
            self.assertAlmostEqual(f[-1], 500e6 + 300e6 * 1.71, delta=1)
            self.assertEqual(sorted(drifts[2]), [-40, 27, 125])
            self.assertAlmostEqual(drifts[2][125], (755e6) * 1.098, delta=1)
            self.assertAlmostEqual(pushing, 450e6, delta=1)

    def test_hot_corner(self):
        print("model bench: at 125 C the curve is at 125 C and the drift points are at -40 and 27 C")
        points = self.points(temp=125)
        self.assertEqual(sorted({p["temp"] for p in points if p["use"] == "drift"}), [-40, 27])
        curves, drifts, _ = model.ring_table(points, 125, (0.6, 0.85, 1.1))
        self.assertAlmostEqual(drifts[2][125], curves[2][1][4], delta=1)
        self.assertAlmostEqual(model.drift_coefficient(drifts[2], 125), 1e-3 / 1.098, delta=1e-9)
        shares = model.drift_shares(drifts[2])
        self.assertAlmostEqual(shares[-40], 0.933, delta=1e-9)
        self.assertAlmostEqual(shares[125], 1.098, delta=1e-9)

    def test_missing_points(self):
        print("model bench: a point with no frequency, or a missing pushing, band or drift point, stops the bench")
        points = self.points()
        del points[5]["f"]
        with self.assertRaises(SystemExit):
            model.ring_table(points, 27, (0.6, 0.85, 1.1))
        with self.assertRaises(SystemExit):
            model.ring_table([p for p in self.points() if p["use"] != "push"], 27, (0.6, 0.85, 1.1))
        with self.assertRaises(SystemExit):
            model.ring_table([p for p in self.points() if not (p["use"] == "drift" and p["band"] == 7)], 27,
                             (0.6, 0.85, 1.1))
        with self.assertRaises(SystemExit):
            model.ring_table(self.points()[1:], 27, (0.6, 0.85, 1.1))

    def test_turning_curve(self):
        print("model bench: a band whose frequency falls as vctrl rises stops the bench")
        points = self.points()
        top = [p for p in points if p["band"] == 15 and p["use"] == "line"][-2]
        top["f"] *= 1.1
        with self.assertRaises(SystemExit):
            model.ring_table(points, 27, (0.6, 0.85, 1.1))


class Curves(unittest.TestCase):
    def test_known_curve(self):
        print("model bench: the curve straight between its points and held at its ends, its local gain")
        v, f, raised = model.band_curve([0, 0.5, 1.0, 1.8], [100e6, 300e6, 400e6, 700e6])
        self.assertEqual(raised, 0)
        self.assertAlmostEqual(model.curve_at(v, f, 0.25), 200e6, delta=1)
        self.assertAlmostEqual(model.curve_at(v, f, 1.4), 550e6, delta=1)
        self.assertAlmostEqual(model.curve_at(v, f, -0.2), 100e6, delta=1)
        self.assertAlmostEqual(model.curve_at(v, f, 2.0), 700e6, delta=1)
        v = [0.2 * k for k in range(10)]
        f = [500e6 + 400e6 * (x - 0.9) - 300e6 * (x - 0.9) ** 2 for x in v]
        self.assertAlmostEqual(model.local_gain(v, f, 0.9), 400e6, delta=10)
        self.assertAlmostEqual(model.local_gain(v, f, 1.3), 400e6 - 600e6 * 0.4, delta=10)
        self.assertAlmostEqual(model.local_gain(v[::-1][::-1], f, 0.05), 400e6 + 600e6 * 0.85, delta=10)

    def test_flat_foot(self):
        print("model bench: a curve's flat foot, read 0.05 % lower at 0 V, is taken flat; the rest unchanged")
        for f in ([826.05e6, 826.5e6, 900e6], [826.5e6, 826.1e6, 900e6]):
            v, got, raised = model.band_curve([0, 0.3, 0.6], f)
            self.assertEqual(got[1], max(f[:2]))
            self.assertEqual(got[0], f[0])
            self.assertEqual(got[2], 900e6)
            self.assertEqual(raised, int(f[1] < f[0]))

    def test_bad_curves(self):
        print("model bench: a curve falling by 0.1 % or more, flat overall, non-positive, short or nan is refused")
        for v, f in (([0, 1, 2], [1e8, 1e8, 1e8]), ([0, 1, 2], [1e8, 3e8, 2e8]), ([0, 1, 2], [0, 1e8, 2e8]),
                     ([0], [1e8]), ([0, 1, 2], [1e8, math.nan, 2e8]), ([0, 1, 1], [1e8, 2e8, 3e8]),
                     ([0, 1], [1e8, 2e8, 3e8]), ([0, 0.3, 0.6], [826.5e6, 825.6e6, 9e8])):
            with self.assertRaises(ValueError):
                model.band_curve(v, f)


class Drift(unittest.TestCase):
    def test_curve(self):
        print("model bench: a band that rises to 27 C and falls after keeps both turns in its drift curve")
        shares = model.drift_shares({-40: 812.6e6, 27: 826.1e6, 125: 819.4e6})
        self.assertAlmostEqual(shares[27], 1.0, delta=1e-12)
        self.assertAlmostEqual(shares[-40], 812.6 / 826.1, delta=1e-12)
        self.assertAlmostEqual(model.drift_share_at(shares, -6.5), (1 + 812.6 / 826.1) / 2, delta=1e-12)
        self.assertAlmostEqual(model.drift_share_at(shares, 76), (1 + 819.4 / 826.1) / 2, delta=1e-12)
        self.assertAlmostEqual(model.drift_share_at(shares, 150), 819.4 / 826.1, delta=1e-12)
        line = model.drift_coefficient({-40: 812.6e6, 27: 826.1e6, 125: 819.4e6}, 27)
        self.assertGreater(abs(1 + line * -67 - shares[-40]), 0.01)

    def test_curve_needs_three(self):
        print("model bench: a drift curve needs three positive frequencies, one at 27 C")
        for by_temp in ({-40: 7e8, 125: 8e8}, {-40: 7e8, 27: 0.0, 125: 8e8}, {-40: 7e8, 25: 7.5e8, 125: 8e8}):
            with self.assertRaises(ValueError):
                model.drift_shares(by_temp)

    def test_signed(self):
        print("model bench: the drift's sign follows the ring: faster when hot is positive, in both orders")
        self.assertAlmostEqual(model.drift_coefficient({-40: 706.8e6, 27: 787.1e6, 125: 823.6e6}, 27),
                               (823.6 - 706.8) / 165 / 787.1, delta=1e-12)
        self.assertAlmostEqual(model.drift_coefficient({125: 706.8e6, 27: 787.1e6, -40: 823.6e6}, 27),
                               -(823.6 - 706.8) / 165 / 787.1, delta=1e-12)
        self.assertAlmostEqual(model.drift_coefficient({-40: 700e6, 27: 750e6, 125: 800e6}, 125),
                               100 / 165 / 800, delta=1e-12)

    def test_missing(self):
        print("model bench: a drift without the reference temperature or with a zero frequency is refused")
        with self.assertRaises(ValueError):
            model.drift_coefficient({-40: 7e8, 125: 8e8}, 27)
        with self.assertRaises(ValueError):
            model.drift_coefficient({-40: 0.0, 27: 7e8, 125: 8e8}, 27)
        with self.assertRaises(ValueError):
            model.drift_coefficient({27: 7e8}, 27)


class PumpShares(unittest.TestCase):
    def sweep(self):
        v = np.arange(0, 1.8001, 0.01)
        up = 40e-6 * np.clip((1.8 - v) / 0.3, 0, 1)
        dn = 40e-6 * np.clip(v / 0.2, 0, 1) * (1 + 0.1 * (v - 0.9))
        return v, up, dn

    def test_known_shares(self):
        print("model bench: UP and DN as shares of their current at vmid, falling at the rails")
        v, up, dn = self.sweep()
        shares = model.pump_shares(v, {11: (up, dn)}, 0.9, [0, 0.1, 0.9, 1.65, 1.8])
        got_up, got_dn = shares[11]
        for want, got in zip([1, 1, 1, 0.5, 0], got_up):
            self.assertAlmostEqual(got, want, delta=1e-9)
        for want, got in zip([0, 0.5 * 0.92, 1, 1.075, 1.09], got_dn):
            self.assertAlmostEqual(got, want, delta=1e-9)

    def test_garbled(self):
        print("model bench: a sweep short of points, with nan, without vmid or with no UP at vmid is refused")
        v, up, dn = self.sweep()
        for args in ((v, {0: (up[:-1], dn)}, 0.9), (v, {0: (up, dn * math.nan)}, 0.9), (v, {0: (up, dn)}, 2.0),
                     (v[::-1], {0: (up, dn)}, 0.9), (v, {0: (-up, dn)}, 0.9)):
            with self.assertRaises(ValueError):
                model.pump_shares(*args, [0, 0.9, 1.8])


class LockLoop(unittest.TestCase):
    V = [0.2 * k for k in range(10)]
    FIT = {"curves": {5: (V, [500e6 + 400e6 * (x - 0.9) - 300e6 * (x - 0.9) ** 2 for x in V])}, "vmid": 0.9,
           "icp_unit": 2e-6, "r": 12e3, "c1": 55e-12, "c2": 1.1e-12, "path_delay": 2.4e-9}

    def test_local_gain_and_pump(self):
        print("model bench: the loop at a lock point takes the curve's slope there and the trim's current")
        loop = model.lock_loop({"band": 5, "trim": 11, "vctrl_v": 1.0, "ratio_code": 2560}, self.FIT)
        self.assertAlmostEqual(loop.kvco, 400e6 - 2 * 300e6 * 0.1, delta=10)
        self.assertAlmostEqual(loop.icp, 42e-6, delta=1e-12)
        self.assertAlmostEqual(loop.detector_gain, 42e-6 / (2 * math.pi), delta=1e-12)
        self.assertEqual(loop.n, 10.0)
        below = model.lock_loop({"band": 5, "trim": 11, "vctrl_v": 0.8, "ratio_code": 2560}, self.FIT)
        self.assertGreater(below.kvco, loop.kvco)


class Judgement(unittest.TestCase):
    @staticmethod
    def points(**changes):
        points = [{"ratio_code": code, "locked": 1, "cal_err": 0, "failures": 0} for code in model.RATIOS]
        for code, values in changes.items():
            points[model.RATIOS.index(int(code))].update(values)
        return points

    def test_all_locked(self):
        print("model bench: 65 clean locks are all judged")
        judged, refused, failed = model.judge_lock_points(self.points(), ())
        self.assertEqual((len(judged), len(refused), len(failed)), (65, 0, 0))

    def test_one_failed_lock(self):
        print("model bench: one lock run that neither locks nor raises cal_err fails the bench")
        for values in ({"locked": 0}, {"failures": 3}, {"locked": 1, "cal_err": 1}):
            judged, refused, failed = model.judge_lock_points(self.points(**{"3808": values}), (14.875,))
            self.assertEqual((len(judged), len(refused), len(failed)), (64, 0, 1))
            self.assertEqual(failed[0]["ratio_code"], 3808)

    def test_pending_cal_err(self):
        print("model bench: a cal_err the pending list names is excused, one it does not name fails")
        points = self.points(**{"3808": {"locked": 0, "cal_err": 1}, "3840": {"locked": 0, "cal_err": 1}})
        judged, refused, failed = model.judge_lock_points(points, (14.875, 15.0))
        self.assertEqual((len(judged), len(refused), len(failed)), (63, 2, 0))
        judged, refused, failed = model.judge_lock_points(points, (14.875,))
        self.assertEqual((len(judged), len(refused), len(failed)), (63, 1, 1))
        self.assertEqual(failed[0]["ratio_code"], 3840)
        judged, refused, failed = model.judge_lock_points(points, ())
        self.assertEqual((len(judged), len(refused), len(failed)), (63, 0, 2))


class Scenarios(unittest.TestCase):
    def test_counts(self):
        print("model bench: the scenario run's failure count and finished scenarios")
        text = "cold: scenario done: a\ncold: FAIL x\ncold: scenario done: b\ncold: 1 failures\n"
        self.assertEqual(model.parse_scenarios(text), (1, 2))

    def test_missing_or_twice(self):
        print("model bench: a scenario run with no failure count, or two, is refused")
        for text in ("cold: scenario done: a\n", "cold: 0 failures\ncold: 0 failures\n", "cold: x failures\n"):
            with self.assertRaises(ValueError):
                model.parse_scenarios(text)


class Calibration(unittest.TestCase):
    TAPS = {b: [300e6 + 40e6 * b, 330e6 + 40e6 * b, 360e6 + 40e6 * b] for b in range(16)}

    def test_nearest(self):
        print("model bench: the calibration's band is the nearest at vmid when its window holds the target")
        self.assertEqual(model.calibrated_band(self.TAPS, 650e6), 8)
        self.assertEqual(model.calibrated_band(self.TAPS, 330e6), 0)

    def test_next_band(self):
        print("model bench: a target beyond the nearest band's window by the margin goes to the next band")
        taps = {b: [f * 0.96 if k == 2 else f for k, f in enumerate(v)] for b, v in self.TAPS.items()}
        self.assertEqual(model.calibrated_band(taps, 665e6), 9)
        taps = {b: [f * 1.04 if k == 0 else f for k, f in enumerate(v)] for b, v in self.TAPS.items()}
        self.assertEqual(model.calibrated_band(taps, 635e6), 7)
        self.assertEqual(model.calibrated_band(taps, 310e6), 0)

    def test_outer_bands(self):
        print("model bench: the whole curves go to the bands picked at the reset ratio and at 800 MHz")
        taps = (0.6, 0.9, 1.2)
        points = [{"band": b, "vctrl": v, "use": "line", "f": 500e6 + 25e6 * b + 200e6 * (v - 0.9)}
                  for b in range(16) for v in taps]
        self.assertEqual(model.outer_bands(points, taps), [12])
        with self.assertRaises(SystemExit):
            model.outer_bands(points[1:], taps)

    def test_gain_points(self):
        print("model bench: a lock point nearer an outer point than the far tap gets that point for its gain")
        taps = (0.6, 0.9, 1.2)
        points = [{"band": b, "vctrl": v, "use": "line", "f": 400e6 + 500e6 * b + 1000e6 * (v - 0.9)}
                  for b in range(16) for v in taps]
        saved = model.RATIOS
        try:
            # 1140.04 MHz locks in band 1 at 1.14 V, nearer (vhi + vdd) / 2 than halfway from vlo to vmid
            model.RATIOS = [5837]
            self.assertEqual(model.gain_points(points, taps, 1.8), [(1, 1.5)])
            model.RATIOS = [4608]
            self.assertEqual(model.gain_points(points, taps, 1.8), [])
        finally:
            model.RATIOS = saved


class Params(unittest.TestCase):
    def test_written(self):
        print("model bench: the parameter file holds every band's curve referred to 27 C and the pump shares")
        grid = [0.0, 0.9, 1.71]
        fit = {"vmid": 0.85, "vlo": 0.6, "vhi": 1.1, "t_reset": 2e-10, "icp_unit": 2e-6, "mismatch": 0.01,
               "r": 12e3, "c1": 55e-12, "c2": 1.1e-12, "pushing": 4e8, "path_delay": 2.4e-9, "tau_bias": 1.8e-6,
               "curves": {b: (grid, [1e8 * (b + 1), 2e8 * (b + 1), 3e8 * (b + 1)]) for b in range(16)},
               "drift": {b: 1e-3 for b in range(16)},
               "drift_curve": {b: {-40: 0.95, 27: 1.0, 125: 1.098} for b in range(16)},
               "pump_grid": [0.0, 1.71], "pump_shares": {0: ([1.0, 0.2], [0.1, 1.0]), 31: ([1.0, 0.0], [0.0, 1.0])}}
        out = Path(tempfile.mkdtemp()) / "model.params"
        model.write_params(out, SimpleNamespace(name="ss_hot", vdd=1.71, temp=125.0), fit)
        values = dict(line.split(" = ") for line in out.read_text().splitlines() if not line.startswith("#"))
        self.assertEqual(values["vco_points_3"], "3")
        self.assertAlmostEqual(float(values["vco_v_3_2"]), 1.71, delta=1e-9)
        self.assertAlmostEqual(float(values["vco_f_3_1"]), 8e8 / 1.098, delta=1)
        self.assertEqual(values["drift_points"], "3")
        self.assertAlmostEqual(float(values["drift_t_0"]), -40, delta=1e-9)
        self.assertAlmostEqual(float(values["vco_drift_3_0"]), 0.95, delta=1e-12)
        self.assertNotIn("vco_points", values)
        self.assertEqual(values["cp_trims"], "2")
        self.assertEqual(values["cp_trim_1"], "31")
        self.assertAlmostEqual(float(values["cp_up_0_1"]), 0.2, delta=1e-9)
        self.assertAlmostEqual(float(values["temp"]), 125, delta=1e-9)
        self.assertAlmostEqual(float(values["tau_bias"]), 1.8e-6, delta=1e-15)


class BiasPole(unittest.TestCase):
    def test_single_pole(self):
        print("model bench: the ring bias low-pass's time constant from its -3 dB point")
        freqs = np.logspace(3, 8, 101)
        tau = 1.7e-6
        h = 5e3 / (1 + 2j * math.pi * freqs * tau)
        self.assertAlmostEqual(model.single_pole(freqs, h), tau, delta=0.01 * tau)

    def test_refused(self):
        print("model bench: a response that never falls 3 dB, or falls with the wrong phase, is refused")
        freqs = np.logspace(3, 8, 101)
        with self.assertRaises(ValueError):
            model.single_pole(freqs, np.ones(len(freqs), complex))
        with self.assertRaises(ValueError):
            model.single_pole(freqs, 1 / (1 + 2j * math.pi * freqs * 1e-6) ** 3)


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
