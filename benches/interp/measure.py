# Interpolator edge measurements

import math


class MeasureError(Exception):
    pass


# read "TAG KEY SECONDS" lines from an ngspice log, one per key
def parse_times(text, tag, keys):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != 3:
            raise MeasureError("garbled %s line: %r" % (tag, line))
        try:
            key = int(words[1])
            value = float(words[2])
        except ValueError:
            raise MeasureError("garbled %s line: %r" % (tag, line))
        if not math.isfinite(value) or value <= 0:
            raise MeasureError("%s %d: no edge (%r)" % (tag, key, words[2]))
        if key in found:
            raise MeasureError("%s %d measured twice" % (tag, key))
        found[key] = value
    missing = sorted(set(keys) - set(found))
    extra = sorted(set(found) - set(keys))
    if missing or extra:
        raise MeasureError("%s: missing %s, unexpected %s" % (tag, missing[:8], extra[:8]))
    return found


# fb edge of each code: "edge CODE SECONDS"
def parse_edges(text, codes):
    return parse_times(text, "edge", codes)


# register edge of each divided phase: "phase K SECONDS", k = 0 to count - 1
def parse_phases(text, count):
    found = parse_times(text, "phase", range(count))
    return [found[k] for k in range(count)]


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


# spacing error of each divided phase from k T/8 after phase 0, in seconds
def phase_spacing(times, period):
    if len(times) < 2:
        raise MeasureError("need at least two phase edges, got %d" % len(times))
    if not period > 0:
        raise MeasureError("period must be positive")
    errors = [t - times[0] - k * period / 8 for k, t in enumerate(times)]
    if any(not math.isfinite(e) or abs(e) > period / 16 for e in errors):
        raise MeasureError("a phase edge is more than T/16 from its place: %s" % errors)
    return errors


# add to each code's INL the spacing error of the two phases it interpolates between,
# weighted as its slices are (s/32 toward phase i + 1), and remove the mean again
def table_with_phases(inl, spacing, period):
    if len(inl) != 256:
        raise MeasureError("need 256 codes, got %d" % len(inl))
    if len(spacing) != 9:
        raise MeasureError("need the spacing of phases 0 to 8, got %d" % len(spacing))
    step = period / 256
    total = []
    for code, value in enumerate(inl):
        index, fraction = code >> 5, (code & 31) / 32
        shift = (1 - fraction) * spacing[index] + fraction * spacing[index + 1]
        total.append(value + shift / step)
    mean = sum(total) / 256
    return [t - mean for t in total]


# each fast edge against its reference, common offset removed, in steps
def compare_edges(fast, reference, step):
    if set(fast) != set(reference) or not fast:
        raise MeasureError("the two runs measured different codes")
    if not step > 0:
        raise MeasureError("step must be positive")
    offset = sum(fast[k] - reference[k] for k in fast) / len(fast)
    return offset, {k: (fast[k] - reference[k] - offset) / step for k in sorted(fast)}


# read a wrdata file of one vector: "TIME VALUE" a line, time rising
def parse_wave(text):
    times, values = [], []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise MeasureError("garbled waveform line: %r" % line)
        try:
            t, v = float(words[0]), float(words[1])
        except ValueError:
            raise MeasureError("garbled waveform line: %r" % line)
        if not (math.isfinite(t) and math.isfinite(v)):
            raise MeasureError("waveform value is not a number: %r" % line)
        if times and t <= times[-1]:
            raise MeasureError("waveform time does not rise at %r" % line)
        times.append(t)
        values.append(v)
    return times, values


# first rising crossing of a level, on the cubic through the two samples either side of it
def rising_crossing(times, values, level):
    if len(times) != len(values) or len(times) < 4:
        raise MeasureError("need at least four samples, got %d" % len(times))
    crossing = next((i for i in range(len(values) - 1) if values[i] < level <= values[i + 1]), None)
    if crossing is None:
        raise MeasureError("no rising crossing of %g" % level)

    # shift the four samples inward at either end of the record
    first = min(max(crossing - 1, 0), len(times) - 4)
    points = list(zip(times[first:first + 4], values[first:first + 4]))

    def cubic(t):
        total = 0.0
        for j, (tj, vj) in enumerate(points):
            weight = vj
            for m, (tm, _) in enumerate(points):
                if m != j:
                    weight *= (t - tm) / (tj - tm)
            total += weight
        return total - level

    # bisect between the bracketing samples, where the cubic passes through both
    low, high = times[crossing], times[crossing + 1]
    for _ in range(60):
        middle = (low + high) / 2
        if cubic(middle) < 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2
