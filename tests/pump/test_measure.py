#!/usr/bin/env python3
# Pump bench measurement tests

import math
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches" / "pump"))
import pump  # noqa: E402

FAILED = []


def check(name, condition):
    print(f"{'ok  ' if condition else 'FAIL'} {name}", flush=True)
    if not condition:
        FAILED.append(name)


def raises(function, *args):
    try:
        function(*args)
    except ValueError:
        return True
    return False


# check the tone amplitude against a known ripple on a drifting trace
t = np.sort(np.concatenate((np.linspace(0, 100e-9, 4001), [13.37e-9, 51.1e-9])))
ripple = 1.5e-3 * np.sin(2 * np.pi * 50e6 * t + 0.7) + 0.4e-3 * np.cos(2 * np.pi * 100e6 * t)
drift = 0.9 + 2e-3 * t / 100e-9
amplitude = pump.tone_amplitude(t, ripple + drift, 50e6, 20e-9, 3)
check("tone amplitude 1.5 mV on a 2 mV drift", abs(amplitude - 1.5e-3) < 0.01e-3)
check("tone amplitude ignores the second harmonic",
      abs(pump.tone_amplitude(t, 0.4e-3 * np.cos(2 * np.pi * 100e6 * t), 50e6, 20e-9, 3)) < 1e-6)
check("tone amplitude refuses a window past the trace", raises(pump.tone_amplitude, t, ripple, 50e6, 50e-9, 3))

# check the interpolation to zero charge: a number and a phasor, both orders of the pair
check("offset at zero charge between -0.1 and +0.3 fC is a quarter of the way",
      abs(pump.at_zero(-0.1e-15, 0.3e-15, -5e-12, 5e-12) + 2.5e-12) < 1e-18)
check("the same pair in the other order gives the same offset",
      abs(pump.at_zero(0.3e-15, -0.1e-15, 5e-12, -5e-12) + 2.5e-12) < 1e-18)
check("phasor at zero charge", abs(pump.at_zero(-1.0, 3.0, 1 + 1j, 5 + 1j) - (2 + 1j)) < 1e-12)
check("charges of one sign fail", raises(pump.at_zero, 0.1, 0.3, 0.0, 1.0))

# check that the phasor keeps the sign of the ripple: opposite ripples must not interpolate to the sum
p_plus = pump.tone_phasor(t, 1e-3 * np.sin(2 * np.pi * 50e6 * t), 50e6, 20e-9, 3)
p_minus = pump.tone_phasor(t, -1e-3 * np.sin(2 * np.pi * 50e6 * t), 50e6, 20e-9, 3)
check("opposite ripples interpolate to zero halfway", abs(pump.at_zero(-1.0, 1.0, p_plus, p_minus)) < 1e-6)

# check the charge integral with known current pulses of 10 ps edges
knots = np.array([0, 5, 5.01, 6, 6.01, 12, 12.01, 12.5, 12.51, 20]) * 1e-9
level = np.array([0, 0, 42, 42, 0, 0, -42, -42, 0, 0]) * 1e-6
tq = np.linspace(0, 20e-9, 2001)
current = np.interp(tq, knots, level)
check("charge of +1 ns and -0.5 ns at 42 uA is 21 fC", abs(pump.integral(tq, current, 0, 20e-9) - 21e-15) < 0.01e-15)
check("charge over a window cut inside both pulses is 10.92 fC",
      abs(pump.integral(tq, current, 5.5e-9, 12.25e-9) - 10.92e-15) < 0.01e-15)
check("charge window outside the trace fails", raises(pump.integral, tq, current, -1e-9, 10e-9))

# check the crossing times and their direction: a clock with 100 ps edges
clock = np.interp(tq, np.array([0, 4.95, 5.05, 9.95, 10.05, 14.95, 15.05, 20]) * 1e-9,
                  [0, 0, 1.8, 1.8, 0, 0, 1.8, 1.8])
check("rising crossings at 5 and 15 ns", np.allclose(pump.crossings(tq, clock, 0.9), [5e-9, 15e-9], atol=1e-13))
check("falling crossing at 10 ns", np.allclose(pump.crossings(tq, clock, 0.9, rising=False), [10e-9], atol=1e-13))

# check the zero crossing, both orders of sign
x = np.array([-400e-12, -200e-12, 0.0, 200e-12, 400e-12])
y = 42e-6 * (x - 30e-12)
check("zero at +30 ps for a rising line", abs(pump.zero_crossing(x, y) - 30e-12) < 1e-15)
check("zero at +30 ps for a falling line", abs(pump.zero_crossing(x, -y) - 30e-12) < 1e-15)
check("zero refuses a line with no sign change", raises(pump.zero_crossing, x, y + 1))
check("zero refuses unsorted points", raises(pump.zero_crossing, x[::-1], y[::-1]))
check("zero refuses a nan", raises(pump.zero_crossing, x, np.where(x == 0, np.nan, y)))

# balance beyond the sweep: charge = 40 uA x (offset - 900 ps), sampled at -300..300 ps
sweep = np.array([-300e-12, -100e-12, 0.0, 100e-12, 300e-12])
check("line's zero at +900 ps beyond a rising sweep", abs(pump.extrapolated_zero(sweep, 40e-6 * (sweep - 900e-12)) - 900e-12) < 1e-15)
check("line's zero at -900 ps beyond a falling sweep", abs(pump.extrapolated_zero(sweep, -40e-6 * (sweep + 900e-12)) + 900e-12) < 1e-15)
check("line's zero refuses a crossing past 0.4 T", raises(pump.extrapolated_zero, sweep, 40e-6 * (sweep - 9e-9)))
check("line's zero refuses a flat line", raises(pump.extrapolated_zero, sweep, np.full(5, 1e-15)))

# check the slope gives the pump's gain and its sign
check("slope of 42 uA", abs(pump.slope(x, y) - 42e-6) < 1e-12)
check("slope keeps a negative sign", pump.slope(x, -y) < 0)
check("slope refuses one point", raises(pump.slope, x[:1], y[:1]))

# check the spur: Kvco 287 MHz/V, 1 mV, 50 MHz gives beta 5.74e-3, -50.84 dBc
check("spur of 287 MHz/V and 1 mV is -50.84 dBc", abs(pump.spur_dbc(287e6, 1e-3, 50e6) + 50.84) < 0.01)
check("spur doubles V1 for +6.02 dB",
      abs(pump.spur_dbc(287e6, 2e-3, 50e6) - pump.spur_dbc(287e6, 1e-3, 50e6) - 20 * math.log10(2)) < 1e-9)
check("spur refuses a negative gain", raises(pump.spur_dbc, -287e6, 1e-3, 50e6))

# check the calibration's trim: (10 + trim) x span x 16 nearest 4086 x 3611 / 256 = 3602.2
logic = (Path(__file__).resolve().parents[2] / "rtl" / "huespan_logic.sv").read_text()
check("the logic's TrimProduct reads 4750", pump.logic_parameter(logic, "TrimProduct") == 4750)
check("the logic's CountLength reads 1024", pump.logic_parameter(logic, "CountLength") == 1024)
check("a missing parameter fails", raises(pump.logic_parameter, logic, "NoSuchParameter"))
check("a garbled parameter fails", raises(pump.logic_parameter, "  parameter int TrimProduct = 36x1,\n", "TrimProduct"))
check("ratio 15 + 246/256 counts at 16", pump.count_ratio(4086) == 16 * 256)
check("ratio 12.5 rounds up to 13", pump.count_ratio(12 * 256 + 128) == 13 * 256)
check("ratio 12.49 rounds down to 12", pump.count_ratio(12 * 256 + 127) == 12 * 256)
check("ratio 7 counts at 8", pump.count_ratio(7 * 256) == 8 * 256)
check("ratio 16.9 counts at 16", pump.count_ratio(16 * 256 + 230) == 16 * 256)
for kvco, trim, span in [(562.5e6, 0, 360), (312.5e6, 8, 200), (181.25e6, 21, 116), (450e6, 3, 288), (50e6, 31, 32)]:
    found = pump.calibration_trim(kvco, 0.65, 1.15, 4086, 1024, 3611)
    check(f"{kvco / 1e6:g} MHz/V over 0.5 V gives span {span} and trim {trim} (got {found})", found == (trim, span))
check("twice the gain moves trim 8 to 0", pump.calibration_trim(625e6, 0.65, 1.15, 4086, 1024, 3611)[0] == 0)
check("a tie keeps the lower trim, as the sequencer does",
      pump.calibration_trim(3.125e6, 0.65, 1.15, 4096, 1024, 21) == (0, 2))
check("swapped taps fail", raises(pump.calibration_trim, 312.5e6, 1.15, 0.65, 4086, 1024, 3611))
check("a negative gain fails", raises(pump.calibration_trim, -312.5e6, 0.65, 1.15, 4086, 1024, 3611))

# check that a garbled or short wrdata file fails
with tempfile.TemporaryDirectory() as folder:
    good = Path(folder) / "good.dat"
    good.write_text("0 1 0 2\n1e-9 1.1 1e-9 2.1\n2e-9 1.2 2e-9 2.2\n")
    t, v = pump.read_columns(good, ["a", "b"])
    check("wrdata reads two vectors", np.allclose(v["b"], [2, 2.1, 2.2]))
    check("wrdata with the wrong count fails", raises(pump.read_columns, good, ["a"]))
    bad = Path(folder) / "bad.dat"
    bad.write_text("0 1 0 2\n1e-9 oops 1e-9 2.1\n2e-9 1.2 2e-9 2.2\n")
    check("garbled wrdata fails", raises(pump.read_columns, bad, ["a", "b"]))
    nan = Path(folder) / "nan.dat"
    nan.write_text("0 1 0 2\n1e-9 nan 1e-9 2.1\n2e-9 1.2 2e-9 2.2\n")
    check("wrdata with a nan fails", raises(pump.read_columns, nan, ["a", "b"]))
    check("missing wrdata fails", raises(pump.read_columns, Path(folder) / "none.dat", ["a", "b"]))
    point = Path(folder) / "point.dat"
    point.write_text("0 2e-5 0 -2.1e-5\n")
    t, v = pump.read_columns(point, ["up", "dn"], least=1)
    check("an operating point's wrdata reads one row", v["dn"][0] == -2.1e-5)
    check("an operating point's wrdata still needs a row", raises(pump.read_columns, Path(folder) / "none.dat", ["up"], 1))


# check the trim's linearity: every code against (10 + code) tenths of code 0, UP and DN apart
codes = list(range(32))
up_ideal = [2.0e-6 * (10 + k) for k in codes]
dn_ideal = [2.2e-6 * (10 + k) for k in codes]
errors, worst = pump.trim_linearity(codes, up_ideal, dn_ideal)
check("a linear pump reads 0 % at every code", worst[0] < 1e-9 and len(errors) == 64)
check("UP and DN are each held to their own unit (2.0 and 2.2 uA)", max(abs(e) for e in errors.values()) < 1e-9)
shuffled = codes[::-1]
check("codes in any order read the same",
      pump.trim_linearity(shuffled, up_ideal[::-1], dn_ideal[::-1])[1][0] < 1e-9)
bent = list(up_ideal)
bent[7] *= 1.03
errors, worst = pump.trim_linearity(codes, bent, dn_ideal)
check("UP 3 % high at code 7 reads 3.000 % at code 7 on UP", abs(worst[0] - 3) < 1e-9 and worst[1:] == (7, "up"))
short = list(dn_ideal)
short[22] *= 0.985
errors, worst = pump.trim_linearity(codes, up_ideal, short)
check("DN 1.5 % low at code 22 reads -1.5 % on DN", abs(errors[(22, "dn")] + 1.5) < 1e-9 and worst[1:] == (22, "dn"))
errors, worst = pump.trim_linearity(codes, up_ideal, [c * (2 if k == 20 else 1) for k, c in enumerate(dn_ideal)])
check("DN twice its share at code 20 reads 100 %", abs(worst[0] - 100) < 1e-9 and worst[1:] == (20, "dn"))
doubled = [2.0e-6 * (10 + 2 * k) for k in codes]
check("trim weights of two units a step read 75.6 % at code 31",
      abs(pump.trim_linearity(codes, doubled, dn_ideal)[1][0] - 31 / 41 * 100) < 1e-9)
half_fixed = [2.0e-6 * (5 + k) for k in codes]
check("a fixed array of 5 units in place of 10 reads 75.6 % at code 31",
      abs(pump.trim_linearity(codes, half_fixed, dn_ideal)[1][0] - 31 / 41 * 100) < 1e-9)
leak = [c - 2.0e-6 * (k & 1) for k, c in enumerate(up_ideal)]
errors, worst = pump.trim_linearity(codes, leak, dn_ideal)
check("a trim0 unit lost from UP at odd codes reads 9.09 % at code 1 on UP",
      abs(worst[0] - 100 / 11) < 1e-9 and worst[1:] == (1, "up"))
reversed_bits = [2.0e-6 * (10 + int(f"{k:05b}"[::-1], 2)) for k in codes]
check("UP's trim bits in reverse order are caught", pump.trim_linearity(codes, reversed_bits, dn_ideal)[1][0] > 50)
mixed_up = [d if k & 1 else u for k, (u, d) in enumerate(zip(up_ideal, dn_ideal))]
mixed_dn = [u if k & 1 else d for k, (u, d) in enumerate(zip(up_ideal, dn_ideal))]
errors, worst = pump.trim_linearity(codes, mixed_up, mixed_dn)
check("UP and DN swapped at the odd codes read 10 % (units 2.0 and 2.2 uA)", abs(worst[0] - 10) < 1e-9)
check("DN with wrdata's sign (negative) fails", raises(pump.trim_linearity, codes, up_ideal, [-c for c in dn_ideal]))
check("a missing code fails", raises(pump.trim_linearity, codes[:31], up_ideal[:31], dn_ideal[:31]))
check("a code twice fails", raises(pump.trim_linearity, codes[:31] + [30], up_ideal, dn_ideal))
check("a nan current fails", raises(pump.trim_linearity, codes, up_ideal[:5] + [np.nan] + up_ideal[6:], dn_ideal))
check("a zero current at code 0 fails", raises(pump.trim_linearity, codes, [0.0] + up_ideal[1:], dn_ideal))

# check the trim code read back from the trim nodes, MSB first
levels = [[1.8 * int(b) for b in f"{k:05b}"] for k in codes]
check("trim levels read back as codes 0..31", pump.trim_codes(levels, 1.8) == codes)
check("trim4 is the MSB", pump.trim_codes([[1.8, 0, 0, 0, 0]], 1.8) == [16])
check("a trim level at mid-rail fails", raises(pump.trim_codes, [[1.8, 0.9, 0, 0, 0]], 1.8))
check("four levels a row fail", raises(pump.trim_codes, [[1.8, 0, 0, 0]], 1.8))

# check the appended operating points: rows not ordered by the first column, every row read
with tempfile.TemporaryDirectory() as folder:
    appended = Path(folder) / "trim.dat"
    appended.write_text("".join(f"{0.9 - 0.001 * (k % 3)} {1.8 if k & 1 else 0} {0.9} {2e-6 * (10 + k)}\n" for k in codes))
    _, rows = pump.read_columns(appended, ["t0", "up"], least=32, ordered=False)
    check("appended operating points read 32 rows", len(rows["up"]) == 32 and rows["t0"][1] == 1.8)
    check("the same rows fail as an ordered trace", raises(pump.read_columns, appended, ["t0", "up"], 32))
    check("31 rows fail where 32 are needed", raises(pump.read_columns, appended, ["t0", "up"], 33, False))
    appended.write_text(appended.read_text().replace("1.8", "1.8x", 1))
    check("a garbled appended row fails", raises(pump.read_columns, appended, ["t0", "up"], 32, False))

# search the lock point on a stubbed ring: period falls linearly with the band, frequency rises with vctrl
def lock_search(runs, f_mid):
    """The search's band, gain and lock point, and the points it ran, with band b at vmid running
    at f_mid(b) and 400 MHz/V."""
    ran = []

    def ring(corner, band, vctrl):
        ran.append((band, vctrl))
        return f_mid(band) + 400e6 * (vctrl - 0.9), 0.65, 1.15

    saved = (pump.ring_frequency, pump.RUNS_AT_ONCE)
    try:
        pump.ring_frequency, pump.RUNS_AT_ONCE = ring, runs
        band, kvco, vlock, span, taps = pump.lock_point(None, 0.9)
    finally:
        pump.ring_frequency, pump.RUNS_AT_ONCE = saved
    return band, kvco, vlock, ran


def linear_period(t0, step):
    return lambda band: 1 / (t0 + step * band)


far = linear_period(1 / 818e6 + 10 * 80e-12, -80e-12)       # band 10 at 818 MHz, band 9 farther
for runs in (2, 3):
    band, kvco, vlock, ran = lock_search(runs, far)
    check(f"{runs} runs: band 10 at 818 MHz is kept over band 9", band == 10)
    check(f"{runs} runs: the gain is 400 MHz/V", abs(kvco - 400e6) < 1)
    check(f"{runs} runs: the lock point lies 49.9 mV below vmid", abs(vlock - (0.9 + (pump.TARGET - 818e6) / 400e6)) < 1e-4)
    if runs > 2:
        check(f"{runs} runs: the farther band's second point is not run", (9, 0.95) not in ran)
    else:
        check(f"{runs} runs: the farther band's two points run together", ran[-2:] == [(9, 0.9), (9, 0.95)])
    check(f"{runs} runs: no point runs twice", len(ran) == len(set(ran)))
near = linear_period(1 / 810e6 + 10 * 70e-12, -70e-12)      # band 10 at 810 MHz, band 9 at 767 MHz
nearer = lambda band: {10: 830e6, 9: 790e6}.get(band, near(band))
for runs in (2, 3):
    band, kvco, vlock, ran = lock_search(runs, nearer)
    check(f"{runs} runs: band 9 at 790 MHz is taken over band 10 at 830 MHz", band == 9)
    check(f"{runs} runs: the nearer band's gain comes from its own second point", (9, 0.95) in ran and abs(kvco - 400e6) < 1)
    check(f"{runs} runs: its lock point lies above vmid", abs(vlock - (0.9 + (pump.TARGET - 790e6) / 400e6)) < 1e-4)

print(f"{len(FAILED)} failed")
sys.exit(1 if FAILED else 0)
