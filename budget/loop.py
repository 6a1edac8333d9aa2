# Huespan loop transfer

import math
from dataclasses import dataclass

import numpy as np

F_REF = 50e6


@dataclass
class Loop:
    """One lock point. icp is the pump's gain times 2 pi (A), so a pump gain measured by a
    phase-offset sweep in A/rad is given as pump_gain and overrides it. delay is the path
    from the ring's edge to fb (s)."""

    icp: float
    r: float
    c1: float
    c2: float
    kvco: float
    n: float
    delay: float
    t_ref: float = 1 / F_REF
    pump_gain: float = None
    sampling: str = "impulse"

    def __post_init__(self):
        for name in ("icp", "r", "c1", "c2", "kvco", "n", "t_ref"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ValueError(f"loop: {name} must be a positive number, got {value!r}")
        if not isinstance(self.delay, (int, float)) or not math.isfinite(self.delay) or self.delay < 0:
            raise ValueError(f"loop: delay must be a number >= 0, got {self.delay!r}")
        if self.pump_gain is not None and not (math.isfinite(self.pump_gain) and self.pump_gain > 0):
            raise ValueError(f"loop: pump_gain must be a positive number, got {self.pump_gain!r}")
        if self.sampling not in ("impulse", "hold", "none"):
            raise ValueError(f"loop: sampling must be impulse, hold or none, got {self.sampling!r}")

    @property
    def detector_gain(self):
        return self.pump_gain if self.pump_gain is not None else self.icp / (2 * math.pi)


def filter_impedance(f, r, c1, c2):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def filter_zero_pole(r, c1, c2):
    """The impedance's zero and pole in Hz."""
    return 1 / (2 * math.pi * r * c1), (c1 + c2) / (2 * math.pi * r * c1 * c2)


def forward(loop, f):
    """Continuous loop gain Kpd Z(s) 2 pi Kvco / s / N exp(-s td), without the sampling."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    z = filter_impedance(f, loop.r, loop.c1, loop.c2)
    return loop.detector_gain * z * 2 * np.pi * loop.kvco / s / loop.n * np.exp(-s * loop.delay)


def open_loop(loop, f):
    """Loop gain as the phase detector sees it.

    The pump's charge arrives as a pulse a few hundred ps wide once a reference period, so the
    detector is an impulse sampler: the loop gain is T sum_k h(kT) z^-k, the impulse-invariant
    transform of the forward path, which equals sum_m G(s + j m 2 pi f_ref). The forward path's
    impulse response is A ((t - td) + (a - b)(1 - exp(-(t - td)/b))) after td, so the sum has a
    closed form. "hold" is the zero-order-hold approximation (a delay of T/2 and a sinc), "none"
    the continuous loop."""
    f = np.asarray(f, dtype=float)
    s = 2j * np.pi * f
    t = loop.t_ref
    if loop.sampling == "none":
        return forward(loop, f)
    if loop.sampling == "hold":
        return forward(loop, f) * (1 - np.exp(-s * t)) / (s * t)

    # sum the impulse response from the first sample after the delay
    gain = loop.detector_gain * 2 * np.pi * loop.kvco / (loop.n * (loop.c1 + loop.c2))
    a = loop.r * loop.c1
    b = loop.r * loop.c1 * loop.c2 / (loop.c1 + loop.c2)
    k0 = math.floor(loop.delay / t) + 1
    first = k0 * t - loop.delay
    y = np.exp(-s * t)
    yk = y ** k0
    ramp = yk * (first / (1 - y) + t * y / (1 - y) ** 2)
    step = yk / (1 - y)
    tail = math.exp(-first / b) * yk / (1 - math.exp(-t / b) * y)
    return t * gain * (ramp + (a - b) * (step - tail))


def closed_loop(loop, f):
    """H = N G / (1 + G) from the reference's phase to the ring's phase."""
    return loop.n * forward(loop, f) / (1 + open_loop(loop, f))


def ring_transfer(loop, f):
    """From the ring's own phase noise to its output phase, 1 / (1 + G) in the continuous
    limit; noise folded from multiples of f_ref is left out."""
    g = open_loop(loop, f)
    return (1 + g - forward(loop, f)) / (1 + g)


def _grid(loop, points=4000):
    return np.logspace(3, math.log10(0.49 / loop.t_ref), points)


def _refine(func, low, high, steps=60):
    """Bisection for the sign change of func between low and high (log scale)."""
    f_low = func(low)
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if (func(middle) > 0) == (f_low > 0):
            low, f_low = middle, func(middle)
        else:
            high = middle
    return math.sqrt(low * high)


def crossover(loop):
    """Lowest frequency where |G| falls through 1."""
    f = _grid(loop)
    magnitude = np.abs(open_loop(loop, f))
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError("loop: |G| does not cross 1 below f_ref/2")
    k = below[0]
    return _refine(lambda x: abs(open_loop(loop, x)) - 1, f[k - 1], f[k])


def phase_margin(loop):
    """180 degrees plus the phase of G at the crossover, in degrees."""
    phase = np.angle(open_loop(loop, crossover(loop)), deg=True)
    return float(180 + phase) if phase <= 0 else float(phase - 180)


def peaking_db(loop):
    """Peak of |H/N| in dB (0 when H never rises above its DC value)."""
    f = _grid(loop, 20000)
    gain = np.abs(closed_loop(loop, f)) / loop.n
    k = int(np.argmax(gain))
    if 0 < k < len(f) - 1:
        fine = np.logspace(math.log10(f[k - 1]), math.log10(f[k + 1]), 201)
        gain_peak = float(np.max(np.abs(closed_loop(loop, fine)) / loop.n))
    else:
        gain_peak = float(gain[k])
    return max(0.0, 20 * math.log10(gain_peak))


def bandwidth(loop):
    """-3 dB frequency of |H/N| (first fall below 1/sqrt 2 after its peak)."""
    f = _grid(loop)
    gain = np.abs(closed_loop(loop, f)) / loop.n
    peak = int(np.argmax(gain))
    below = np.nonzero(gain[peak:] < 1 / math.sqrt(2))[0]
    if len(below) == 0:
        raise ValueError("loop: |H/N| does not fall 3 dB below f_ref/2")
    k = peak + below[0]
    return _refine(lambda x: abs(closed_loop(loop, x)) / loop.n - 1 / math.sqrt(2), f[k - 1], f[k])


def figures(loop):
    return {
        "crossover_hz": crossover(loop),
        "phase_margin_deg": phase_margin(loop),
        "bandwidth_hz": bandwidth(loop),
        "peaking_db": peaking_db(loop),
    }


def worst(loops):
    """Least and greatest bandwidth and greatest peaking over lock points, with the index of
    the lock point that gave each."""
    loops = list(loops)
    if not loops:
        raise ValueError("loop: no lock points")
    found = [figures(loop) for loop in loops]
    widths = [x["bandwidth_hz"] for x in found]
    peaks = [x["peaking_db"] for x in found]
    low, high, top = int(np.argmin(widths)), int(np.argmax(widths)), int(np.argmax(peaks))
    return {
        "bw_min_hz": widths[low], "bw_min_at": low,
        "bw_max_hz": widths[high], "bw_max_at": high,
        "peaking_max_db": peaks[top], "peaking_max_at": top,
    }


# typical lock point: 798.05 MHz, trim 11, measured path delay
TYPICAL = dict(icp=42e-6, r=12e3, c1=55e-12, c2=1.1e-12, kvco=287.4e6, n=15 + 246 / 256, delay=2.90e-9)


def main():
    print("loop: typical lock point, 798.05 MHz, N 15.96, schematic figures for Kvco and delay")
    for sampling in ("impulse", "hold", "none"):
        found = figures(Loop(**TYPICAL, sampling=sampling))
        print(f"sampling = {sampling}")
        print(f"crossover_mhz = {found['crossover_hz'] / 1e6:.3f}")
        print(f"phase_margin_deg = {found['phase_margin_deg']:.2f}")
        print(f"bw_mhz = {found['bandwidth_hz'] / 1e6:.3f}")
        print(f"peaking_db = {found['peaking_db']:.3f}")


if __name__ == "__main__":
    main()
