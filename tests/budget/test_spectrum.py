# Spread-spectrum figure tests

import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "budget"))
import spectrum  # noqa: E402

PERIOD = 2 * spectrum.HALF_CYCLES / spectrum.F_REF


class TriangleTest(unittest.TestCase):
    def test_ideal_triangle(self):
        # design review: 13.8 dB in a Gaussian 100 kHz RBW, 12.95 dB brick-wall
        print("spectrum: ideal 0.5 % triangle, Gaussian and brick-wall RBW", flush=True)
        self.assertAlmostEqual(spectrum.ideal_triangle_db(), 13.8, delta=0.05)
        self.assertAlmostEqual(spectrum.ideal_triangle_db(shape="brick"), 12.95, delta=0.05)

    def test_deeper_spread_reduces_more(self):
        half = spectrum.ideal_triangle_db(depth=0.0025)
        full = spectrum.ideal_triangle_db(depth=0.005)
        double = spectrum.ideal_triangle_db(depth=0.01)
        self.assertGreater(full - half, 2.0)
        self.assertGreater(double - full, 2.0)

    def test_phase_each_cycle_matches_every_edge(self):
        print("spectrum: one phase sample a reference cycle against one an output edge", flush=True)
        on = spectrum.triangle_edges(depth=0.005)
        off = spectrum.triangle_edges(depth=0.0)
        coarse = spectrum.emi_reduction_db(on, off, period=PERIOD)
        fine = spectrum.emi_reduction_db(on, off, period=PERIOD, sample_period=1 / 800e6)
        self.assertAlmostEqual(coarse, fine, delta=0.01)


class SteadyClockTest(unittest.TestCase):
    def test_no_spread_no_reduction(self):
        print("spectrum: steady clock, and one offset in frequency", flush=True)
        steady = spectrum.triangle_edges(depth=0.0)
        self.assertAlmostEqual(spectrum.emi_reduction_db(steady, steady, period=PERIOD), 0.0, delta=0.01)
        level, where = spectrum.peak_db(steady, period=PERIOD)
        self.assertAlmostEqual(level, 0.0, delta=0.01)
        self.assertAlmostEqual(where, 800e6, delta=1e3)

    def test_offset_moves_the_peak_not_its_height(self):
        steady = spectrum.triangle_edges(depth=0.0)
        moved = spectrum.triangle_edges(depth=0.0, offset=0.001)
        level, where = spectrum.peak_db(steady, period=PERIOD)
        level_moved, where_moved = spectrum.peak_db(moved, period=PERIOD)
        self.assertAlmostEqual(level_moved, level, delta=0.01)
        self.assertAlmostEqual(where_moved - where, 0.001 * spectrum.F_REF, delta=1e3)
        self.assertAlmostEqual(spectrum.emi_reduction_db(moved, steady, period=PERIOD), 0.0, delta=0.01)

    def test_spread_lowers_the_mean(self):
        on = spectrum.triangle_edges(depth=0.005)
        _, where = spectrum.peak_db(on, period=PERIOD)
        self.assertLess(where, 800e6)
        self.assertGreater(where, 800e6 * (1 - 0.005) - 100e3)


class BadInputTest(unittest.TestCase):
    def test_rejects(self):
        print("spectrum: bad edge lists raise", flush=True)
        edges = spectrum.triangle_edges(depth=0.0)
        with self.assertRaises(ValueError):
            spectrum.peak_db(edges[::-1], period=PERIOD)
        broken = edges.copy()
        broken[100] = np.nan
        with self.assertRaises(ValueError):
            spectrum.peak_db(broken, period=PERIOD)
        with self.assertRaises(ValueError):
            spectrum.peak_db(edges[:10])
        with self.assertRaises(ValueError):
            spectrum.peak_db(edges[: len(edges) // 2], period=PERIOD)
        with self.assertRaises(ValueError):
            spectrum.peak_db(edges, shape="flat", period=PERIOD)

    def test_garbled_and_missing_files(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "edges.txt"
            path.write_text("1.0e-9\n2.0e-9\nnot-a-number\n")
            with self.assertRaises(ValueError):
                spectrum.read_edges(path)
            with self.assertRaises(OSError):
                spectrum.read_edges(Path(folder) / "none.txt")


if __name__ == "__main__":
    unittest.main()
