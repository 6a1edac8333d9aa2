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


VDD = 1.8
W = loop.RATIO_CODE / 256
RING_T = loop.T_REF / W
RAMP = 20e-12


def clock(t, rises, falls):
    """A clock through the given edge times, each a 20 ps linear ramp centred on its time."""
    rises, falls = np.asarray(rises), np.asarray(falls)
    up = np.clip((t[:, None] - rises[None, :]) / RAMP + 0.5, 0, 1)
    down = np.clip((t[:, None] - falls[None, :]) / RAMP + 0.5, 0, 1)
    return VDD * (up.sum(axis=1) - down.sum(axis=1))


def ring(t, period, start=0.0):
    """A square ring phase of the given period, built cycle by cycle without a sum over edges."""
    phase = (t - start) / period
    edge = np.floor(phase + 0.5)
    near_rise = (phase - edge) * period
    rise = np.clip(near_rise / RAMP + 0.5, 0, 1)
    half = np.floor(phase) + 0.5
    fall = np.clip((phase - half) * period / RAMP + 0.5, 0, 1)
    high = np.where(phase - np.floor(phase) < 0.5, 1.0, 0.0)
    level = np.where(np.abs(near_rise) < RAMP, rise, np.where(np.abs((phase - half) * period) < RAMP, 1 - fall, high))
    return VDD * level


def code_levels(t, select, words, tsel=0):
    """Constant code nodes: the select bits given as a list of hot indices, and the count of
    hot interpolator words."""
    v = {f"sel{k}": np.full_like(t, VDD if k in select else 0.0) for k in range(8)}
    v["tsel"] = np.full_like(t, VDD * tsel)
    v.update({f"w{k}": np.full_like(t, VDD if k < words else 0.0) for k in range(32)})
    return v


def record(errors, fb_moves=None, drop=None, current=1e-3, stop_after=1e-9):
    """A closed-loop record: reference edges every T from 10 ns, fb late by errors[k], a ring
    of W periods a reference period, q a count before each fb edge, and the supply current."""
    ref = 10e-9 + np.arange(len(errors)) * loop.T_REF
    fb = ref + np.asarray(errors)
    for k, move in (fb_moves or {}).items():
        fb[k] += move
    if drop is not None:
        fb = np.delete(fb, drop)
    t = np.arange(0, ref[-1] + stop_after, 5e-12)
    v = {"ref": clock(t, ref, ref + loop.T_REF / 2), "fb": clock(t, fb, fb + 2e-9),
         "ph0": ring(t, RING_T), "q": clock(t, fb - 3e-9, fb - 1e-9),
         "i_vdd": np.full_like(t, -current), "vctrl": np.full_like(t, 0.9), "vc1": np.full_like(t, 0.9)}
    v.update(code_levels(t, [2, 3], 5))
    return t, v


def settling(offset, cycles=40, step=1.5e-9):
    """A step of 1.5 ns decaying over five cycles to the given offset."""
    k = np.arange(cycles)
    return offset + (step - offset) * np.exp(-k / 5.0) * (k < 20)


class Judge(unittest.TestCase):
    def test_settled_at_zero(self):
        print("loop bench: a 1.5 ns step settled at 0 ps is locked, with power and codes read back")
        t, v = record(settling(0.0))
        result = loop.judge(t, v, VDD, W, 5e-9)
        self.assertEqual(result["locked"], 1)
        self.assertAlmostEqual(result["initial_error_ps"], 1500, delta=0.5)
        self.assertAlmostEqual(result["phase_error_ps"], 0, delta=0.5)
        self.assertAlmostEqual(result["power_mw"], 1.8, delta=0.01)
        self.assertEqual(result["codes"], [69] * loop.LAST)
        self.assertLess(result["period_dev_max_steps"], 0.2)
        self.assertEqual(result["slips"], 0)

    def test_settled_off_zero(self):
        print("loop bench: a step settled at +204 ps or -204 ps is not locked, though its spread is nil")
        for offset in (204e-12, -204e-12):
            t, v = record(settling(offset))
            result = loop.judge(t, v, VDD, W, 5e-9)
            self.assertAlmostEqual(result["phase_error_ps"], offset * 1e12, delta=0.5)
            self.assertLess(result["settle_spread_ps"], 1)
            self.assertFalse(result["settled"])
            self.assertEqual(result["locked"], 0)

    def test_mean_bound(self):
        print("loop bench: settled means within 5 % of the step: 60 ps passes and 90 ps fails, either sign")
        for offset, settled in ((60e-12, True), (-60e-12, True), (90e-12, False), (-90e-12, False)):
            t, v = record(settling(offset))
            self.assertEqual(loop.judge(t, v, VDD, W, 5e-9)["settled"], settled, offset)

    def test_bad_period_first_and_last(self):
        print("loop bench: an fb period 10 steps off at the first or the last judged cycle fails the period check")
        errors = np.zeros(40)
        step = RING_T / 256
        for index in (40 - loop.LAST - 1, 39):
            for sign in (1, -1):
                t, v = record(errors, fb_moves={index: sign * 10 * step})
                result = loop.judge(t, v, VDD, W, 5e-9)
                self.assertAlmostEqual(result["period_dev_max_steps"], 10, delta=0.3)
                self.assertFalse(result["periods_ok"])
                self.assertEqual(result["locked"], 0)
        t, v = record(errors, fb_moves={40 - loop.LAST - 1: 3 * step})
        self.assertTrue(loop.judge(t, v, VDD, W, 5e-9)["periods_ok"])

    def test_missing_fb(self):
        print("loop bench: a reference edge with no fb edge in the judged cycles is a slip, not locked")
        t, v = record(np.zeros(40), drop=30)
        result = loop.judge(t, v, VDD, W, 5e-9)
        self.assertEqual(result["slips"], 1)
        self.assertFalse(result["within"])
        self.assertEqual(result["locked"], 0)

    def test_last_fb_after_record(self):
        print("loop bench: the last reference edge, its fb past the record's end, is left out, not a slip")
        t, v = record(np.full(40, 1.2e-9), stop_after=1e-9)
        result = loop.judge(t, v, VDD, W, 5e-9)
        self.assertEqual(result["slips"], 0)
        self.assertEqual(result["cycles"], 39)

    def test_short_record(self):
        print("loop bench: a record with fewer than 18 judged pairs gives no judgement")
        t, v = record(np.zeros(17))
        self.assertIsNone(loop.judge(t, v, VDD, W, 5e-9))

    def test_spread_bound(self):
        print("loop bench: errors alternating 100 ps either side of zero are not settled, though their mean is nil")
        errors = settling(0.0)
        errors[-loop.LAST:] = 100e-12 * (-1) ** np.arange(loop.LAST)
        t, v = record(errors)
        result = loop.judge(t, v, VDD, W, 5e-9)
        self.assertAlmostEqual(result["phase_error_ps"], 0, delta=0.5)
        self.assertAlmostEqual(result["settle_spread_ps"], 100, delta=0.5)
        self.assertFalse(result["settled"])
        self.assertEqual(result["locked"], 0)
        errors[-loop.LAST:] = 60e-12 * (-1) ** np.arange(loop.LAST)
        t, v = record(errors)
        self.assertTrue(loop.judge(t, v, VDD, W, 5e-9)["settled"])

    def test_250_ps_bound(self):
        print("loop bench: after a 9 ns step, errors settled at 260 ps are outside 250 ps and 240 ps inside, either sign")
        for offset, within in ((260e-12, False), (-260e-12, False), (240e-12, True), (-240e-12, True)):
            t, v = record(settling(offset, step=9e-9))
            result = loop.judge(t, v, VDD, W, 5e-9)
            self.assertTrue(result["settled"], offset)
            self.assertEqual(result["slips"], 0)
            self.assertEqual(result["within"], within, offset)
            self.assertEqual(result["locked"], int(within), offset)

    def test_halves(self):
        print("loop bench: the means of the last 8 errors and of the 8 before, 3 ps apart, both signs")
        for late in (3e-12, -3e-12):
            errors = np.full(40, -20e-12)
            errors[-8:] += late
            t, v = record(errors)
            result = loop.judge(t, v, VDD, W, 5e-9)
            self.assertAlmostEqual(result["early_mean_ps"], -20, delta=0.05)
            self.assertAlmostEqual(result["late_mean_ps"], -20 + late * 1e12, delta=0.05)
            self.assertAlmostEqual(result["steady_ps"], late * 1e12, delta=0.05)

    def test_slope(self):
        print("loop bench: the slope of the last 16 errors, 1.5 ps a cycle, both signs")
        for slope in (1.5e-12, -1.5e-12):
            errors = 20e-12 + slope * np.arange(40)
            t, v = record(errors)
            self.assertAlmostEqual(loop.judge(t, v, VDD, W, 5e-9)["slope_ps"], slope * 1e12, delta=0.02)


class Verdict(unittest.TestCase):
    SETTLED = {"settled": True, "within": True}
    HELD = {"within": True, "periods_ok": True, "slope_ps": 0.2, "steady_ps": 0.5, "has_count_15": 1,
            "has_tsel": 1, "has_wrap": 1}
    STEPPED = {"slips": 0}

    def verdict(self, settle=None, held=None, stepped=None, drift=0.5e-12, corr=0.99, gain=7e5):
        return loop.two_run_verdict(dict(self.SETTLED, **(settle or {})), dict(self.HELD, **(held or {})),
                                    dict(self.STEPPED, **(stepped or {})), drift, corr, gain)

    def test_all_met(self):
        print("loop bench: settled, handed over within 1 ps a cycle, held, steady and correcting: locked")
        result = self.verdict()
        self.assertEqual(result["locked"], 1)
        self.assertTrue(all(result.values()))

    def test_slope_and_drift(self):
        print("loop bench: a slope of run A or a predicted drift over 1 ps a cycle, either sign, is not locked")
        for slope in (1.2, -1.2):
            self.assertEqual(self.verdict(held={"slope_ps": slope})["locked"], 0)
        for slope in (0.9, -0.9):
            self.assertEqual(self.verdict(held={"slope_ps": slope})["locked"], 1)
        for drift in (1.2e-12, -1.2e-12):
            self.assertEqual(self.verdict(drift=drift)["locked"], 0)
        for drift in (0.9e-12, -0.9e-12):
            self.assertEqual(self.verdict(drift=drift)["locked"], 1)

    def test_steady(self):
        print("loop bench: run A's last 8 errors 2.5 ps from the 8 before, either sign, are not locked; 1.5 ps is")
        for steady, locked in ((2.5, 0), (-2.5, 0), (1.5, 1), (-1.5, 1)):
            result = self.verdict(held={"steady_ps": steady})
            self.assertEqual(result["steady"], locked, steady)
            self.assertEqual(result["locked"], locked, steady)

    def test_settling_run(self):
        print("loop bench: a settling run unsettled or outside 250 ps is not locked")
        self.assertEqual(self.verdict(settle={"settled": False})["locked"], 0)
        self.assertEqual(self.verdict(settle={"within": False})["locked"], 0)

    def test_run_a_holds(self):
        print("loop bench: run A outside 250 ps, with a slip, or with a bad period is not locked")
        self.assertEqual(self.verdict(held={"within": False})["locked"], 0)
        self.assertEqual(self.verdict(held={"periods_ok": False})["locked"], 0)

    def test_events(self):
        print("loop bench: run A's judged cycles without a count of 15, a tsel step or a wrap are not locked")
        for event in ("has_count_15", "has_tsel", "has_wrap"):
            self.assertEqual(self.verdict(held={event: 0})["locked"], 0, event)

    def test_correction(self):
        print("loop bench: run B correcting with the wrong sign, weakly or with a slip is not locked")
        self.assertEqual(self.verdict(gain=-7e5)["locked"], 0)
        self.assertEqual(self.verdict(gain=-7e5, corr=-0.99)["locked"], 0)
        self.assertEqual(self.verdict(corr=0.3)["locked"], 0)
        self.assertEqual(self.verdict(corr=0.6)["locked"], 1)
        self.assertEqual(self.verdict(stepped={"slips": 1})["locked"], 0)


def c1_record(errors, gain, offset, noise=None):
    """C1 stepping by gain * e(k) + offset between reference edges k and k + 1, each step taken
    halfway between them, so that C1 1 ns before each edge holds the sum so far."""
    errors = np.asarray(errors)
    ref = 10e-9 + np.arange(len(errors)) * loop.T_REF
    steps = gain * errors[:-1] + offset + (0 if noise is None else np.asarray(noise))
    t = np.arange(0, ref[-1] + 2e-9, 50e-12)
    c1 = np.full_like(t, 0.9)
    for r, step in zip(ref[:-1], steps):
        c1[t >= r + loop.T_REF / 2] += step
    return t, {"vc1": c1}, {"error": errors, "ref_times": ref}


class Correction(unittest.TestCase):
    ERRORS = 200e-12 * np.exp(-np.arange(16) / 4.0) - 20e-12

    def test_known_slope(self):
        print("loop bench: C1's step against the error, 0.76 uV a ps, zero charge at -16 ps, both signs of the pump")
        for gain in (0.76e6, -0.76e6):
            offset = 16e-12 * 0.76e6
            t, v, result = c1_record(self.ERRORS, gain, offset)
            corr, slope, found = loop.correction(t, v, result)
            self.assertAlmostEqual(slope / gain, 1, delta=1e-6)
            self.assertAlmostEqual(found / offset, 1, delta=1e-6)
            self.assertAlmostEqual(corr, np.sign(gain), delta=1e-9)
        t, v, result = c1_record(self.ERRORS, 0.76e6, 16e-12 * 0.76e6)
        _, slope, offset = loop.correction(t, v, result)
        self.assertAlmostEqual(loop.zero_charge_phase(slope, offset) * 1e12, -16, delta=1e-6)
        self.assertTrue(math.isnan(loop.zero_charge_phase(-slope, offset)))

    def test_weak_correlation(self):
        print("loop bench: C1's steps that follow the error only loosely give a correlation under 0.5")
        noise = 300e-12 * 0.76e6 * np.cos(np.arange(15) * 2.1)
        t, v, result = c1_record(self.ERRORS, 0.76e6, 0.0, noise)
        corr, slope, _ = loop.correction(t, v, result)
        self.assertGreater(slope, 0)
        self.assertLess(corr, 0.5)

    def test_nothing_to_regress(self):
        print("loop bench: a constant error or a still C1 gives no correction")
        t, v, result = c1_record(np.full(16, 10e-12), 0.76e6, 0.0)
        self.assertEqual(loop.correction(t, v, result), (0.0, 0.0, 0.0))
        t, v, result = c1_record(self.ERRORS, 0.0, 0.0)
        self.assertEqual(loop.correction(t, v, result), (0.0, 0.0, 0.0))


def charge_record(errors, gain, phase, shared=0.8, c1=55e-12, c2=1.1e-12, first_short=0.0):
    """The filter's charge stepping by gain * (e(k) - phase) * T between reference edges k and
    k + 1, each step taken halfway between them. Earlier steps are spread over C1 and C2; of the
    latest, the share `shared` is spread and the rest is still on C2."""
    errors = np.asarray(errors)
    ref = 10e-9 + np.arange(len(errors)) * loop.T_REF
    t = np.arange(0, ref[-1] + 2e-9, 50e-12)
    vc1, vctrl = np.full_like(t, 0.9), np.full_like(t, 0.9)
    earlier = 0.0
    for r, e in zip(ref[:-1], errors[:-1]):
        charge = gain * (e - phase) * loop.T_REF * (1 - (first_short if r == ref[0] else 0.0))
        after = t >= r + loop.T_REF / 2
        spread = (earlier + shared * charge) / (c1 + c2)
        vc1[after] = 0.9 + spread
        vctrl[after] = 0.9 + spread + (1 - shared) * charge / c2
        earlier += charge
    return t, {"vc1": vc1, "vctrl": vctrl}, {"error": errors, "ref_times": ref}


class BalancePhase(unittest.TestCase):
    ERRORS = 30e-12 * np.exp(-np.arange(6) / 3.0) + 5e-12

    def test_known_phase(self):
        print("loop bench: the balance run's zero-charge phase, -17 ps and +9 ps, from charge shared unevenly")
        for phase in (-17e-12, 9e-12):
            t, v, result = charge_record(self.ERRORS, 42e-6 / loop.T_REF, phase)
            found, gain, corr = loop.balance_phase(t, v, result, 55e-12, 1.1e-12)
            self.assertAlmostEqual(found * 1e12, phase * 1e12, delta=0.01)
            self.assertAlmostEqual(gain / 42e-6, 1, delta=1e-3)
            self.assertAlmostEqual(corr, 1, delta=1e-6)

    def test_first_cycle_left_out(self):
        print("loop bench: a first closed cycle 8 % short of the line leaves the balance run's phase at -17 ps")
        t, v, result = charge_record(self.ERRORS, 42e-6 / loop.T_REF, -17e-12, first_short=0.08)
        found, _, _ = loop.balance_phase(t, v, result, 55e-12, 1.1e-12)
        self.assertAlmostEqual(found * 1e12, -17, delta=0.01)
        found, _, _ = loop.balance_phase(t, v, result, 55e-12, 1.1e-12, skip=0)
        self.assertGreater(abs(found * 1e12 + 17), 1)

    def test_c2_counted(self):
        print("loop bench: with half of each step still on C2, C1 alone does not give the balance run's phase")
        t, v, result = charge_record(self.ERRORS, 42e-6 / loop.T_REF, -17e-12, shared=0.5)
        found, _, _ = loop.balance_phase(t, v, result, 55e-12, 1.1e-12)
        self.assertAlmostEqual(found * 1e12, -17, delta=0.01)
        wrong, _, _ = loop.balance_phase(t, v, result, 55e-12, 0.0)
        self.assertFalse(abs(wrong * 1e12 + 17) < 1)

    def test_wrong_sign_or_flat(self):
        print("loop bench: charge falling with the error, a constant error or a still filter gives no phase")
        t, v, result = charge_record(self.ERRORS, -42e-6 / loop.T_REF, -17e-12)
        self.assertTrue(math.isnan(loop.balance_phase(t, v, result, 55e-12, 1.1e-12)[0]))
        t, v, result = charge_record(np.full(6, 10e-12), 42e-6 / loop.T_REF, -17e-12)
        self.assertTrue(math.isnan(loop.balance_phase(t, v, result, 55e-12, 1.1e-12)[0]))
        t, v, result = charge_record(self.ERRORS, 0.0, -17e-12)
        self.assertTrue(math.isnan(loop.balance_phase(t, v, result, 55e-12, 1.1e-12)[0]))


class Aims(unittest.TestCase):
    def test_miss_taken_out(self):
        print("loop bench: a balance run 2.5 ps early moves run A's aim 2.5 ps later, and run B's with it")
        aims, miss = loop.transistor_aims(-16e-12, 18.5e-12, 21e-12)
        self.assertAlmostEqual(miss * 1e12, -2.5, delta=1e-9)
        self.assertAlmostEqual(aims["a"] * 1e12, -13.5, delta=1e-9)
        self.assertAlmostEqual((aims["b"] - aims["a"]) * 1e12, loop.STEP_B * 1e12, delta=1e-9)
        aims, _ = loop.transistor_aims(-16e-12, 23.5e-12, 21e-12)
        self.assertAlmostEqual(aims["a"] * 1e12, -18.5, delta=1e-9)


class RunBStep(unittest.TestCase):
    def test_step_bound(self):
        print("loop bench: run B 160 ps from run A's static error runs on; 140 ps, or 200 ps early, stops the bench")
        held = {"phase_error_ps": -17.0}
        self.assertAlmostEqual(loop.run_b_step({"error": [143e-12]}, held) * 1e12, 160, delta=1e-6)
        for first in (123e-12, -217e-12):
            with self.assertRaises(SystemExit):
                loop.run_b_step({"error": [first]}, held)


class RawFile(unittest.TestCase):
    def write(self, path, columns, points=None, flags="real"):
        columns = np.asarray(columns, dtype="<f8")
        head = (f"Title: test\nFlags: {flags}\nNo. Variables: {columns.shape[1]}\n"
                f"No. Points: {points or columns.shape[0]}\nVariables:\nBinary:\n")
        path.write_bytes(head.encode() + columns.tobytes())

    def test_known_vectors(self):
        print("loop bench: a binary rawfile's time and vectors read back in the order written")
        import tempfile
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "run.raw"
            columns = np.array([[0.0, 0.1, 1.8], [1e-12, 0.2, 1.7], [3e-12, 0.3, 1.6]])
            self.write(path, columns)
            t, v = loop.read_raw(path, ["fb", "vctrl"])
            self.assertTrue(np.array_equal(t, columns[:, 0]))
            self.assertTrue(np.array_equal(v["fb"], columns[:, 1]))
            self.assertTrue(np.array_equal(v["vctrl"], columns[:, 2]))

    def test_broken_files(self):
        print("loop bench: a rawfile with other vectors, fewer points than it says, complex data or none stops the bench")
        import tempfile
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "run.raw"
            columns = np.array([[0.0, 0.1, 1.8], [1e-12, 0.2, 1.7]])
            for write in (lambda: self.write(path, columns[:, :2]), lambda: self.write(path, columns, points=3),
                          lambda: self.write(path, columns, flags="complex"),
                          lambda: path.write_text("Title: test\n")):
                write()
                with self.assertRaises(SystemExit):
                    loop.read_raw(path, ["fb", "vctrl"])
            path.unlink()
            with self.assertRaises(SystemExit):
                loop.read_raw(path, ["fb", "vctrl"])


class CountDip(unittest.TestCase):
    def test_known_dip(self):
        print("loop bench: a 6 ps dip at the count of 15 inside the judged cycles, and none at its ends")
        error = np.full(20, -18e-12)
        counts = [16] * 16
        counts[6] = 15
        error[4 + 6] -= 6e-12
        dip, at = loop.count_dip({"error": error, "counts": counts})
        self.assertAlmostEqual(dip * 1e12, -6, delta=1e-9)
        self.assertEqual(at, 10)
        for end in (0, 15):
            counts = [16] * 16
            counts[end] = 15
            self.assertIsNone(loop.count_dip({"error": error, "counts": counts}))


class Codes(unittest.TestCase):
    def test_known_codes(self):
        print("loop bench: codes at even, odd and wrapping indices, and tsel")
        t = np.array([0.0, 1e-9])
        for select, words, tsel, code in (([2, 3], 5, 0, 69), ([3, 4], 5, 0, 123), ([7, 0], 5, 1, 251),
                                          ([0, 1], 0, 0, 0), ([1, 2], 0, 0, 32)):
            codes, tsels = loop.captured_codes(t, code_levels(t, select, words, tsel), VDD, [0.5e-9])
            self.assertEqual((codes[0], tsels[0]), (code, tsel), select)

    def test_garbled_select(self):
        print("loop bench: a select with one, three or two apart hot bits gives no code")
        t = np.array([0.0, 1e-9])
        for select in ([2], [2, 3, 4], [2, 4]):
            codes, _ = loop.captured_codes(t, code_levels(t, select, 5), VDD, [0.5e-9])
            self.assertEqual(codes[0], -1, select)


class PathDelay(unittest.TestCase):
    def path(self, delay, select, words, fb_extra=None):
        """q just after a ring edge each count, fb a delay after the ring edge 1.5 + p/256 periods on."""
        code = loop.captured_codes(np.array([0.0, 1.0]), code_levels(np.array([0.0, 1.0]), select, words),
                                   VDD, [0.5])[0][0]
        edge = (8 + np.arange(12) * 16) * RING_T
        q = edge + 0.2 * RING_T
        fb = edge + (1.5 + code / 256) * RING_T + delay
        if fb_extra is not None:
            fb = fb_extra(fb)
        t = np.arange(0, fb[-1] + 3e-9, 5e-12)
        v = {"fb": clock(t, fb, fb + 2e-9), "q": clock(t, q, q + 3 * RING_T), "ph0": ring(t, RING_T)}
        v.update(code_levels(t, select, words))
        return t, v

    def test_known_delay(self):
        print("loop bench: a 2.9 ns path delay back at codes 69 and 123")
        for select, words in (([2, 3], 5), ([3, 4], 5)):
            t, v = self.path(2.9e-9, select, words)
            self.assertAlmostEqual(loop.path_delay(t, v, VDD, 0.0), 2.9e-9, delta=0.5e-12)

    def test_no_fb(self):
        print("loop bench: no fb edge after the start, or no code, stops the bench")
        t, v = self.path(2.9e-9, [2, 3], 5)
        with self.assertRaises(SystemExit):
            loop.path_delay(t, v, VDD, t[-1])
        t, v = self.path(2.9e-9, [2, 4], 5)
        with self.assertRaises(SystemExit):
            loop.path_delay(t, v, VDD, 0.0)


def counter_edges(shift_per_cycle, cycles=7):
    """ref every period from 2 ns, fb 0.3 ns and q 4 ns after it, each later by shift_per_cycle a cycle."""
    ref = 2e-9 + np.arange(cycles) * loop.T_REF
    drift = np.arange(cycles) * shift_per_cycle
    return ref, ref + 0.3e-9 + drift, ref - 4e-9 + drift


class CalibrationEdges(unittest.TestCase):
    def test_known_weight(self):
        print("loop bench: edges a quarter of the way from the low run to the high run")
        low, high = counter_edges(40e-12), counter_edges(-60e-12)
        ref, fb, q = loop.interpolated_edges(low, high, 0.25)
        self.assertTrue(np.allclose(ref, low[0], atol=1e-15))
        self.assertTrue(np.allclose(fb, counter_edges(15e-12)[1], atol=1e-15))
        self.assertTrue(np.allclose(q, counter_edges(15e-12)[2], atol=1e-15))

    def test_both_orders(self):
        print("loop bench: the weight counts from the first run given, in either order")
        low, high = counter_edges(40e-12), counter_edges(-60e-12)
        forward = loop.interpolated_edges(low, high, 0.25)[1]
        self.assertTrue(np.allclose(loop.interpolated_edges(high, low, 0.75)[1], forward, atol=1e-15))
        self.assertFalse(np.allclose(loop.interpolated_edges(low, high, 0.75)[1], forward, atol=1e-13))

    def test_record_end(self):
        print("loop bench: one run's last edge past its record end is left out")
        low, high = counter_edges(40e-12), counter_edges(-60e-12)
        high = (high[0], high[1][:-1], high[2])
        fb = loop.interpolated_edges(low, high, 0.5)[1]
        self.assertEqual(len(fb), len(low[1]) - 1)
        self.assertTrue(np.allclose(fb, counter_edges(-10e-12)[1][:-1], atol=1e-15))

    def test_edge_before_reset(self):
        print("loop bench: one run's extra first edge is left out of the pairs, in either run")
        low, high = counter_edges(40e-12), counter_edges(-60e-12)
        early = (high[0], np.concatenate([[1e-9], high[1]]), high[2])
        self.assertTrue(np.allclose(loop.interpolated_edges(low, early, 0.25)[1], counter_edges(15e-12)[1],
                                    atol=1e-15))
        early = (low[0], np.concatenate([[1e-9], low[1]]), low[2])
        self.assertTrue(np.allclose(loop.interpolated_edges(early, high, 0.25)[1], counter_edges(15e-12)[1],
                                    atol=1e-15))

    def test_unpaired_and_short(self):
        print("loop bench: a missing middle edge, too few edges or a run without edges stops the bench")
        low, high = counter_edges(40e-12), counter_edges(-60e-12)
        for broken in ((high[0], np.delete(high[1], 3), high[2]), (high[0], high[1], np.delete(high[2], 2)),
                       (high[0], high[1][:1], high[2]), (high[0], np.array([]), high[2])):
            with self.assertRaises(SystemExit):
                loop.interpolated_edges(low, broken, 0.5)
            with self.assertRaises(SystemExit):
                loop.interpolated_edges(broken, low, 0.5)

    def test_line_edges_at(self):
        print("loop bench: the calibration runs' edges taken to a vctrl a quarter of the way up the line")
        t = np.arange(0, 150e-9, 5e-12)
        runs = []
        for shift in (40e-12, -60e-12):
            ref, fb, q = counter_edges(shift)
            v = {"ref": clock(t, ref, ref + 10e-9), "fb": clock(t, fb, fb + 2e-9), "q": clock(t, q, q + 3e-9)}
            runs.append((2e-9, list(ref), (t, v)))
        line = loop.RingLine([0.90, 0.91], [795e6, 801e6], runs)
        delay0, edges, (ref, fb, q) = line.edges_at(0.9025, VDD)
        self.assertEqual(delay0, 2e-9)
        self.assertTrue(np.allclose(fb, counter_edges(15e-12)[1], atol=0.1e-12))
        self.assertTrue(np.allclose(q, counter_edges(15e-12)[2][1:], atol=0.1e-12))


def open_run(delay0, q, fb):
    """An open-loop run's timing: ref every period from delay0, and its q and fb edges in ns."""
    ref = delay0 + np.arange(7) * loop.T_REF
    return delay0, list(ref), (ref, np.array(fb) * 1e-9, np.array(q) * 1e-9)


class Timing(unittest.TestCase):
    # counts of 8 every 10 ns until the reload after ref edge 2, then counts of the ratio
    TT = open_run(2.122e-9, [3.400, 25.462, 35.576, 45.644, 65.753, 85.860, 105.969],
                  [10.198, 29.468, 39.564, 50.083, 70.146, 90.205, 110.264])
    FF = open_run(2.106e-9, [20.382, 31.580, 41.638, 51.697, 71.804, 91.911, 112.017],
                  [25.003, 35.097, 45.153, 55.670, 75.729, 95.787, 115.843])
    # the stand-in divider's last count of 8 ends 10.4 ns after the one before it
    STANDIN = open_run(2.121e-9, [11.356, 21.397, 31.404, 41.443, 51.466, 71.515, 91.560],
                       [15.590, 25.557, 35.580, 45.607, 55.994, 76.044, 96.090])

    def test_loop_closes_after_presets(self):
        print("loop bench: loop-open falls after the logic's presets, and the PFD starts after the moved period")
        first, moved = loop.first_edges()
        edges = loop.reference_edges(2e-9, -12e-9, moved, first + 3)
        self.assertGreaterEqual(moved, 3)
        self.assertGreater(first, moved)
        self.assertGreater(loop.close_time(edges), edges[1] + 1e-9)
        self.assertLess(loop.close_time(edges), edges[first - 1] - 1e-9)

    def test_known_shift(self):
        print("loop bench: the moved period puts fb 16 ps early at tt and 3 ps early at ff_cold")
        first, _ = loop.first_edges()
        for run, fb_first, step in ((self.TT, 70.146e-9, -16e-12), (self.FF, 75.729e-9, -3e-12)):
            delay0, shift = loop.Loop.align([run], step, "test")
            self.assertEqual(delay0, run[0])
            self.assertAlmostEqual(shift, fb_first - step - run[1][first], delta=1e-15)

    @staticmethod
    def aligned(run, step):
        """The reference edges of the closed-loop run timed from an open-loop run."""
        first, moved = loop.first_edges()
        delay0, shift = loop.Loop.align([run], step, "test")
        return loop.reference_edges(delay0, shift, moved, first + 2)

    def test_pfd_enabled_before_fb(self):
        print("loop bench: the ref fall that enables the PFD comes before the first compared fb edge")
        first, _ = loop.first_edges()
        for run, step in ((self.TT, -16e-12), (self.TT, 1.5e-9), (self.FF, -3e-12), (self.FF, 0.2e-9)):
            edges = self.aligned(run, step)
            enable = (edges[first - 1] + edges[first]) / 2
            self.assertLess(enable + 1e-9, edges[first] + step)

    def test_one_fb_edge_paired(self):
        print("loop bench: the PFD's first reference edge has one fb edge within half a period")
        first, _ = loop.first_edges()
        for run, step in ((self.TT, -16e-12), (self.STANDIN, 1.5e-9), (self.FF, -3e-12), (self.FF, 0.2e-9)):
            edges = self.aligned(run, step)
            fb = run[2][1]
            self.assertEqual(np.sum(np.abs(fb - edges[first]) < loop.T_REF / 2), 1)

    def test_counter_edge_refused(self):
        print("loop bench: no shift that sweeps the moved edge across a counter edge, so no timing")
        self.assertIsNone(loop.Loop.align([self.FF], 4e-9, "test"))

    def test_code_preset(self):
        print("loop bench: the count of 15 lands at the seventh of run A's judged 16 cycles")
        first, _ = loop.first_edges()
        edges = np.arange(first, first + loop.TRANSISTOR_CYCLES + 1)
        # creg holds at each fb edge the code the logic presented two reference edges before,
        # and the logic presents the preset at edge 1 and steps it by 246 (10 down) each edge
        codes = (loop.CODE_PRESET - 10 * (edges - 3)) % 256
        wraps = [k for k in range(1, len(codes)) if codes[k] > codes[k - 1]]
        self.assertEqual(len(wraps), 1)
        self.assertEqual(wraps[0] - (len(codes) - loop.LAST), 6)


class SequencerTrim(unittest.TestCase):
    # a gain of 468.75 MHz/V over taps 0.5 V apart counts a span of 300 in 1,024 cycles at N 16,
    # and 16 units of 300 x 4096 come nearest the logic's 4086 x 4750
    def test_known_trim(self):
        print("loop bench: the sequencer's trim at a known span, and at twice and half the gain")
        self.assertEqual(loop.sequencer_trim(468.75e6, (0.65, 1.15)), (6, 300))
        self.assertEqual(loop.sequencer_trim(937.5e6, (0.65, 1.15)), (0, 600))
        self.assertEqual(loop.sequencer_trim(234.375e6, (0.65, 1.15)), (22, 150))

    def test_swapped_taps_and_missing_logic(self):
        print("loop bench: swapped taps or a missing logic file give no trim")
        with self.assertRaises(SystemExit):
            loop.sequencer_trim(468.75e6, (1.15, 0.65))
        kept = loop.LOGIC
        loop.LOGIC = kept.with_name("missing_logic.sv")
        try:
            with self.assertRaises(SystemExit):
                loop.sequencer_trim(468.75e6, (0.65, 1.15))
        finally:
            loop.LOGIC = kept


if __name__ == "__main__":
    unittest.main(verbosity=0)
