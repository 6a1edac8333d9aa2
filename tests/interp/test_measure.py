#!/usr/bin/env python3
# Tests of the interpolator edge measurements

import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "benches", "interp"))
from measure import (MeasureError, compare_edges, inl_steps, parse_edges, parse_phases,  # noqa: E402
                     parse_wave, phase_spacing, rising_crossing, table_with_phases, worst)
import interp  # noqa: E402

PERIOD = 1.25e-9
STEP = PERIOD / 256
failures = 0


def check(name, condition):
    global failures
    print("%-58s %s" % (name, "ok" if condition else "FAIL"))
    if not condition:
        failures += 1


def raises(function, *args):
    try:
        function(*args)
    except (MeasureError, interp.MeasureError):
        return True
    return False


# build edges with a known INL: a bow of 1.5 steps at code 100 on an offset of 3 ns
bow = [0.0] * 256
bow[100] = 1.5
bow[101] = -0.5
times = [3e-9 + k * STEP + bow[k] * STEP for k in range(256)]
inl = inl_steps(times, PERIOD)
mean_bow = sum(bow) / 256
check("known INL at code 100", abs(inl[100] - (1.5 - mean_bow)) < 1e-9)
check("known INL at code 101", abs(inl[101] - (-0.5 - mean_bow)) < 1e-9)
check("offset removed (mean INL zero)", abs(sum(inl) / 256) < 1e-9)
value, index = worst(inl)
check("worst code of the known INL", index == 100)

# check a factor-2 error in the step is caught: edges spaced T/128 read as a 127.5-step ramp
ramp = [k * 2 * STEP for k in range(256)]
check("edges at twice the step give a large INL", abs(worst(inl_steps(ramp, PERIOD))[0]) > 100)
check("the period of the other frequency is not accepted silently",
      abs(worst(inl_steps(times, 2 * PERIOD))[0]) > 50)

# check both orders of the worst, and its sign
check("worst: positive first", worst([2.0, -1.0, 0.5]) == (2.0, 0))
check("worst: negative first", worst([-2.0, 1.0, 0.5]) == (-2.0, 0))
check("worst: positive last", worst([0.5, -1.0, 2.0]) == (2.0, 2))
check("worst: negative last", worst([0.5, 1.0, -2.0]) == (-2.0, 2))

# check that garbled or missing input fails
good = "\n".join("edge %d %.12e" % (k, 5e-9 + k * STEP) for k in range(256))
parsed = parse_edges(good, range(256))
check("parse: 256 codes read", len(parsed) == 256 and abs(parsed[255] - (5e-9 + 255 * STEP)) < 1e-18)
check("parse: a missing code fails", raises(parse_edges, good.replace("edge 17 ", "edge 17x "), range(256)))
check("parse: a dropped line fails", raises(parse_edges, good.replace("edge 17 ", "note 17 "), range(256)))
check("parse: a duplicated code fails", raises(parse_edges, good + "\nedge 3 5e-9", range(256)))
lines = good.splitlines()
lines[9] = "edge 9 -1"
check("parse: a failed measure (-1) fails", raises(parse_edges, "\n".join(lines), range(256)))
check("parse: nan fails", raises(parse_edges, good + "\nedge 256 nan", range(257)))
check("parse: a short line fails", raises(parse_edges, good + "\nedge 256", range(257)))
check("inl: 255 edges fail", raises(inl_steps, times[:255], PERIOD))
check("inl: a nan edge fails", raises(inl_steps, times[:255] + [math.nan], PERIOD))
check("inl: a zero period fails", raises(inl_steps, times, 0.0))

# divided phases: known spacing errors of 1 ps late on phase 1, 2 ps early on phase 2, 3 ps late on 8
late = [0.0] * 9
late[1], late[2], late[8] = 1e-12, -2e-12, 3e-12
phases = [4e-9 + k * PERIOD / 8 + late[k] for k in range(9)]
spacing = phase_spacing(phases, PERIOD)
check("spacing: phase 1 late by 1 ps", abs(spacing[1] - 1e-12) < 1e-18)
check("spacing: phase 2 early by 2 ps", abs(spacing[2] + 2e-12) < 1e-18)
check("spacing: phase 8 one period after phase 0, 3 ps late", abs(spacing[8] - 3e-12) < 1e-18)
check("spacing: phase 0 is the origin", spacing[0] == 0.0)
check("spacing: phases at T/4 (twice the spacing) fail", raises(phase_spacing, [k * PERIOD / 4 for k in range(9)], PERIOD))
check("spacing: the other frequency's period fails", raises(phase_spacing, phases, 2 * PERIOD))
check("spacing: one edge fails", raises(phase_spacing, phases[:1], PERIOD))
text = "\n".join("phase %d %.12e" % (k, t) for k, t in enumerate(phases))
check("parse: nine phases read", parse_phases(text, 9) == [float("%.12e" % t) for t in phases])
check("parse: a missing phase 8 fails", raises(parse_phases, text.replace("phase 8 ", "note 8 "), 9))
check("parse: a failed phase measure fails", raises(parse_phases, text.replace("phase 3 %.12e" % phases[3], "phase 3 -1"), 9))
check("parse: a garbled phase line fails", raises(parse_phases, text + "\nphase 9 x", 10))

# edge table: phase 1 one step late reaches codes 1-63 by their slices' weights, mean removed
one = [0.0] * 9
one[1] = STEP
table = table_with_phases([0.0] * 256, one, PERIOD)
check("table: code 32 (phase 1 alone) 0.875 steps", abs(table[32] - 0.875) < 1e-9)
check("table: code 16 (half way to phase 1) 0.375 steps", abs(table[16] - 0.375) < 1e-9)
check("table: code 48 (half way from phase 1) 0.375 steps", abs(table[48] - 0.375) < 1e-9)
check("table: code 100 (phases 3 and 4) -0.125 steps", abs(table[100] + 0.125) < 1e-9)
early = [-e for e in one]
check("table: an early phase gives the opposite sign", abs(table_with_phases([0.0] * 256, early, PERIOD)[32] + 0.875) < 1e-9)
check("table: twice the period halves the steps", abs(table_with_phases([0.0] * 256, one, 2 * PERIOD)[32] - 0.4375) < 1e-9)
eighth = [0.0] * 8 + [STEP]
check("table: code 255 takes 31/32 of phase 8", abs(table_with_phases([0.0] * 256, eighth, PERIOD)[255] - (31 / 32 - 15.5 / 256)) < 1e-9)
bowed = [0.0] * 256
bowed[7] = 1.0
check("table: the INL is kept", abs(table_with_phases(bowed, [0.0] * 9, PERIOD)[7] - (1 - 1 / 256)) < 1e-9)
check("table: 255 codes fail", raises(table_with_phases, [0.0] * 255, one, PERIOD))
check("table: eight phases fail", raises(table_with_phases, [0.0] * 256, one[:8], PERIOD))

# accuracy check: a common 2 ps offset removed, code 17 0.1 step off
reference = {k: 5e-9 + k * STEP for k in interp.CHECK_CODES}
fast = {k: t + 2e-12 + (0.1 * STEP if k == 17 else 0) for k, t in reference.items()}
offset, errors = compare_edges(fast, reference, STEP)
check("compare: offset 2 ps plus a sixteenth of 0.1 step", abs(offset - (2e-12 + 0.1 * STEP / 16)) < 1e-18)
check("compare: code 17 0.09375 steps", abs(errors[17] - 0.09375) < 1e-9)
check("compare: code 0 -0.00625 steps", abs(errors[0] + 0.00625) < 1e-9)
check("compare: swapped runs give the opposite sign", abs(compare_edges(reference, fast, STEP)[1][17] + 0.09375) < 1e-9)
check("compare: twice the step halves the error", abs(compare_edges(fast, reference, 2 * STEP)[1][17] - 0.046875) < 1e-9)
check("compare: different codes fail", raises(compare_edges, fast, dict(list(reference.items())[1:]), STEP))
check("compare: no codes fail", raises(compare_edges, {}, {}, STEP))

# window: an edge before its first selected phase or after the session's stop fails
window = {k: (interp.PHASE_START + (k >> 5) / 8) * PERIOD + 2.8e-9 for k in range(256)}
check("window: edges 2.8 ns after their phase pass", interp.edges_in_window(window, range(256), PERIOD)[100] == window[100])
for code, value in ((40, (interp.PHASE_START + 1 / 8) * PERIOD - 1e-12), (200, 12e-9)):
    bad = dict(window)
    bad[code] = value
    check("window: code %d at %.3f ns fails" % (code, value * 1e9), raises(interp.edges_in_window, bad, range(256), PERIOD))

# crossing: a cubic through uneven samples is met exactly, where a straight line misses
LEVEL = 0.855
cross = 4.5e-9
uneven = [4.40e-9, 4.47e-9, 4.493e-9, 4.512e-9, 4.55e-9, 4.61e-9]
def ramp_cubic(t):
    return LEVEL + 8e9 * (t - cross) + 4e29 * (t - cross) ** 3
samples = [ramp_cubic(t) for t in uneven]
check("crossing: a cubic waveform's crossing exact", abs(rising_crossing(uneven, samples, LEVEL) - cross) < 1e-18)
chord = uneven[2] + (LEVEL - samples[2]) * (uneven[3] - uneven[2]) / (samples[3] - samples[2])
check("crossing: the straight line is off on it", abs(chord - cross) > 1e-14)
later = [t + 2e-12 for t in uneven]
check("crossing: a 2 ps later record gives a 2 ps later edge",
      abs(rising_crossing(later, samples, LEVEL) - cross - 2e-12) < 1e-18)

# crossing: a smooth edge on 10 ps samples within 0.01 ps; the first rising crossing, not the fall
def edge(t):
    return 1.71 / (1 + math.exp(-(t - 5.0037e-9) / 25e-12))
grid = [4.8e-9 + 10e-12 * n for n in range(40)]
found = rising_crossing(grid, [edge(t) for t in grid], LEVEL)
check("crossing: a 25 ps logistic edge within 0.01 ps", abs(found - 5.0037e-9) < 1e-14)
dip = [4.5e-9 + 10e-12 * n for n in range(80)]
wave = [1.71 if t < 4.65e-9 else edge(t) for t in dip]
check("crossing: a fall before the edge is passed over", abs(rising_crossing(dip, wave, LEVEL) - 5.0037e-9) < 1e-14)
check("crossing: a crossing in the first interval", abs(rising_crossing(uneven[2:], samples[2:], LEVEL) - cross) < 1e-18)
check("crossing: a crossing in the last interval", abs(rising_crossing(uneven[:4], samples[:4], LEVEL) - cross) < 1e-18)

# crossing: no crossing, three samples, or a garbled record fail
check("crossing: a record below the level fails", raises(rising_crossing, grid, [0.5] * len(grid), LEVEL))
check("crossing: a falling edge alone fails", raises(rising_crossing, grid, [1.71 - edge(t) for t in grid], LEVEL))
check("crossing: three samples fail", raises(rising_crossing, uneven[2:5], samples[2:5], LEVEL))
record = "\n".join(" %.12e  %.12e" % (t, v) for t, v in zip(uneven, samples))
check("wave: six samples read", parse_wave(record) == ([float("%.12e" % t) for t in uneven], [float("%.12e" % v) for v in samples]))
check("wave: a garbled value fails", raises(parse_wave, record + "\n4.7e-9 x"))
check("wave: a short line fails", raises(parse_wave, record + "\n4.7e-9"))
check("wave: time going back fails", raises(parse_wave, record + "\n4.0e-9 1.0"))
check("wave: nan fails", raises(parse_wave, record + "\n4.7e-9 nan"))
check("wave: an empty record has no crossing", raises(lambda: rising_crossing(*parse_wave(""), LEVEL)))

# code edges: the cubic crossing of each code's record, checked against the session's measure
import tempfile  # noqa: E402
from pathlib import Path  # noqa: E402
folder = Path(tempfile.mkdtemp())
jobs = [("s_800_0", "", [0, 17]), ("s_800_1", "", [34])]
truth = {0: 5.0037e-9, 17: 5.0037e-9 + 17 * STEP, 34: 5.0037e-9 + 34 * STEP}
for session, _, part in jobs:
    for code in part:
        shifted = [t + truth[code] - 5.0037e-9 for t in grid]
        (folder / interp.wave_name(session, code)).write_text(
            "\n".join(" %.12e  %.12e" % (t, edge(t - truth[code] + 5.0037e-9)) for t in shifted))
logs = ["edge 0 %.6e\nedge 17 %.6e" % (truth[0], truth[17]), "edge 34 %.6e" % truth[34]]
edges = interp.code_edges(jobs, logs, folder, [0, 17, 34], PERIOD, LEVEL)
check("code edges: three codes within 0.01 ps", all(abs(edges[k] - truth[k]) < 1e-14 for k in truth))
check("code edges: a code missing from the list fails", raises(interp.code_edges, jobs, logs, folder, [0, 17, 34, 51], PERIOD, LEVEL))
late = ["edge 0 %.6e\nedge 17 %.6e" % (truth[0], truth[17] + 0.2 * STEP), logs[1]]
check("code edges: a measure 0.2 steps off its record fails", raises(interp.code_edges, jobs, late, folder, [0, 17, 34], PERIOD, LEVEL))
(folder / interp.wave_name("s_800_1", 34)).unlink()
check("code edges: a missing record fails", raises(interp.code_edges, jobs, logs, folder, [0, 17, 34], PERIOD, LEVEL))
(folder / interp.wave_name("s_800_1", 34)).write_text(" 1e-9 0.1\n 2e-9 0.2\n 3e-9 0.3\n 4e-9 0.4\n")
check("code edges: a record without the edge fails", raises(interp.code_edges, jobs, logs, folder, [0, 17, 34], PERIOD, LEVEL))

# code deck: each code's step window opens 0.2 ns before its selected phase's flop edge
fake = {"header": "header.spice", "cells": "", "stage": "", "vdd": 1.8}
deck = interp.code_deck(fake, [0, 255], 800, "title", "s_800_0")
opens = [float(line.split()[7]) for line in deck.splitlines() if line.startswith("alter @vpace0[sin]")]
check("deck: code 0's window at 1.675 ns", len(opens) == 2 and abs(opens[0] - 1.675e-9) < 1e-15)
check("deck: code 255's window at 2.76875 ns", len(opens) == 2 and abs(opens[1] - 2.76875e-9) < 1e-15)
check("deck: every code's fb recorded", deck.count("wrdata s_800_0_fb_") == 2)
decays = {line.split()[8] for line in deck.splitlines() if line.startswith("alter @vpace")}
check("deck: the 800 MHz pacer holds its amplitude", decays == {"0"} and "tran 2p $&stopv 0 6.000e-11" in deck)
slow = interp.code_deck(fake, [0, 255], 400, "title", "s_400_0")
decays = {line.split()[8] for line in slow.splitlines() if line.startswith("alter @vpace")}
check("deck: the 400 MHz pacer decays in 1.4 ns", decays == {"7e+08"} and "tran 2p $&stopv 0 2.000e-10" in slow)

print("%d failures" % failures)
sys.exit(1 if failures else 0)
