# Oscillator bench measurements

import math


class MeasureError(Exception):
    pass


def crossings(times, values, level):
    """Rising crossings of level, linearly interpolated between samples."""
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("waveform needs matching time and value columns of two samples or more")
    edges = []
    for k in range(1, len(times)):
        t0, t1 = times[k - 1], times[k]
        v0, v1 = values[k - 1], values[k]
        if any(map(lambda x: x != x, (t0, t1, v0, v1))) or t1 < t0:
            raise MeasureError("waveform holds a non-number or goes back in time at sample %d" % k)
        if v0 < level <= v1 and v1 > v0:
            edges.append(t0 + (t1 - t0) * (level - v0) / (v1 - v0))
    return edges


def frequency(times, values, level, start, least_edges=5, end=None):
    """Mean frequency from the rising crossings after start (and up to end, where given)."""
    if end is not None and end <= start:
        raise MeasureError("measurement ends at %.3g s, before its start at %.3g s" % (end, start))
    edges = [t for t in crossings(times, values, level) if t >= start and (end is None or t <= end)]
    if len(edges) < least_edges:
        raise MeasureError("%d rising edges after %.3g s, %d needed" % (len(edges), start, least_edges))
    return (len(edges) - 1) / (edges[-1] - edges[0])


def period_at(band, known):
    """A band's period from {band: period} at the same vctrl: a straight line in the band code through
    the two nearest known bands, since each step of the code takes a fixed capacitance off every node."""
    if len(known) < 2 or any(p != p or p <= 0 for p in known.values()):
        raise MeasureError("a period estimate needs two bands of positive period")
    nearest = sorted(sorted(known), key=lambda b: abs(b - band))[:2]
    (b0, p0), (b1, p1) = sorted((b, known[b]) for b in nearest)
    return p0 + (p1 - p0) * (band - b0) / (b1 - b0)


def window(vctrl, i_up, i_dn, v_ref, spread=0.10, mismatch=0.05):
    """Compliance window around v_ref: UP and DN each within spread of their current at
    v_ref and within mismatch of each other; ends interpolated between sweep points."""
    n = len(vctrl)
    if n < 3 or len(i_up) != n or len(i_dn) != n:
        raise MeasureError("pump sweep needs three points or more in each column")
    if any(vctrl[k] >= vctrl[k + 1] for k in range(n - 1)):
        raise MeasureError("pump sweep must rise in vctrl")
    if not vctrl[0] < v_ref < vctrl[-1]:
        raise MeasureError("reference %.3f V lies outside the sweep" % v_ref)
    k = max(j for j in range(n - 1) if vctrl[j] <= v_ref)
    share = (v_ref - vctrl[k]) / (vctrl[k + 1] - vctrl[k])
    up0 = i_up[k] + share * (i_up[k + 1] - i_up[k])
    dn0 = i_dn[k] + share * (i_dn[k + 1] - i_dn[k])
    if up0 <= 0 or dn0 <= 0:
        raise MeasureError("pump currents at the reference must both be positive (up %.3g, dn %.3g)" % (up0, dn0))

    # score each point: its worst margin against the three rules, positive inside
    def margin(j):
        up, dn = i_up[j], i_dn[j]
        return min(spread - abs(up / up0 - 1), spread - abs(dn / dn0 - 1),
                   mismatch - abs(up - dn) / ((up + dn) / 2) if up + dn > 0 else -1)

    scores = [margin(j) for j in range(n)]
    if scores[k] <= 0 and scores[k + 1] <= 0:
        raise MeasureError("the pump fails the window rules at the reference itself")

    # walk out from the reference to the first failing point, then interpolate the crossing
    def edge(start, step):
        j = start
        while 0 <= j + step < n and scores[j + step] > 0:
            j += step
        if not 0 <= j + step < n:
            raise MeasureError("the window reaches the end of the sweep")
        a, b = scores[j], scores[j + step]
        return vctrl[j] + (vctrl[j + step] - vctrl[j]) * a / (a - b)

    inside = k if scores[k] > 0 else k + 1
    return edge(inside, -1), edge(inside, 1)


def interpolate(x, xs, ys):
    """Straight-line value at x through the sorted points (xs, ys); ends extrapolated."""
    if len(xs) < 2 or len(xs) != len(ys):
        raise MeasureError("interpolation needs two points or more")
    pairs = sorted(zip(xs, ys))
    for (x0, y0), (x1, y1) in zip(pairs, pairs[1:]):
        if x1 == x0:
            raise MeasureError("two points at the same x")
    k = 0
    while k < len(pairs) - 2 and x > pairs[k + 1][0]:
        k += 1
    (x0, y0), (x1, y1) = pairs[k], pairs[k + 1]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def spans(table):
    """Each band's (low, high) frequency from {band: [f, ...]}, bands in order."""
    if not table:
        raise MeasureError("no bands")
    out = []
    for band in sorted(table):
        found = table[band]
        if len(found) < 2 or any(f != f or f <= 0 for f in found):
            raise MeasureError("band %d needs two positive frequencies" % band)
        out.append((band, min(found), max(found)))
    return out


def overlaps(band_spans):
    """For each adjacent pair: shared span over the narrower span, and over the shared
    span's middle frequency."""
    pairs = []
    for (b0, lo0, hi0), (b1, lo1, hi1) in zip(band_spans, band_spans[1:]):
        if b1 != b0 + 1:
            raise MeasureError("bands %d and %d are not adjacent" % (b0, b1))
        low, high = sorted(((lo0, hi0), (lo1, hi1)))
        shared = low[1] - high[0]
        narrower = min(hi0 - lo0, hi1 - lo1)
        if narrower <= 0:
            raise MeasureError("band %d or %d has no span" % (b0, b1))
        middle = (low[1] + high[0]) / 2
        pairs.append((b0, b1, shared / narrower, shared / middle))
    if not pairs:
        raise MeasureError("overlap needs two bands or more")
    return pairs


def worst(items, key, name):
    """The item whose key is least, with the name of what it was taken over."""
    items = list(items)
    if not items:
        raise MeasureError("no %s to take the worst of" % name)
    values = [key(item) for item in items]
    if any(v != v for v in values):
        raise MeasureError("a %s gave a non-number" % name)
    return items[values.index(min(values))]


def drift(by_temp):
    """Frequency change over temperature as a share of the middle temperature's frequency."""
    if len(by_temp) < 3 or any(f != f or f <= 0 for f in by_temp.values()):
        raise MeasureError("drift needs three positive frequencies")
    temps = sorted(by_temp)
    middle = by_temp[temps[len(temps) // 2]]
    return (max(by_temp.values()) - min(by_temp.values())) / middle


def bands_needed(span, d, low=398.0, high=800.0):
    """Bands that cover low to high when each step is the least span less 2 d + 1 %."""
    step = span - (2 * d + 0.01)
    if step <= 0:
        return math.inf
    return math.ceil(math.log(high / low) / math.log(1 + step) - 1e-9)


def supply_slope(supplies, values, at):
    """Change of a quantity per volt of supply, as a share of its value at the supply at: the
    least-squares line's slope over that line's value there."""
    n = len(supplies)
    if n < 3 or len(values) != n or any(x != x for x in list(supplies) + list(values)):
        raise MeasureError("a supply sweep needs three or more points in each column")
    if any(supplies[k] >= supplies[k + 1] for k in range(n - 1)):
        raise MeasureError("the supply sweep must rise")
    if not supplies[0] <= at <= supplies[-1]:
        raise MeasureError("%.3f V lies outside the supply sweep" % at)
    mean_x, mean_y = sum(supplies) / n, sum(values) / n
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(supplies, values)) / \
        sum((x - mean_x) ** 2 for x in supplies)
    level = mean_y + slope * (at - mean_x)
    if level <= 0:
        raise MeasureError("the swept quantity is %.3g at %.3f V; a positive value is needed" % (level, at))
    return slope / level


def final_value(times, values, tail, steady=1e-4):
    """Mean over the last tail seconds; it must hold within steady of itself there, so a run that
    is still moving at its end cannot give a final value."""
    if len(times) != len(values) or len(times) < 3 or any(v != v for v in values):
        raise MeasureError("a settling record needs matching columns of three samples or more")
    kept = [v for t, v in zip(times, values) if t >= times[-1] - tail]
    if len(kept) < 2:
        raise MeasureError("fewer than two samples in the last %.3g s" % tail)
    final = sum(kept) / len(kept)
    if final == 0 or max(abs(v - final) for v in kept) > steady * abs(final):
        raise MeasureError("still moving at the run's end: %.4g to %.4g over the last %.3g s"
                           % (min(kept), max(kept), tail))
    return final


def settling_time(times, values, start, final, share):
    """Time from start after which values stay within share of final."""
    if not times or times[-1] <= start:
        raise MeasureError("the record ends before its start at %.3g s" % start)
    outside = [t for t, v in zip(times, values) if t >= start and abs(v - final) > share * abs(final)]
    if not outside:
        return 0.0
    last = max(outside)
    if last >= times[-1]:
        raise MeasureError("not within %.3g %% of the final value at the record's end" % (share * 100))
    return last - start


def tail_time_constant(times, values, final, upper=2e-2, lower=1e-3):
    """Time constant of the exponential tail: the straight line through the log of the error share
    from where it last falls below upper to where it first falls below lower."""
    errors = [abs(v - final) / abs(final) for v in values]
    above = [k for k, e in enumerate(errors) if e > upper]
    first = above[-1] + 1 if above else 0
    below = [k for k in range(first, len(errors)) if errors[k] < lower]
    if not below:
        raise MeasureError("the error never falls below %.3g of the final value" % lower)
    points = [(times[k], math.log(errors[k])) for k in range(first, below[0] + 1) if errors[k] > 0]
    if len(points) < 3:
        raise MeasureError("fewer than three samples on the tail between %.3g and %.3g" % (upper, lower))
    n = len(points)
    mean_t, mean_y = sum(t for t, _ in points) / n, sum(y for _, y in points) / n
    slope = sum((t - mean_t) * (y - mean_y) for t, y in points) / sum((t - mean_t) ** 2 for t, _ in points)
    if slope >= 0:
        raise MeasureError("the error does not fall along the tail")
    return -1 / slope
