# Loop, spectrum and jitter budget

Three short Python modules in `budget/` turn block measurements into the loop's figures, the
spread spectrum's peak and the jitter estimate. They need only NumPy. `loop.py` holds the
linear loop, `spectrum.py` the spectrum of the fundamental from a list of edge times, and
`noise.py` the noise decks and the budget that shapes each source by the loop.

## Loop

The filter's impedance is

    Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))

and the forward path from phase error to the ring's phase is

    G(s) = Kpd Z(s) 2 pi Kvco / s / N exp(-s td)

with Kpd = Icp / (2 pi), or the pump gain in A/rad that a phase-offset sweep of pfd and cp
measures, and td the path delay from the ring's edge to fb.

The pump's charge arrives as a pulse of a few hundred picoseconds once in each 20 ns reference
period, so the phase detector is modelled as an impulse sampler. The loop gain the detector
sees is then the impulse-invariant transform of G, which equals the sum of G(s + j m 2 pi f_ref)
over every alias m. `loop.py` evaluates it in closed form from the forward path's impulse
response. The closed loop from the reference's phase to the ring's phase is H = N G / (1 + L),
with L that sampled loop gain. A zero-order hold, which adds a delay of half a reference period,
describes a detector that holds its output for the whole period. It overstates the lag of this
loop, which a unit test confirms by running the charge packets through the filter in time
(within 2 % of the impulse model at 0.5, 2 and 3 MHz, against 7 % high for the hold at 2 MHz).

`loop.figures()` gives the crossover of |L|, the phase margin, the -3 dB frequency of |H/N| and
its peaking. `loop.worst()` gives the least and greatest bandwidth and the greatest peaking
over a list of lock points, with the index of each.

The typical lock point (798.05 MHz, N 15.96, trim 11) uses Icp 42 uA, R 12 kOhm, C1 55 pF,
C2 1.1 pF, Kvco 287.4 MHz/V and a path delay of 2.90 ns. Kvco and the delay come from the loop
bench's band-search and calibration runs at tt (schematic) as its last CI run recorded them,
before the ring's V-to-I was changed. The trim holds Icp*Kvco, so the loop's figures move with
Kvco only through the trim's steps of 2 uA (about 5 %). The pump gain measured by a deck of
the PFD and pump at trim 11 (since removed) at tt, from the charge at +-500 ps of phase offset,
is 42.3 uA / (2 pi), within 1 % of Icp.

| sampling model | crossover | phase margin | -3 dB bandwidth | peaking |
|---|---:|---:|---:|---:|
| impulse sampler (the model used) | 1.43 MHz | 71.9 deg | 1.93 MHz | 1.01 dB |
| zero-order hold (T/2 + 2.90 ns) | 1.43 MHz | 67.2 deg | 2.16 MHz | 1.09 dB |
| continuous, 2.90 ns delay only | 1.43 MHz | 72.3 deg | 1.91 MHz | 1.02 dB |

The hold row reproduces the architecture's budget (1.4 MHz, 67 deg, 2.1 MHz, 1.1 dB with
14 ns of sampling and delay) to within 3 %. With the impulse model the bandwidth is 8 % lower
and the peaking 0.08 dB lower, both inside the budget of 1.6 to 2.7 MHz and 1.4 dB. Run
`python3 budget/loop.py` to print the three rows.

## Spread spectrum

`spectrum.py` takes the output's rising-edge times, at least four modulation periods of them.
Edge n is at phase n cycles, and the phase is sampled once a reference cycle by linear
interpolation between edges, which keeps four periods at 800 MHz (about 640,000 edges) to
6,352 samples. A unit test shows that sampling at every output period gives the same figure
within 0.01 dB. The record is cut to a whole number of modulation periods (1,588 reference
cycles) and demodulated at its mean frequency, so that its lines fall on the transform's bins.
The line powers are then summed through the resolution filter, a Gaussian whose power response
is -3 dB at +-50 kHz. This is the rms-averaged analyser reading with a 100 kHz RBW that "A
32-Step Phase-Compensated Spread-Spectrum RF-PLL With 19.44-dB EMI Reduction and 10-fs Extra
RMS Jitter" (section IV) uses. A steady clock reads 0 dB. `emi_reduction_db()` is the peak
with spread off less the peak with spread on.

| case (model, ideal edges) | figure |
|---|---:|
| ideal 0.5 % down-spread triangle, 800 MHz, Gaussian 100 kHz RBW | 13.80 dB |
| the same, brick-wall 100 kHz RBW | 12.95 dB |
| steady clock, and one moved by 50 kHz | 0.00 dB, peak moved by 50 kHz |

Run `python3 budget/spectrum.py` for the ideal triangle, or add `--on ON.txt --off OFF.txt`
(edge times in seconds, one a line) for a model's edges.

## Jitter

Every jitter figure here is an estimate from simulated sensitivities and device noise.
ngspice's devices are silent in a transient, so nothing is taken from the jitter of a
noiseless run. The budget is made at 800 MHz (N = 16) with the loop above and integrated from
10 kHz to 25 MHz. Each source's phase-noise density at the output is found as follows.

| source | how it is estimated | shaped by |
|---|---|---|
| pump | `.noise` of cp with both switches on, vctrl held at the lock point (0.944 V), trim 11, the output current read through a noiseless CCVS | the pump is on for the reset pulse (242 ps) plus half the static phase error (92 ps) each period, so white noise is scaled by that duty and flicker by its square, then divided by Kpd^2 and multiplied by \|H\|^2 |
| bias, pump reference | the same with the bias block feeding icp_ref and ibn_ota, less the pump alone | as the pump |
| filter R | 4kTR at 27 C, seen at vctrl through C2 | Kvco^2 / f^2 and \|1 - G/(1 + L)\|^2 |
| ring starving bias | `.noise` at the ring's bias nodes (ring with a bench 20 uA on ibn), referred to vctrl by the low-frequency gain from vctrl to that node. vbn sees every device of the starving bias and gives the figure; vbp misses the nmos copy and gives a lower bound | Kvco^2 / f^2, as R |
| bias, ring reference | the same with ibn from the bias block, less the ring alone | as R |
| ring stages | each stage's header, footer and latch header and footer: their current noise from `.noise` of a copy biased at the op's vbp and vbn in saturation, and the sensitivity of the ring's phase to charge at their drain node from 30 kicks of 2 fC in one transient | 8 stages, the sensitivity's mean for flicker and its rms for white noise, over f^2, then as R |
| supply | the ring's pushing, measured by the gain runs below, times an assumed white 100 nV/rtHz on vdd | as R |

Assumptions, stated once:

- The supply noise density (100 nV/rtHz, white) is assumed, not measured. The supply term
  scales with it.
- The reference's noise is not in the figure. It is given beside it for an assumed flat floor
  of -150 dBc/Hz at 50 MHz, multiplied by |H|^2.
- The stage devices' noise is taken at their conducting bias over the whole cycle, which
  overstates it. The switching transistors' own noise is left out.
- Noise folded down from multiples of the reference frequency is left out.
- The ring decks hold vctrl at 0.9 V in band 13 and load each phase with one divider input
  stage and 5 fF, as the ring bench does. Kvco and the pushing for the ring's terms come from
  four short runs of the same ring (`ring_gain.sp`) at vctrl 0.85 and 0.95 V and at vdd 1.75 and
  1.85 V, the bias block included. The loop itself stays at the typical lock point, whose
  Icp*Kvco the trim holds.
- The PFD, divider and interpolator are not in the budget.

The decks are `budget/decks/pump_noise.sp`, `ring_noise.sp`, `ring_gain.sp` and
`ring_isf.sp`. `noise.py` writes each into its own run folder with the corner header
(signoff's `$SIGNOFF_HEADER` when it is set, otherwise the kit's tt corner loaded the same way)
and the present netlists from `build/`. The `.noise` decks use the default solver, because KLU breaks `.noise`. Every deck
runs with trap and one thread, two at a time. The kick runs take about 9 minutes each. The
budget prints a short hash of each netlist and stops when the run folders hold two versions of
a block, so that no figure mixes runs of an old and a new netlist.

```
python3 budget/noise.py --workdir /tmp/budget-noise            # every run, then the budget
python3 budget/noise.py --workdir /tmp/budget-noise --reuse    # the budget from those runs
```

### Results at tt

Every figure below is an estimate from the schematic's `.noise` and kick runs through the loop
model, made in `/tmp/budget-python/noise2` by `budget/noise.py` (the pump, ring and kick runs, then the
four gain runs, then `--reuse` for the budget) with the tt corner and the netlists of bias, cp and vco whose hashes
it prints (64892b8cad, 2afa9ef4d8, 4d8d95d563). In those runs the ring gave 815.6 MHz at
vctrl 0.9 V in band 13, Kvco 460.2 MHz/V and a pushing of 407.5 MHz/V. The loop is the typical
lock point at N = 16 (1.94 MHz, 1.01 dB with the pump gain of the phase-offset sweep).

| source | rms jitter, 10 kHz to 25 MHz |
|---|---:|
| ring starving bias (vbn; through vbp, the lower bound, 19.4 ps) | 32.4 ps |
| bias block, ring reference (through vbp 17.1 ps) | 18.3 ps |
| supply, assumed 100 nV/rtHz | 9.0 ps |
| ring stages (kicks and device noise) | 3.0 ps |
| filter R | 1.4 ps |
| pump | 0.5 ps |
| bias block, pump reference | 0.02 ps |
| total (rss) | 38.4 ps |
| reference, assumed -150 dBc/Hz floor, not in the total | 0.24 ps |

The sum is L(f) = -81.6 dBc/Hz at 100 kHz, -81.3 dBc/Hz at 1 MHz and -102.9 dBc/Hz at 10 MHz.
The estimate is over the specification's limit of 15 ps. The ring's starving current is the
cause: vctrl drives only part of it, and the rest comes through small diodes and mirrors (the
nmos copy XMND, the ibn diode XMNB and its copy XMNI, and the bias block's beta multiplier)
whose flicker noise moves the ring's frequency directly. A one-off `.noise` run with the
per-device summary puts half of the noise power on vbn at 1 MHz in the nmos copy's flicker.
Larger gate areas for those devices, or a low-pass filter on the fixed part of the starving
current, are the candidate fixes. The kick runs show that the stages themselves add only 3 ps.

## Tests

```
python3 -m unittest discover -s tests/budget -v
```

The tests need NumPy and, for the deck tests, `build/vco.spice`. They check each measurement
against a known answer: the filter's zero and pole, a first-order loop's bandwidth, the closed
form of the sampled loop gain against its alias sum and against a time-domain run, both orders
of every worst-case pick, the ideal triangle's 13.8 and 12.95 dB, a steady and a moved clock,
the jitter of a flat and a 1/f^2 density, kick steps and places from synthetic edges, and bad
or missing inputs, which must raise.
