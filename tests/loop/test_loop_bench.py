#!/usr/bin/env python3
# Loop bench measurement tests

import math
import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches" / "loop"))
import loop  # noqa: E402


class PumpCharges(unittest.TestCase):
    def trace(self, offsets, gain):
        """A holding-source current of gain * offset spread over 1 ns after each reference edge."""
        t = np.arange(0, 12 * loop.T_REF, 10e-12)
        ref = np.array([2e-9 + (k + 1) * loop.T_REF for k in range(len(offsets))])
        i = np.zeros_like(t)
        for r, d in zip(ref, offsets):
            i[(t >= r) & (t < r + 1e-9)] = gain * d / 1e-9
        return t, {"i": i}, ref, ref + np.array(offsets)

    def test_known_charge(self):
        print("loop bench: each cycle's charge against fb's offset, both signs")
        offsets = [0.0, 0.5e-9, -0.5e-9, 1e-9]
        t, v, ref, fb = self.trace(offsets, 40e-6)
        found, charges = loop.pump_charges(t, v, ref, fb)
        self.assertTrue(np.allclose(found, offsets, atol=1e-15))
        self.assertTrue(np.allclose(charges, [40e-6 * d for d in offsets], rtol=0.02, atol=1e-17))

    def test_missing_fb(self):
        print("loop bench: a reference edge with no fb edge near it stops the bench")
        t, v, ref, fb = self.trace([0.0, 0.5e-9], 40e-6)
        with self.assertRaises(SystemExit):
            loop.pump_charges(t, v, ref, fb[:1])


class Filter(unittest.TestCase):
    def impedance(self, f, r, c1, c2):
        s = 2j * math.pi * f
        return 1 / (s * c2 + 1 / (r + 1 / (s * c1)))

    def test_known_filter(self):
        print("loop bench: R, C1 and C2 back from the impedance at 1 MHz and 1 GHz")
        z = [self.impedance(f, 12e3, 55e-12, 1.1e-12) for f in (1e6, 1e9)]
        r, c1, c2 = loop.filter_from_impedance((1e6, 1e9), z)
        self.assertAlmostEqual(r / 12e3, 1, delta=0.01)
        self.assertAlmostEqual(c1 / 55e-12, 1, delta=0.01)
        self.assertAlmostEqual(c2 / 1.1e-12, 1, delta=0.01)

    def test_frequencies_swapped_and_active(self):
        print("loop bench: swapped frequencies or a negative resistance stop the fit")
        z = [self.impedance(f, 12e3, 55e-12, 1.1e-12) for f in (1e6, 1e9)]
        with self.assertRaises(SystemExit):
            loop.filter_from_impedance((1e9, 1e6), z[::-1])
        z = [self.impedance(f, -12e3, 55e-12, 1.1e-12) for f in (1e6, 1e9)]
        with self.assertRaises(SystemExit):
            loop.filter_from_impedance((1e6, 1e9), z)


class StepError(unittest.TestCase):
    def test_largest_gap(self):
        print("loop bench: the largest gap as a share of the first response's step, either order")
        a = [1.5e-9, 1.0e-9, 0.5e-9, 0.1e-9]
        b = [1.5e-9, 0.8e-9, 0.55e-9, 0.1e-9]
        gap, at = loop.step_error(a, b)
        self.assertAlmostEqual(gap, 0.2e-9 / 1.5e-9)
        self.assertEqual(at, 1)
        gap, at = loop.step_error(b, a)
        self.assertAlmostEqual(gap, 0.2e-9 / 1.5e-9)
        self.assertEqual(at, 1)

    def test_no_step(self):
        print("loop bench: no step to compare stops the bench")
        with self.assertRaises(SystemExit):
            loop.step_error([0.0, 1e-12], [0.0, 1e-12])
        with self.assertRaises(SystemExit):
            loop.step_error([1e-9], [1e-9])


class Selector(unittest.TestCase):
    LPF = """.subckt lpf vdd vss vctrl vmid vlo vhi pre_mid pre_lo pre_hi
xmnpbmid pre_midb pre_mid vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1
xmppbmid pre_midb pre_mid vdd vdd sky130_fd_pr__pfet_01v8 l=0.15
+ w=2
xmnsmid vmid pre_mid vctrl vss sky130_fd_pr__nfet_01v8 l=0.15 w=1
xmpsmid vmid pre_midb vctrl vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2
.ends"""

    def test_inverters_out(self):
        print("loop bench: the stand-in decks' filter loses its selector inverters, pfet gates on vdd")
        text = loop.selector_held_off(self.LPF)
        self.assertNotIn("xmnpbmid", text)
        self.assertNotIn("xmppbmid", text)
        self.assertNotIn("+ w=2", text)
        self.assertIn("xmpsmid vmid vdd vctrl vdd", text)
        self.assertIn("xmnsmid vmid pre_mid vctrl vss", text)

    def test_port_refused(self):
        print("loop bench: a filter whose ports name an inverted preset line is refused")
        with self.assertRaises(SystemExit):
            loop.selector_held_off(self.LPF.replace("pre_hi\n", "pre_hi pre_hib\n", 1))


if __name__ == "__main__":
    unittest.main(verbosity=0)
