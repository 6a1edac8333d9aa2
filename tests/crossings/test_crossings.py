#!/usr/bin/env python3
# Crossing runner tests

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
sys.argv = sys.argv[:1]
import crossings  # noqa: E402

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


# check ideal edges at 800 MHz: every code on its step, INL zero
period = 1.25e-9
step = period / 256
codes = list(range(0, 256, 8))
ideal = {k: 2e-9 + k * step for k in codes}
inl = crossings.subset_inl(ideal, period)
check("ideal edges give zero INL", max(abs(v) for v in inl.values()) < 1e-9)

# check one code late by 2 steps: 2 less the mean's share, the others pulled down by that share
late = dict(ideal)
late[64] += 2 * step
inl = crossings.subset_inl(late, period)
check("code 64 late by 2 steps reads 2 - 2/32", abs(inl[64] - (2 - 2 / 32)) < 1e-9)
check("the other codes read -2/32", abs(inl[0] + 2 / 32) < 1e-9)

# check the period's scale: the same time error at 400 MHz is half the steps
inl_400 = crossings.subset_inl({k: 2e-9 + k * 2 * step + (2 * step if k == 64 else 0) for k in codes}, 2 * period)
check("the same late edge at 400 MHz reads half", abs(inl_400[64] - (1 - 1 / 32)) < 1e-9)

# check an early edge keeps its sign
early = dict(ideal)
early[200] -= 3 * step
inl = crossings.subset_inl(early, period)
check("an early edge reads negative", inl[200] < -2.8)

# check the printed lines are read, and a missing or garbled code fails
text = "\n".join(f"edge_800_{k}_ps = {t * 1e12:.4f}" for k, t in late.items())
read = crossings.printed_edges(text, 800, codes)
check("printed edges are read back in seconds", abs(read[64] - late[64]) < 1e-15)
check("a missing code fails", raises(crossings.printed_edges, text.replace("edge_800_8_ps", "edge_800_x_ps"), 800, codes))
check("another frequency's lines are not taken", raises(crossings.printed_edges, text, 400, codes))
check("one code is too few", raises(crossings.subset_inl, {0: 1e-9}, period))
check("a zero period fails", raises(crossings.subset_inl, ideal, 0))

print(f"crossings tests: {len(FAILED)} failed" if FAILED else "crossings tests: all passed")
sys.exit(1 if FAILED else 0)
