# Interpolator edge measurements

import math


class MeasureError(Exception):
    pass


# read "edge CODE SECONDS" lines from an ngspice log, one per code
def parse_edges(text, codes):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "edge":
            continue
        if len(words) != 3:
            raise MeasureError("garbled edge line: %r" % line)
        try:
            code = int(words[1])
            value = float(words[2])
        except ValueError:
            raise MeasureError("garbled edge line: %r" % line)
        if not math.isfinite(value) or value <= 0:
            raise MeasureError("code %d: no fb edge (%r)" % (code, words[2]))
        if code in found:
            raise MeasureError("code %d measured twice" % code)
        found[code] = value
    missing = sorted(set(codes) - set(found))
    extra = sorted(set(found) - set(codes))
    if missing or extra:
        raise MeasureError("codes missing %s, unexpected %s" % (missing[:8], extra[:8]))
    return found


# INL of 256 edge times: slope fixed at T/256, mean offset removed, in steps
def inl_steps(times, period):
    if len(times) != 256:
        raise MeasureError("need 256 edge times, got %d" % len(times))
    if not period > 0:
        raise MeasureError("period must be positive")
    step = period / 256
    for t in times:
        if not math.isfinite(t):
            raise MeasureError("edge time is not a number")
    deviation = [t - k * step for k, t in enumerate(times)]
    offset = sum(deviation) / 256
    return [(d - offset) / step for d in deviation]


# largest magnitude, sign kept, and its index
def worst(values):
    if not values:
        raise MeasureError("no values")
    index = max(range(len(values)), key=lambda i: abs(values[i]))
    return values[index], index
