# Jitter budget tests

import math
import shutil
import subprocess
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


class DensityFileTest(unittest.TestCase):
    def test_round_trip(self):
        print("noise: densities written and read back, notes and columns in order", flush=True)
        grid = np.logspace(4, math.log10(25e6), 50)
        found = {"pump": 1e-14 * np.ones_like(grid), "ring stages": 1e-2 / grid ** 2}
        reference = 3e-15 * np.ones_like(grid)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "phase_noise.txt"
            noise.write_densities(path, grid, found, reference, {"run": "test", "jitter_ps": "1.00"})
            offsets, columns, notes = noise.read_densities(path)
        np.testing.assert_allclose(offsets, grid, rtol=1e-6)
        self.assertEqual(list(columns), ["pump", "ring stages", noise.REFERENCE_COLUMN])
        np.testing.assert_allclose(columns["ring stages"], 1e-2 / grid ** 2, rtol=1e-6)
        np.testing.assert_allclose(columns[noise.REFERENCE_COLUMN], 3e-15, rtol=1e-6)
        self.assertEqual(notes, {"run": "test", "jitter_ps": "1.00"})

    def test_rejects(self):
        print("noise: density files, garbled, short, falling and missing", flush=True)
        grid = np.logspace(4, 7, 10)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "phase_noise.txt"
            with self.assertRaises(ValueError):
                noise.write_densities(path, grid, {"pump": np.ones(9)}, np.ones_like(grid), {})
            with self.assertRaises(ValueError):
                noise.write_densities(path, grid, {"pump": -np.ones_like(grid)}, np.ones_like(grid), {})
            noise.write_densities(path, grid, {"pump": np.ones_like(grid)}, np.ones_like(grid), {})
            text = path.read_text()
            for bad in (text.replace("offset_hz", "hz"), text.replace(noise.REFERENCE_COLUMN, "ref"),
                        text.rsplit("\n", 10)[0], text.replace("1.000000e+04", "nan"),
                        text.replace("1.000000e+07", "1.000000e+03")):
                path.write_text(bad)
                with self.assertRaises(ValueError):
                    noise.read_densities(path)
            with self.assertRaises(OSError):
                noise.read_densities(Path(folder) / "none.txt")


class WeightTest(unittest.TestCase):
    """The ring's frequency noise is the sum of each node's gain times its voltage, taken in
    one .noise run so that the two nodes' correlation is kept."""

    def weighted_noise(self, gains):
        # one 10 kOhm resistor's noise on m; n = -0.5 m through a noiseless VCVS
        if not shutil.which("ngspice"):
            self.fail("ngspice is not on the path")
        deck = ("* weighting check\n.subckt pair\nr1 m 0 10k\nen n 0 m 0 -0.5\n.ends\n"
                "vin in 0 dc 0 ac 1\nrin in 0 1k\nxa pair\n"
                + noise.weighted_source("ew", "w", ["xa.m", "xa.n"], gains)
                + ".control\nnoise v(w) vin lin 3 1k 3k\nsetplot previous\nwrdata out.dat onoise_spectrum\n"
                  ".endc\n.end\n")
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "w.sp").write_text(deck)
            subprocess.run(["ngspice", "-b", "w.sp"], cwd=folder, capture_output=True, check=True)
            _, density = noise.read_columns(Path(folder) / "out.dat")
        return float(density[0]) / math.sqrt(4 * noise.BOLTZMANN * 300.15 * 10e3)

    def test_correlated_sum(self):
        print("noise: weighted output of two correlated nodes, both orders of unequal gains", flush=True)
        self.assertAlmostEqual(self.weighted_noise([2.0, 1.0]), 1.5, delta=0.01)
        self.assertAlmostEqual(self.weighted_noise([1.0, 2.0]), 0.0, delta=0.01)
        self.assertAlmostEqual(self.weighted_noise([1.0, -2.0]), 2.0, delta=0.01)

    def test_source_rejects(self):
        with self.assertRaises(ValueError):
            noise.weighted_source("ew", "w", ["a", "b"], [1.0])
        with self.assertRaises(ValueError):
            noise.weighted_source("ew", "w", ["a"], [float("nan")])


class GainTest(unittest.TestCase):
    runs = {"vbp_low": ("vbp", -0.02), "vbp_high": ("vbp", 0.02), "vbn_low": ("vbn", -0.02), "vbn_high": ("vbn", 0.02)}

    def test_slopes(self):
        print("noise: node gains from the offset runs, signs and partners", flush=True)
        f = {"vbp_low": 810e6, "vbp_high": 790e6, "vbn_low": 785e6, "vbn_high": 815e6}
        gains = noise.slopes(f, self.runs)
        self.assertAlmostEqual(gains["vbp"] / -500e6, 1.0, delta=1e-9)
        self.assertAlmostEqual(gains["vbn"] / 750e6, 1.0, delta=1e-9)
        uneven = {"vctrl_low": ("vctrl", -0.01), "vctrl_high": ("vctrl", 0.03)}
        self.assertAlmostEqual(noise.slopes({"vctrl_low": 799e6, "vctrl_high": 803e6}, uneven)["vctrl"] / 100e6, 1.0,
                               delta=1e-9)

    def test_slopes_reject(self):
        with self.assertRaises(ValueError):
            noise.slopes({"vbp_high": 1e9}, {"vbp_high": ("vbp", 0.02)})
        with self.assertRaises(ValueError):
            noise.slopes({"a_low": 1e9, "a_high": 1e9}, {"a_low": ("a", 0.02), "a_high": ("a", -0.02)})
        with self.assertRaises(KeyError):
            noise.slopes({"vbp_low": 1e9}, self.runs)

    def test_node_gains_sign(self):
        # write rings whose frequencies give each sign, then the swapped pair, which must raise
        with tempfile.TemporaryDirectory() as folder:
            work = Path(folder)

            def ring(name, f):
                (work / f"offset_{name}").mkdir(exist_ok=True)
                t = np.arange(0, 100e-9, 2e-12)
                np.savetxt(work / f"offset_{name}" / "ring.dat", np.array([t, 0.9 + 0.9 * np.sin(2 * np.pi * f * t)]).T)

            for name, f in {"vbp_low": 810e6, "vbp_high": 790e6, "vbn_low": 785e6, "vbn_high": 815e6}.items():
                ring(name, f)
            gains = noise.node_gains(work)
            self.assertAlmostEqual(gains["vbp"] / -500e6, 1.0, delta=0.002)
            self.assertAlmostEqual(gains["vbn"] / 750e6, 1.0, delta=0.002)
            ring("vbp_low", 790e6)
            ring("vbp_high", 810e6)
            with self.assertRaises(ValueError):
                noise.node_gains(work)
            (work / "offset_vbn_low" / "ring.dat").write_text("0 0.1\n1e-9 nan\n")
            with self.assertRaises(ValueError):
                noise.node_gains(work)


class PointTest(unittest.TestCase):
    def test_point(self):
        print("noise: the lock point's bits, duty and bounds", flush=True)
        point = noise.LockPoint(13, 3, 0.86, 153e-12, -14.1e-12)
        text = noise.point_text(point, dvbn=0.02)
        self.assertIn("band3=1", text)
        self.assertIn("band1=0", text)
        self.assertIn("band0=1", text)
        self.assertIn("trim1=1", text)
        self.assertIn("trim2=0", text)
        self.assertIn("vlock=0.86 ", text)
        self.assertIn("dvbn=0.02", text)
        self.assertIn("dvbp=0 ", text)
        self.assertAlmostEqual(point.duty(20e-9), (153e-12 + 7.05e-12) / 20e-9, delta=1e-12)
        self.assertAlmostEqual(noise.LockPoint(13, 3, 0.86, 153e-12, 14.1e-12).duty(20e-9), point.duty(20e-9))
        for bad in ((16, 3, 0.86, 153e-12, 0.0), (13, 32, 0.86, 153e-12, 0.0), (13, 3, float("nan"), 153e-12, 0.0),
                    (13, 3, 0.86, 0.0, 0.0), (13, 3, 0.86, 153e-12, 5e-9)):
            with self.assertRaises(ValueError):
                noise.LockPoint(*bad)

    def test_offset_ring(self):
        print("noise: the offset ring moves only the ring-side gates", flush=True)
        text = ("* x\n.subckt vco vdd vss\nXMPD vbp vbp vdd vdd p\nXMPM vbn vbp vdd vdd p\nXMND vbn vbn vss vss n\n"
                "XMPH_a1 ph_a1 vbp vdd vdd p\nXMU0_a1 c vbp pu vdd p\nXMNF_a1 nf_a1 vbn vss vss n\n.ends\n")
        moved = noise.offset_ring(text)
        self.assertIn("XMPH_a1 ph_a1 vbp_probe vdd vdd p", moved)
        self.assertIn("XMU0_a1 c vbp_probe pu vdd p", moved)
        self.assertIn("XMNF_a1 nf_a1 vbn_probe vss vss n", moved)
        self.assertIn("XMPM vbn vbp vdd vdd p", moved)
        self.assertIn("XMND vbn vbn vss vss n", moved)
        self.assertIn("voffset_vbp vbp_probe vbp dc {dvbp}", moved)
        self.assertIn("voffset_vbn vbn_probe vbn dc {dvbn}", moved)
        with self.assertRaises(SystemExit):
            noise.offset_ring(text.replace("XMNF_a1", "XMQ_a1"))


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
