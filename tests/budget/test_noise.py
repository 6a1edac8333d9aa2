# Jitter budget tests

import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "budget"))
import noise  # noqa: E402

F1, F2 = noise.BAND


class JitterTest(unittest.TestCase):
    def test_flat_floor(self):
        print("noise: jitter of a flat phase-noise floor", flush=True)
        f = np.logspace(3, 8, 200)
        psd = np.full_like(f, 1e-12)
        expected = math.sqrt(1e-12 * (F2 - F1)) / (2 * math.pi * 800e6)
        self.assertAlmostEqual(noise.jitter_seconds(f, psd) / expected, 1.0, delta=0.005)

    def test_falling_density(self):
        f = np.logspace(3, 8, 200)
        psd = 1e-2 / f ** 2
        expected = math.sqrt(1e-2 * (1 / F1 - 1 / F2)) / (2 * math.pi * 800e6)
        self.assertAlmostEqual(noise.jitter_seconds(f, psd) / expected, 1.0, delta=0.005)

    def test_rejects(self):
        print("noise: bad densities raise", flush=True)
        f = np.logspace(3, 8, 200)
        with self.assertRaises(ValueError):
            noise.jitter_seconds(f[f > 1e5], np.full(np.sum(f > 1e5), 1e-12))
        with self.assertRaises(ValueError):
            noise.jitter_seconds(f, np.full_like(f, -1e-12))
        with self.assertRaises(ValueError):
            noise.jitter_seconds(f[::-1], np.full_like(f, 1e-12))
        bad = np.full_like(f, 1e-12)
        bad[5] = np.nan
        with self.assertRaises(ValueError):
            noise.jitter_seconds(f, bad)


class KickTest(unittest.TestCase):
    def synthetic(self, steps, places, period=1.26e-9, count=200, drift=2e-17):
        n = np.arange(count)
        edges = 10e-9 + n * period + drift * n ** 2
        kicks = []
        for k, (step, place) in enumerate(zip(steps, places)):
            index = 20 + 5 * k
            kick = edges[index] + place * period
            kicks.append(kick)
            # a phase step of step radians moves every later edge by -step T / 2 pi
            edges = np.where(edges > kick + 0.5 * period, edges - step * period / (2 * math.pi), edges)
        return edges, np.array(kicks)

    def test_recovers_steps_and_places(self):
        print("noise: kick steps and places from edge times", flush=True)
        steps = [0.01, -0.004, 0.02, 0.0, -0.015, 0.007]
        places = [0.1, 0.3, 0.45, 0.6, 0.8, 0.95]
        edges, kicks = self.synthetic(steps, places)
        found_places, found_steps, period, residual = noise.kick_steps(edges, kicks)
        np.testing.assert_allclose(found_steps, steps, atol=2e-5)
        np.testing.assert_allclose(found_places, places, atol=0.01)
        self.assertLess(residual, 1e-15)

    def test_late_edges_are_a_negative_step(self):
        edges, kicks = self.synthetic([-0.01], [0.5])
        _, found, _, _ = noise.kick_steps(edges, kicks)
        self.assertLess(found[0], 0)

    def test_kick_outside_the_edges_raises(self):
        edges, kicks = self.synthetic([0.01], [0.5])
        with self.assertRaises(ValueError):
            noise.kick_steps(edges, np.array([edges[-1] + 1e-9]))


class MomentTest(unittest.TestCase):
    def test_cosine(self):
        print("noise: mean and rms of a sampled sensitivity", flush=True)
        places = (np.arange(30) / 30 + 0.013) % 1
        values = 0.2 + 0.5 * np.cos(2 * math.pi * places)
        mean, rms = noise.isf_moments(places, values)
        self.assertAlmostEqual(mean, 0.2, delta=1e-3)
        self.assertAlmostEqual(rms, math.sqrt(0.2 ** 2 + 0.5 ** 2 / 2), delta=2e-3)

    def test_rejects(self):
        with self.assertRaises(ValueError):
            noise.isf_moments([0.1, 0.2, 1.2, 0.5], [1, 2, 3, 4])
        with self.assertRaises(ValueError):
            noise.isf_moments([0.1, 0.2], [1, 2])


class ReadTest(unittest.TestCase):
    def test_noise_files(self):
        print("noise: .noise output files, good, short, garbled and missing", flush=True)
        with tempfile.TemporaryDirectory() as folder:
            good = Path(folder) / "good.dat"
            f = np.logspace(3, 8, 101)
            np.savetxt(good, np.array([f, 1e-11 * np.ones_like(f)]).T)
            grid = np.logspace(4, 7, 10)
            np.testing.assert_allclose(noise.spectrum_at(good, grid), 1e-22, rtol=1e-9)
            with self.assertRaises(ValueError):
                noise.spectrum_at(good, np.logspace(2, 7, 10))
            garbled = Path(folder) / "garbled.dat"
            garbled.write_text("1e3 1e-11\n1e4 nan\n")
            with self.assertRaises(ValueError):
                noise.read_columns(garbled)
            with self.assertRaises(OSError):
                noise.read_columns(Path(folder) / "none.dat")


class DeckTest(unittest.TestCase):
    def test_kicked_ring(self):
        print("noise: the kicked ring differs from the netlist by its source alone", flush=True)
        plain = noise.netlist("vco")
        kicked = noise.kicked_ring("ph_a1", [1e-9, 2e-9])
        self.assertEqual(len(kicked.splitlines()), len(plain.splitlines()) + 1)
        self.assertIn("ikick vss ph_a1 pwl(", kicked)
        with self.assertRaises(SystemExit):
            noise.kicked_ring("no_such_node", [1e-9])

    def test_kick_charge(self):
        # a kick's PWL carries the charge asked for
        text = noise.kicked_ring("ph_a1", [1e-9])
        line = next(x for x in text.splitlines() if x.startswith("ikick"))
        values = [float(x) for x in line[line.index("(") + 1:line.index(")")].split()]
        t, i = np.array(values[0::2]), np.array(values[1::2])
        self.assertAlmostEqual(noise.trapezoid(i, t) / noise.KICK_CHARGE, 1.0, delta=1e-6)


if __name__ == "__main__":
    unittest.main()
