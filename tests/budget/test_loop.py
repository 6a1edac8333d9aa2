# Loop transfer tests

import math
import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "budget"))
import loop as model  # noqa: E402

# A loop whose zero sits far below and whose pole far above the crossover: first order there,
# crossing at Icp R Kvco / (2 pi N).
FIRST_ORDER = dict(icp=100e-6, r=10e3, c1=1e-9, c2=1e-15, kvco=100e6, n=10, delay=0.0, sampling="none")
FIRST_ORDER_HZ = 100e-6 * 10e3 * 100e6 / (2 * math.pi * 10)


class FilterTest(unittest.TestCase):
    def test_zero_and_pole(self):
        print("loop: filter zero and pole", flush=True)
        zero, pole = model.filter_zero_pole(12e3, 55e-12, 1.1e-12)
        self.assertAlmostEqual(zero, 241.14e3, delta=0.1e3)
        self.assertAlmostEqual(pole, 12.298e6, delta=0.01e6)
        # phase of Z: -90 at low frequency, up by 45 at the zero, back by 45 at the pole
        phase_zero = np.angle(model.filter_impedance(zero, 12e3, 55e-12, 1.1e-12), deg=True)
        expected = -90 + 45 - math.degrees(math.atan(zero / pole))
        self.assertAlmostEqual(float(phase_zero), expected, delta=0.01)

    def test_low_frequency_is_the_total_capacitance(self):
        f = 10.0
        z = model.filter_impedance(f, 12e3, 55e-12, 1.1e-12)
        self.assertAlmostEqual(abs(z) * 2 * math.pi * f * 56.1e-12, 1.0, delta=1e-3)


class FirstOrderTest(unittest.TestCase):
    def test_bandwidth_and_crossover(self):
        print("loop: first-order loop's bandwidth and crossover", flush=True)
        loop = model.Loop(**FIRST_ORDER)
        self.assertAlmostEqual(model.bandwidth(loop) / FIRST_ORDER_HZ, 1.0, delta=0.02)
        self.assertAlmostEqual(model.crossover(loop) / FIRST_ORDER_HZ, 1.0, delta=0.02)
        self.assertGreater(model.phase_margin(loop), 85)
        self.assertLess(model.peaking_db(loop), 0.2)

    def test_delay_lowers_the_margin(self):
        base = model.Loop(**{**FIRST_ORDER, "delay": 0.0})
        late = model.Loop(**{**FIRST_ORDER, "delay": 20e-9})
        lost = model.phase_margin(base) - model.phase_margin(late)
        self.assertAlmostEqual(lost, 360 * model.crossover(late) * 20e-9, delta=0.5)


class SampledTest(unittest.TestCase):
    def test_closed_form_is_the_alias_sum(self):
        print("loop: impulse-sampled loop gain against its alias sum", flush=True)
        loop = model.Loop(**model.TYPICAL)
        f = np.array([1e5, 1e6, 2e6, 7e6])
        total = np.zeros(len(f), dtype=complex)
        for m in range(-20000, 20001):
            total += model.forward(loop, f + m * model.F_REF)
        np.testing.assert_allclose(model.open_loop(loop, f), total, rtol=1e-4)

    def test_delay_past_a_period(self):
        loop = model.Loop(**{**model.TYPICAL, "delay": 27e-9})
        f = np.array([3e5, 2e6])
        total = sum(model.forward(loop, f + m * model.F_REF) for m in range(-20000, 20001))
        np.testing.assert_allclose(model.open_loop(loop, f), total, rtol=1e-4)

    def test_hold_is_half_a_period_late(self):
        loop = model.Loop(**{**model.TYPICAL, "sampling": "hold"})
        f = 1e6
        ratio = model.open_loop(loop, f) / model.forward(loop, f)
        self.assertAlmostEqual(float(np.angle(ratio)), -math.pi * f * loop.t_ref, delta=1e-9)

    def test_pump_gain_overrides_icp(self):
        one = model.Loop(**model.TYPICAL)
        two = model.Loop(**{**model.TYPICAL, "icp": 1.0, "pump_gain": 42e-6 / (2 * math.pi)})
        self.assertAlmostEqual(model.bandwidth(one), model.bandwidth(two), delta=1.0)


def expm(matrix):
    """Matrix exponential by scaling and squaring a Taylor series."""
    norm = np.abs(matrix).sum(axis=1).max()
    squarings = max(0, int(math.ceil(math.log2(max(norm, 1e-30)))) + 1)
    scaled = matrix / 2 ** squarings
    result, term = np.eye(len(matrix)), np.eye(len(matrix))
    for k in range(1, 25):
        term = term @ scaled / k
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def sampled_response(loop, f, cycles=6000):
    """|H/N| at f from a time-domain run of the pump's charge packets into the filter, each
    packet set by the phase error at the reference edge; the ring's phase is read one path
    delay before the edge."""
    r, c1, c2 = loop.r, loop.c1, loop.c2
    system = np.array([[-1 / (r * c2), 1 / (r * c2), 0],
                       [1 / (r * c1), -1 / (r * c1), 0],
                       [2 * math.pi * loop.kvco, 0, 0]])
    before = expm(system * (loop.t_ref - loop.delay))
    after = expm(system * loop.delay)
    state = np.zeros(3)
    phase = []
    for k in range(cycles):
        state = before @ state
        error = 1e-3 * math.sin(2 * math.pi * f * k * loop.t_ref) - state[2] / loop.n
        state = after @ state
        phase.append(state[2])
        state[0] += loop.detector_gain * error * loop.t_ref / c2
    t = np.arange(cycles // 2, cycles) * loop.t_ref
    basis = np.array([np.sin(2 * math.pi * f * t), np.cos(2 * math.pi * f * t)]).T
    fit = np.linalg.lstsq(basis, np.array(phase[cycles // 2:]), rcond=None)[0]
    return float(np.hypot(*fit)) / 1e-3 / loop.n


class TimeDomainTest(unittest.TestCase):
    def test_impulse_model_matches_charge_packets(self):
        print("loop: impulse-sampled model against a time-domain run of charge packets", flush=True)
        loop = model.Loop(**model.TYPICAL)
        hold = model.Loop(**{**model.TYPICAL, "sampling": "hold"})
        for f in (0.5e6, 2e6, 3e6):
            seen = sampled_response(loop, f)
            self.assertAlmostEqual(abs(model.closed_loop(loop, f)) / loop.n / seen, 1.0, delta=0.02)
        # the hold's half-period lag overstates the response near the bandwidth
        self.assertGreater(abs(model.closed_loop(hold, 2e6)) / hold.n / sampled_response(loop, 2e6), 1.05)


class WorstTest(unittest.TestCase):
    def test_both_orders(self):
        print("loop: worst over lock points, both orders", flush=True)
        low = model.Loop(**{**model.TYPICAL, "icp": 30e-6})
        high = model.Loop(**{**model.TYPICAL, "icp": 60e-6})
        for points, low_at, high_at in (([low, high], 0, 1), ([high, low], 1, 0)):
            found = model.worst(points)
            self.assertEqual(found["bw_min_at"], low_at)
            self.assertEqual(found["bw_max_at"], high_at)
            self.assertLess(found["bw_min_hz"], found["bw_max_hz"])
        # less current, less damping: the higher peak
        peaky = model.Loop(**{**model.TYPICAL, "icp": 15e-6})
        for points, at in (([peaky, high], 0), ([high, peaky], 1)):
            self.assertEqual(model.worst(points)["peaking_max_at"], at)


class BadInputTest(unittest.TestCase):
    def test_rejects(self):
        print("loop: bad inputs raise", flush=True)
        for name, value in (("icp", -42e-6), ("r", 0.0), ("c1", float("nan")), ("kvco", None), ("n", "16")):
            with self.assertRaises(ValueError, msg=name):
                model.Loop(**{**model.TYPICAL, name: value})
        with self.assertRaises(ValueError):
            model.Loop(**{**model.TYPICAL, "delay": -1e-9})
        with self.assertRaises(ValueError):
            model.Loop(**{**model.TYPICAL, "sampling": "zoh"})
        with self.assertRaises(ValueError):
            model.worst([])

    def test_no_crossover_raises(self):
        # a gain so large that |G| is still above 1 at f_ref/2
        loop = model.Loop(**{**FIRST_ORDER, "icp": 1.0})
        with self.assertRaises(ValueError):
            model.crossover(loop)


if __name__ == "__main__":
    unittest.main()
