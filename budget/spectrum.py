#!/usr/bin/env python3
# Huespan spread spectrum of the fundamental

import argparse
import math
import sys

import numpy as np

F_REF = 50e6
RBW = 100e3
HALF_CYCLES = 794


def check_edges(edges, least=16):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) < least:
        raise ValueError(f"spectrum: need at least {least} edge times, got {edges.shape}")
    if not np.all(np.isfinite(edges)):
        raise ValueError("spectrum: edge times hold NaN or infinity")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("spectrum: edge times must rise strictly")
    return edges


def phase_samples(edges, sample_period=1 / F_REF, period=None, least_periods=4):
    """The clock's phase in cycles (edge n at phase n), sampled every sample_period from the
    first edge. With the modulation period given, the record is cut to a whole number of
    periods, so its lines fall on the transform's bins."""
    edges = check_edges(edges)
    if not (sample_period > 0 and math.isfinite(sample_period)):
        raise ValueError(f"spectrum: bad sample period {sample_period!r}")
    length = edges[-1] - edges[0]
    if period is not None:
        if not (period > 0 and math.isfinite(period)):
            raise ValueError(f"spectrum: bad modulation period {period!r}")
        periods = math.floor(length / period * (1 + 1e-12))
        if periods < least_periods:
            raise ValueError(f"spectrum: the edges hold {length / period:.2f} modulation periods, "
                             f"{least_periods} are needed")
        length = periods * period
    count = int(round(length / sample_period))
    if count < 16:
        raise ValueError("spectrum: fewer than 16 phase samples; lower the sample period")
    times = edges[0] + sample_period * np.arange(count)
    return times, np.interp(times, edges, np.arange(len(edges), dtype=float))


def rbw_weight(offset, rbw=RBW, shape="gauss"):
    """Power response of the resolution filter, -3 dB at +-rbw/2."""
    offset = np.asarray(offset, dtype=float)
    if shape == "gauss":
        return np.exp2(-(2 * offset / rbw) ** 2)
    if shape == "brick":
        return (np.abs(offset) <= rbw / 2).astype(float)
    raise ValueError(f"spectrum: unknown filter shape {shape!r}")


def lines(times, phase):
    """Line powers of the fundamental (a steady clock holds one line of power 1) and their
    frequencies, from the phase demodulated at the record's mean frequency."""
    step = times[1] - times[0]
    count = len(times)
    mean = (phase[-1] - phase[0] + (phase[-1] - phase[-2])) / (count * step)
    base = np.exp(2j * np.pi * (phase - phase[0] - mean * (times - times[0])))
    power = np.abs(np.fft.fft(base) / count) ** 2
    offset = np.fft.fftfreq(count, step)
    return mean + offset, power


def analyser(frequency, power, rbw=RBW, shape="gauss"):
    """Peak of the lines' power seen through the resolution filter, and where it lies: the
    filter is run over the evenly spaced lines, then the best point is refined on a grid of
    a hundredth of rbw around it."""
    order = np.argsort(frequency)
    frequency, power = frequency[order], power[order]
    spacing = frequency[1] - frequency[0]
    reach = int(math.ceil(3 * rbw / spacing))
    kernel = rbw_weight(spacing * np.arange(-reach, reach + 1), rbw, shape)
    level = np.convolve(power, kernel, mode="same")
    best = frequency[int(np.argmax(level))]

    near = np.abs(frequency - best) < 4 * rbw
    fine = np.linspace(best - spacing, best + spacing, 201)
    level = np.array([np.sum(power[near] * rbw_weight(frequency[near] - f, rbw, shape)) for f in fine])
    k = int(np.argmax(level))
    return float(level[k]), float(fine[k])


def peak_db(edges, rbw=RBW, shape="gauss", sample_period=1 / F_REF, period=None, least_periods=4):
    """Peak of the fundamental in the resolution bandwidth, dB against a steady clock, and
    its frequency."""
    times, phase = phase_samples(edges, sample_period, period, least_periods)
    level, where = analyser(*lines(times, phase), rbw, shape)
    return 10 * math.log10(level), where


def emi_reduction_db(edges_on, edges_off, rbw=RBW, shape="gauss", sample_period=1 / F_REF, period=None):
    """Spread off less spread on."""
    on, _ = peak_db(edges_on, rbw, shape, sample_period, period)
    off, _ = peak_db(edges_off, rbw, shape, sample_period, period, least_periods=1)
    return off - on


def triangle_edges(ratio=16, depth=0.005, half=HALF_CYCLES, periods=4, f_ref=F_REF, offset=0.0):
    """Output edge times of an ideal down-spread: ratio (1 - delta_k) in reference cycle k,
    delta a triangle 0 -> depth -> 0 over 2 half reference cycles; depth 0 gives a steady
    clock. offset adds to the ratio. Two reference cycles more than the periods asked for are
    made, so the edges span them in full."""
    k = np.arange(int(round(2 * half * periods)) + 2)
    position = k % (2 * half)
    delta = depth * np.where(position < half, position / half, (2 * half - position) / half)
    ratio_k = ratio * (1 - delta) + offset
    phase = np.concatenate([[0.0], np.cumsum(ratio_k)])
    cycles = np.arange(1, math.floor(phase[-1]))
    cycle = np.searchsorted(phase, cycles, side="right") - 1
    return (cycle + (cycles - phase[cycle]) / ratio_k[cycle]) / f_ref


def ideal_triangle_db(ratio=16, depth=0.005, rbw=RBW, shape="gauss", periods=4):
    period = 2 * HALF_CYCLES / F_REF
    return emi_reduction_db(triangle_edges(ratio, depth, periods=periods),
                            triangle_edges(ratio, 0.0, periods=periods), rbw, shape, period=period)


def read_edges(path):
    try:
        edges = np.loadtxt(path, ndmin=1)
    except ValueError as error:
        raise ValueError(f"spectrum: {path}: {error}") from None
    return check_edges(edges.ravel() if edges.ndim == 1 else edges[:, 0])


def main():
    parser = argparse.ArgumentParser(description="Peak of the fundamental in a 100 kHz RBW, spread on against off")
    parser.add_argument("--on", help="edge times with spread on, one a line (s)")
    parser.add_argument("--off", help="edge times with spread off")
    parser.add_argument("--period", type=float, default=2 * HALF_CYCLES / F_REF, help="modulation period (s)")
    args = parser.parse_args()

    print("spectrum: ideal 0.5 % down-spread triangle at 800 MHz, 4 modulation periods (model)", flush=True)
    print(f"ideal_triangle_db = {ideal_triangle_db():.2f}")
    print(f"ideal_triangle_brickwall_db = {ideal_triangle_db(shape='brick'):.2f}")
    if args.on or args.off:
        if not (args.on and args.off):
            sys.exit("spectrum: give both --on and --off")
        reduction = emi_reduction_db(read_edges(args.on), read_edges(args.off), period=args.period)
        print(f"emi_reduction_db = {reduction:.2f}")


if __name__ == "__main__":
    main()
