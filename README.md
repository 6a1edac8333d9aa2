# Huespan

Huespan is a spread-spectrum clock generator for the 400 to 800 MHz transmit clock of a SKY130
serial link, at 1.8 V ±5 % from −40 to 125 °C, from a 50 MHz reference. It is a charge-pump PLL
around a four-stage pseudo-differential ring that gives eight phases. Its fractional divider needs
no delta-sigma modulator: a TSPC counter divides by 7 to 16, an eight-phase register retimes the
count with the ring's phases, and an 8:2 phase selector and a 32-slice resistor interpolator
rotate the feedback edge in steps of 1/256 of the ring's period. The frequency word, its phase
accumulator and the decoder to the selector and interpolator codes are SystemVerilog clocked by
the reference. The scheme follows "A 32-Step Phase-Compensated Spread-Spectrum RF-PLL With
19.44-dB EMI Reduction and 10-fs Extra RMS Jitter", section III, ported to a 130 nm ring.

```
 ref 50 MHz ─►┌─────┐ up/dn ┌────┐ vctrl  ┌──────────────────┐ ph0..ph7 ┌──────────────────────┐
 fb ─────────►│ pfd ├──────►│ cp ├──┬───►│ vco: 4-stage ring ├─────────►│ div: TSPC count M     │
              └─────┘       └─▲──┘ ┌┴──┐ │ 16 bands          │          │ + eight-phase register│
                    trim[4:0] │    │lpf│ └───┬──────────────┘          └───┬───────────┬───────┘
 bias: beta multiplier, V/R pump reference, taps                            │ q         │ d0..d7
                                      ph0 ┌──▼───┐                 ┌────────▼──┐  ┌─────▼──────┐
                                          │ obuf ├─► clk_out       │ creg (q↑) ├─►│ psel 8:2   │
                                          └──────┘   100 fF        └─────▲─────┘  └─────┬──────┘
 logic (SystemVerilog, ref clock): frequency word,  sel, tsel, w ────────┘        ae,ao ┌▼──────────┐
 phase accumulator, decoder, presets;  m, ms ─► div (taken at its reload)               │ pi 32 +   ├─► fb
                                                                                         │ inverter  │
                                                                                         └───────────┘
```

## Results

Every figure names the run that made it and whether it comes from the transistor schematic or
from a model. Only `signoff run` signs a figure off. The previous landing's CI run on a clean
clone ended green in 66 minutes; the figures below come from runs under `signoff sim` on this
landing's netlists, one bench at one corner, until this landing's CI run replaces them.

| figure | result | limit | run | source |
|---|---|---|---|---|
| range over the pump's window (`range_low`, `range_high`) | tt 247.5 to 1211.4 MHz, ss_hot 182.4 to 922.9, ff_cold 338.2 to 1572.1 | 400 and 800 MHz | osc bench, each corner | schematic transistors, ring loaded as in the core |
| least overlap of adjacent bands (`band_overlap`) | tt 73.4 %, ss_hot 58.6 %, ff_cold 83.3 % | 10 % | osc bench | schematic transistors |
| ring drift over -40 to 125 C, pushing | d 4.1 %, 7.6 %, 3.8 %; 365, 487, 324 MHz/V | d 3 % (DR-29) | osc bench | schematic transistors |
| reference spur (`ref_spur`) | tt -72.4 dBc, ss_hot -74.6, ff_cold -71.6 (quiet supply) | -35 dBc | pump bench | schematic transistors, Kvco measured at the lock point |
| Icp*R | tt 0.498 V, ss_hot 0.475 V, ff_cold 0.523 V | | pump bench | schematic transistors |
| lock at tt (`lock_tt`) | 1 | 1 | loop bench, two-run form | settling run and transistor run |
| static phase error (mean of the last 16 cycles) | tt -53.7 ps, ss_hot +57.9 ps | within 100 ps | loop bench, transistor run | schematic transistors, every block |
| power at 798 MHz, tt | 4.79 mW | 16 mW | loop bench, transistor run | schematic transistors, buffer and 100 fF included |
| fb period against W*T, worst of the last 16 | tt 1.32, ss_hot 1.36 steps | 4 steps | loop bench, transistor run | schematic transistors |
| settling from fb 1.5 ns late, 150 cycles | tt 3.9 ps, ss_hot -0.3 ps | 5 % of the step, 250 ps | loop bench, settling run | transistor bias, PFD, pump, filter and buffer; behavioural ring, divider path fitted at the corner |
| model against the settling run (`model_agreement`) | tt 12.8 %, ss_hot 15.8 % | 20 % | loop bench, model step | real-number model fitted at the corner |
| logic outputs unknown after reset | 0 | 0 | logic bench (Icarus) | RTL |
| failed checks around the model, scenarios | 0; 2 (cold start to lock, spread for four periods) | 0; 6 | logic bench (Verilator, typical parameters) | RTL and real-number model |
| filter preset settling to 1 mV, leakage at ss_hot | 24 to 47 us; 0.11 nA | | lpf bench, three corners | schematic transistors |
| summing-node memory, M = 7 against 8 at 400 MHz, ss_hot | 0.18 ps | 1 ps (DR-31) | `benches/interp/pchg_memory.sp` | schematic transistors |
| interpolator INL at tt, no mismatch | 400 MHz 0.54, 800 MHz 1.42 steps | 2 steps at ss_hot, mismatch, extracted | `make interp-tt` | schematic transistors |
| loop bandwidth, peaking at the typical lock point | 1.93 MHz, 1.01 dB | 1.5 to 3 MHz, 2 dB | `budget/loop.py` | recorded figures of the first ring (Kvco 287 MHz/V) |
| jitter 10 kHz to 25 MHz at 800 MHz, tt | 38.4 ps (estimate) | 15 ps | `budget/noise.py` | schematic `.noise` and charge kicks through the loop |
| ideal triangle's reduction | 13.80 dB | 12 dB | `budget/spectrum.py` | 0.5 % triangle, Gaussian 100 kHz RBW |

The rows of the specification that are not met yet, and the parts not built yet, are listed
with their reasons in `signoff/pending`, which CI prints.

## Set-up and runs

You need the SKY130 kit under `PDK_ROOT` (sky130A), ngspice 45 with its XSPICE code models and
d_cosim shims (`ivlng`), xschem, Icarus Verilog, Verilator, Yosys (with `read_slang`), Python 3
with NumPy (and matplotlib for the plots), and `signoff`, the project's sign-off tool. `make`
stops with a message when `PDK_ROOT`, ngspice, xschem, Verilator, Yosys or Icarus is missing.

```
make            # netlist the ten schematics, build the logic for d_cosim and the model's step run
make test       # the logic's, model's and benches' own tests, then signoff run on every configuration
```

`make test` is what CI (`.ci/run`) runs after installing what is missing. `signoff run` prints a
verdict as its last line: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is listed in `signoff/pending`.

| target | what it runs |
|---|---|
| `make test-logic` | the logic's Icarus testbenches (loop-run logic, sequencer, spread, registers), Verilator lint and a Yosys synthesis |
| `make test-model` | the real-number model's known answers, its step and lock runs, the model bench's testbench, and the logic's scenarios around the model (Verilator) |
| `make test-benches` | the short tests of the benches' measurement code and of `budget/` |
| `make logic-figures` | the logic bench's figures (reset unknowns; failures and scenarios around the model) |
| `make interp-tt` | the selector and interpolator over all 256 codes at tt, schematic (about 40 minutes) |

While designing, run one bench at one corner:

```
signoff sim signoff/huespan.toml loop --corner tt
signoff sim signoff/huespan.toml model --corner tt                # blocks measured, model fitted and run
python3 benches/loop/loop.py --corner tt --workdir build/loop     # the same run, outside signoff
python3 benches/op/op.py --workdir build/op                       # every block's operating point, three corners
```

## Loop run time and size (DR-12)

The core holds 2,222 kit devices (transistors, res_high_po and cap_mim_m3_1) in its blocks,
placed as in `spice/huespan_core.sp`, and the loop-run logic runs in Icarus beside it. On
transistors alone, one reference cycle takes about 1 minute of one ngspice thread at tt with
KLU at trtol 7 and nearly 3 minutes at ff_cold, so the specification's full run of 3 open and
40 closed cycles would take about 45 minutes at tt and over 2 hours at ff_cold, over the
30 minutes that allow it. The loop bench therefore uses the
specification's two-run form. Every transient deck of the bench runs with KLU at trtol 7 (DR-27):
XSPICE lowers trtol to 1 unless the start-up file sets `xtrtol`, which `[spice] init` in
`signoff/huespan.toml` does, and the bench stops when a log shows another trtol. The transistor
decks use a largest step of 21 ps and the decks with behavioural stand-ins 25 ps (see the design
notes). The bench keeps two ngspice runs going at most.

1. Band search. Ring decks with the bias, the idle pump, the divider and the buffer loads
   attached, two at a time, find the band whose frequency at vmid is nearest 798.05 MHz and the
   ring's gain there.
2. Calibration. An open-loop run of the whole core, with the transistor run's own reference
   edges and solver settings, measures the ring over 100 to 140 ns and moves the lock point by
   the difference at the measured gain. Its fb and q edges, scaled to the moved lock point, time
   the transistor run; a second open-loop run half a reference period later serves only when no
   safe shift is found. Beside it a short stand-in run measures the stand-in path's own delay,
   a phase-offset sweep of the PFD and pump with vctrl held gives the pump's gain, and an AC run
   of the filter with the idle pump gives R, C1 and C2 for the model.
3. A settling run and a transistor run, side by side. The settling run has the bias, PFD, pump,
   filter and output buffer as transistors; the ring behavioural, linear through 798.05 MHz at
   the lock point with the ring deck's gain; the divider of XSPICE gates and the code register,
   selector and interpolator behavioural, at the corner's levels, with a delay line fitted so
   that the path from the ring's edge to fb equals the transistors' (`benches/loop/standins.sp`).
   It starts with fb 1.5 ns late and runs 150 closed-loop cycles, long enough for the filter's
   R*C1 tail. The filter's three preset inverters are left out of this run, their pfet gates
   tied to vdd as the inverters hold them (the deck stopped at its first time point with them).
   The transistor run has every block as transistors, the pump trim that holds Icp*Kvco at the
   value of the first ring's typical lock point (3 at tt, 8 at ss_hot with the second ring),
   vctrl and C1 at the lock point, and 20 closed-loop cycles. Its reference is timed for fb
   50 ps late at the first cycle; since the timing is scaled from the calibration run, fb starts
   at 19 ps at tt and -41 ps at ss_hot.
4. The model. The real-number model, with the pump's gain, the filter, the settling run's ring
   line and path delay, runs the same 1.5 ns step, and `step_error_pct` is the largest gap
   between its phase error and the settling run's over the 150 cycles, as a share of the step.

The logic loads code 125 into the accumulator after reset, so the 16 judged cycles of the
transistor run hold the count of 15, the wrap from index 0 to index 7 and three codes with tsel
set; the bench prints the counts, codes and indices it judged. The transistor run gives the count
check, the sign of the correction (C1's step each cycle must rise with the phase error), the
static phase error and the power; `locked` also needs the settling run settled.

The CI run of the first landing on a clean clone (8 cores, empty HOME) took these times, at a
25 ps step and without the osc and pump benches. Core-minutes add up the ngspice runs of a
bench, two at a time at most.

| bench | corner | minutes | core-minutes |
|---|---|---:|---:|
| loop | tt | 33.7 | 42 |
| loop | ss_hot | 31.7 | 41 |
| loop | ff_cold | 93.0 | 106 |
| logic | none | under 1 | under 1 |
| `.ci/run` whole | | 93.1 | 187 |

The loop bench is budgeted 45 minutes a corner on two cores. It met that at tt and ss_hot but
not at ff_cold, whose decks needed about twice the Newton iterations of tt at a 25 ps step, so
its limit in `signoff/huespan.toml` is 100 minutes. On this landing's netlists under
`signoff sim`, with three corners and other runs sharing the machine, the tt bench took
64 minutes (transistor run 41.9 minutes at a 20 ps step).

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | the ten leaf blocks, one schematic each, sizes explained beside the devices |
| `scripts/schematics/` | the scripts that lay out the schematics; edit a block there and regenerate its sheet |
| `spice/huespan_core.sp` | the assembled analog core, hand-written SPICE above the blocks |
| `rtl/` | the logic: sequencer, registers, spread, fb counter, frequency word, accumulator, decoder, and the loop-run logic with its d_cosim wrapper |
| `model/` | the real-number model of the analog core, one module a block |
| `budget/` | the loop, spectrum and noise budget in Python, with the noise decks |
| `benches/` | the signoff benches (`loop`, `osc`, `pump`, `lpf`, `model`), the interpolator bench, the operating-point run and the development benches |
| `tests/` | testbenches of the logic and the model, tests of the measurement code, test cases and planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes, the review table, the logic interface, the model, the budget, block notes and plots |
| `scripts/` | plot scripts for the committed PNGs |
