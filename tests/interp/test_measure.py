#!/usr/bin/env python3
# Tests of the interpolator edge measurements

import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "benches", "interp"))
from measure import MeasureError, inl_steps, parse_edges, worst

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
    except MeasureError:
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

print("%d failures" % failures)
sys.exit(1 if failures else 0)
