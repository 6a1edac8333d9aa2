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
noiseless run. The budget is made at 800 MHz (N = 16) and integrated from 10 kHz to 25 MHz.
Every deck runs at the 800 MHz lock point: the band and trim that the logic chose there, and
the vctrl where the model settled. Each source's phase-noise density at the output is found as
follows.

| source | how it is estimated | shaped by |
|---|---|---|
| pump | `.noise` of cp with both switches on, vctrl held at the lock point, the lock point's trim, the output current read through a noiseless CCVS | the pump conducts for the reset pulse plus half the static phase error each period, both from the pump sweep of the same run, so white noise is scaled by that duty and flicker by its square, then divided by Kpd^2 and multiplied by \|H\|^2 |
| bias, pump reference | the same with the bias block feeding icp_ref and ibn_ota, less the pump alone | as the pump |
| filter R | 4kTR at 27 C, seen at vctrl through C2 | Kvco^2 / f^2 and \|1 - G/(1 + L)\|^2 |
| ring starving bias | `.noise` of a weighted output, Kp v(vbp) + Kn v(vbn), with Kp and Kn the ring's gain in Hz per volt on each node; ring fed by a bench current equal to the bias block's | 1 / f^2, as R |
| bias, ring reference | the same with ibn from the bias block, less the ring alone | as R |
| ring stages | each stage's header, footer and latch header and footer: their current noise from `.noise` of a copy biased at the op's vbp and vbn in saturation, and the sensitivity of the ring's phase to charge at their drain node from 20 kicks of 2 fC in one transient | 8 stages, the sensitivity's mean for flicker and its rms for white noise, over f^2, then as R |
| supply | the ring's pushing at the lock point (DC, the bias's share included) times an assumed white 100 nV/rtHz on vdd | as R |

vbp drives the headers and vbn the footers, and a noise current in the starving bias moves
both nodes at once. The weighted output is a noiseless VCVS whose output is Kp v(vbp) +
Kn v(vbn), so one `.noise` run gives the ring's frequency noise with the two nodes'
correlation kept. Kp and Kn come from four short transient runs of the ring at the lock point
(`ring_offset.sp`), in which a source of +-20 mV moves the gates of every ring-side device on
one node (headers, latch headers and the bank's pull-ups on vbp, footers and latch footers on
vbn) while the bias devices that set the other node keep theirs. Kp is negative, since a
higher vbp starves the headers, and Kn is positive. The budget stops if either sign is wrong.

Assumptions, stated once:

- The supply noise density (100 nV/rtHz, white) is assumed, not measured. The supply term
  scales with it.
- The reference's noise is not in the figure. It is given beside it for an assumed flat floor
  of -150 dBc/Hz at 50 MHz, multiplied by |H|^2.
- The stage devices' noise is taken at their conducting bias over the whole cycle, which
  overstates it. The switching transistors' own noise is left out.
- Noise folded down from multiples of the reference frequency is left out.
- The ring decks hold vctrl with a source and load each phase with one divider input stage and
  5 fF, as the ring bench does.
- The PFD, divider and interpolator are not in the budget.

The decks are `budget/decks/pump_noise.sp`, `ring_noise.sp`, `ring_offset.sp` and
`ring_isf.sp`. `noise.py` writes each into its own run folder with the corner header
(signoff's `$SIGNOFF_HEADER` when it is set, otherwise the kit's tt corner loaded the same
way), the present netlists from `build/` and a `point.spice` of the lock point. The offset runs
go first, since the ring's `.noise` deck takes their gains. The `.noise` decks use the default
solver, because KLU breaks `.noise`. Every deck runs with trap and one thread. The kick runs
take several minutes each. The budget prints a short hash of each netlist and stops when the
run folders hold two versions of a block, so that no figure mixes runs of an old and a new
netlist.

The model bench runs the budget at tt: after the blocks are measured it locks at 800 MHz first,
starts the noise decks at that point on three runs, and locks the other ratios beside them. The
loop is the one fitted at that lock point, with the bench's own Kvco, and the pushing is measured
there too: two ring runs at the lock point's band and vctrl with vdd moved by +/- 50 mV. You can also
run the budget alone at a lock point you give. It then takes Kvco and the pushing from four
more offset runs and uses the typical loop of the section above with that Kvco:

```
python3 budget/noise.py --workdir /tmp/budget-noise --band 13 --trim 3 --vctrl 0.860 --reset-ps 153 --error-ps -14.1
python3 budget/noise.py --workdir /tmp/budget-noise --band 13 --trim 3 --vctrl 0.860 --reset-ps 153 --error-ps -14.1 --reuse
```

### Results at tt

Every figure below is an estimate from the schematic's `.noise`, offset and kick runs through the
loop model, made by the model bench at tt in the CI run of commit 446485e (schematic). The bench locked 800 MHz in band 13
with trim 3 at vctrl 0.853 V and measured a reset pulse of 153 ps and a static phase error of
-14.2 ps, so the pump conducts for 0.80 % of each period. The loop is the one fitted at that lock
point (Kvco 505.5 MHz/V, -3 dB 2.095 MHz, peaking 0.95 dB). The offset runs gave -1114.7 MHz/V
on vbp and +1198.0 MHz/V on vbn. The pushing at the lock point, from two ring runs of the same
bench at band 13 and 0.853 V with vdd at 1.75 and 1.85 V, is 251 MHz/V, against 301 MHz/V at
band 13 and vmid, which the same bench prints for the model's own parameter.

| source | rms jitter, 10 kHz to 25 MHz | share of the total power |
|---|---:|---:|
| ring starving bias | 5.51 ps | 36.1 % |
| supply, assumed 100 nV/rtHz | 5.40 ps | 34.7 % |
| ring stages (kicks and device noise) | 3.62 ps | 15.6 % |
| bias block, ring reference | 3.04 ps | 11.0 % |
| filter R | 1.43 ps | 2.4 % |
| pump | 0.49 ps | 0.3 % |
| bias block, pump reference | 0.01 ps | 0.0 % |
| total (rss) | 9.18 ps | |

![phase noise by source](phase_noise.png)

The plot shows each source's phase noise and the total at the output. It is drawn by
`scripts/plot_phase_noise.py` from `noise/phase_noise.txt`, which the model bench writes in its
run folder (each source's density against offset, with the run's lock point, loop and jitter
figures above it), and the script stops if the densities do not give the jitter that the run
printed:

```
python3 scripts/plot_phase_noise.py build/runs/model_tt doc/phase_noise.png
```

The ring's bias no longer dominates on its own. Its fixed part reaches the ring through a
low-pass of about 100 kHz and degenerated mirrors, and its diodes are four and eight units of the
former ones, so what is left is mostly the diodes' and the V-to-I's own flicker near the loop's
bandwidth. The assumed supply noise is as large. It scales with the density assumed and with the
pushing, which is a DC figure and holds the bias's share: the ring's starving current moves about
8 %/V with vdd at vctrl = vdd / 2 (vco document, Supply and start-up).

The pump bench's spur figure assumes a quiet supply. With the pushing at the lock point, a
ripple of 1 mV peak at 50 MHz on vdd would give a spur of about -52 dBc, and the specification's
-35 dBc would be reached at about 7.0 mV peak (20 log10 of P A / (2 f_ref), P the pushing and A
the ripple).

The other figures of the same run:

| figure | value |
|---|---:|
| least and greatest -3 dB bandwidth over the lock points | 1.636 and 2.267 MHz |
| greatest peaking | 1.142 dB |
| EMI reduction, 0.5 % down-spread at 800 MHz (ideal triangle 13.80 dB) | 13.84 dB |
| lock points judged, of 65; cal_err raised | 65; none |
| the logic's scenarios around the fit: run, failed checks | 15, 0 |
| bench time, beside the rest of CI on the machine | 9.5 minutes, 36.2 core-minutes |

The budget run alone at the lock point of the tree before the bias was changed (band 13,
trim 3, vctrl 0.860 V, reset pulse 153 ps, static phase error -14.1 ps) shows what the method
alone changes on that circuit. Both rows use the typical loop of the Loop section at N 16 with
trim 3's 26 uA and the Kvco of that run's own offset runs, not a loop fitted at a lock point, so
they compare the two methods with each other and not with the model bench's figures above. The
first row is the former method (`noise.py` of commit c1ac29d run without its kick decks), with
the stages' 3.16 ps of the second row added:

| method, same circuit, typical loop | ring starving bias | bias, ring reference | supply | total |
|---|---:|---:|---:|---:|
| whole Kvco on vbn, decks at band 13, 0.9 V, trim 11 | 33.11 ps | 18.67 ps | 9.30 ps | 39.29 ps |
| weighted vbp and vbn at the lock point | 24.77 ps | 17.28 ps | 8.37 ps | 31.53 ps |

## Tests

```
python3 -m unittest discover -s tests/budget -v
```

The tests need NumPy, ngspice and, for the deck tests, `build/vco.spice`. They check each
measurement against a known answer: the filter's zero and pole, a first-order loop's
bandwidth, the closed form of the sampled loop gain against its alias sum and against a
time-domain run, both orders of every worst-case pick, the ideal triangle's 13.8 and 12.95 dB,
a steady and a moved clock, the jitter of a flat and a 1/f^2 density, kick steps and places from
synthetic edges, the weighted output of one resistor's noise seen on two nodes (gains 2 and 1
give 1.5 times its density, 1 and 2 give none, so a sum of squares or swapped gains fail), node
gains from synthetic rings with both signs and a swapped pair, the lock point's bits and duty,
the offset probes on the ring-side gates alone, and bad or missing inputs, which must raise.
