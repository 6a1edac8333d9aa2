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
from a model. Only `signoff run` signs a figure off. "CI" below is the `.ci/run` of commit
446485e on a clean clone (8 cores, empty HOME); the summing-node figure and the interpolator's
step check come from the runs named, outside CI. No block is drawn yet, so every transistor
figure is from the schematics with estimated wire loads.

| figure | result | limit | run | source |
|---|---|---|---|---|
| range over the pump's window (`range_low`, `range_high`) | tt 241.6 to 1252.1 MHz, ss_hot 183.1 to 960.5, ff_cold 325.5 to 1616.8 | 400 and 800 MHz | osc bench, CI | schematic transistors, ring loaded by the bias, the idle pump and the divider's two input stages, timed from 15 ns |
| least overlap of adjacent bands over the pump's window (`band_overlap`) | tt 74.0 %, ss_hot 57.3 %, ff_cold 83.6 % | 10 % | osc bench, CI | schematic transistors |
| lowest and highest target the calibration takes, band 0 on vlo and band 15 on vhi with the margin at reset (`cal_window_low`, `cal_window_high`, the project's own rows) | tt 252.93 and 1125.2 MHz, ss_hot 193.34 and 877.99, ff_cold 339.15 and 1436.0 | at most 400, at least 800 | cal bench, CI | schematic transistors, vctrl on the filter's preset tap, ring loaded as in the osc bench |
| the same at each corner's process and passives at -40 and 125 C and 1.71 and 1.89 V (`cal_window_low_crossings`, `cal_window_high_crossings`) | lowest at most 392.08 MHz (ff, 125 C, 1.89 V), highest at least 877.99 (ss, 125 C, 1.71 V) | at most 400, at least 800 | cal bench, CI | as above |
| ring drift over -40 to 125 C; pushing near 800 MHz at vmid; starving current against supply | d 4.14 %, 6.61 %, 2.23 %; 194, 327, 205 MHz/V; 7.85, 8.28, 7.70 %/V (the fixed share 10.85, 11.39, 10.79 %/V) | d 3 % (DR-29) | osc bench, CI | schematic transistors |
| reference spur (`ref_spur`) at the calibration's trim | tt -73.44 dBc (trim 1), ss_hot -72.43 (trim 7), ff_cold -73.84 (trim 0), quiet supply; ff at 125 C and 1.71 V (`ref_spur_ff_hot`) -93.67 (trim 15) | -35 dBc | pump bench, CI | schematic transistors, Kvco measured at the lock point |
| Icp*R at that trim | tt 0.262 V, ss_hot 0.385 V, ff_cold 0.250 V | | pump bench, CI | schematic transistors |
| trim linearity: worst UP or DN current against its share of (10 + trim) units (`pump_trim_linearity`, `pump_trim_linearity_ff_hot`, the project's own rows) | tt 1.45 %, ss_hot 1.64 %, ff_cold 1.35 %; ff at 125 C and 1.71 V 1.84 % (all at code 31, UP) | 5 %, the loop budget's share for Icp*R | pump bench, CI | schematic transistors, one DC run at vmid |
| lock (`lock_tt`, `lock`) | 1 at tt, ss_hot and ff_cold; run A's last 8 errors' mean -0.14, 1.16, 0.66 ps from the 8 before; its slope -0.061, 0.114, 0.056 ps a cycle; predicted drift at the handoff 0.140, -0.094, -0.014 ps a cycle | 1 | loop bench, two-run form, CI | settling run, balance run and transistor runs A and B |
| static phase error, mean of the last 16 cycles (`static_phase_error`) | tt -14.95 ps, ss_hot -28.54 ps, ff_cold -3.65 ps; the balance run's settled phase -14.53, -29.79, -3.23 ps; run A's zero-charge phase -13.2, -29.5, -0.4 ps | within 100 ps | loop bench, transistor run A, CI | schematic transistors, every block |
| power at 798 MHz, tt (`power`) | 5.71 mW (ss_hot 4.93, ff_cold 6.72) | 16 mW | loop bench, transistor run A, CI | schematic transistors, buffer and 100 fF included |
| fb period against W*T, worst of the last 16 | tt 1.35, ss_hot 1.41, ff_cold 1.20 steps | 4 steps | loop bench, transistor run A, CI | schematic transistors |
| settling from fb 1.5 ns late, 250 cycles, mean of the last 16 | tt 8.95 ps, ss_hot 4.38 ps, ff_cold 17.02 ps | 5 % of the step, 250 ps | loop bench, settling run, CI | transistor bias, PFD, pump, filter and buffer; behavioural ring, divider path fitted at the corner |
| model against the settling run and against transistor run B, the worse of the two (`model_agreement`) | tt 5.96 % (run B; settling run 5.62), ss_hot 8.19 % (settling run; run B 6.31), ff_cold 7.21 % (run B; settling run 4.49); run B started 186.2, 170.9 and 196.5 ps late and corrected with the right sign (correlation 0.969, 0.948, 0.985); the one-cycle dip at the count of 15 in run A, -4.60, -4.08 and -3.62 ps, is not in the model | 20 % | loop bench, model step, CI | real-number model fitted at the corner, run from each run's own start |
| closed-loop bandwidth over the lock points from N = 8 to 16 (`bandwidth_min`, `bandwidth_max`) | tt 1.636 to 2.267 MHz, ss_hot 1.597 to 2.307, ff_cold 1.884 to 2.488 | 1.5 to 3 MHz | model bench, CI | real-number model fitted at the corner from the schematic blocks (each band at its three taps and halfway from vlo to vmid, and the bands the calibration picks over 0 to vdd, 102 ring points a corner timed from 15 ns, each band's drift through -40, 27 and 125 C, the pump's currents against vctrl), band and trim chosen by the logic |
| peaking over the same lock points (`peaking`) | tt 1.14 dB, ss_hot 0.93, ff_cold 1.30 | 2 dB | model bench, CI | as above |
| reduction of the fundamental, 0.5 % down-spread at 800 MHz (`emi_reduction`) | tt 13.84 dB, ss_hot 13.86, ff_cold 13.81 (ideal triangle 13.80) | 12 dB (stretch 14) | model bench, CI | model with an edge table simulated in the same run at the corner (div's register and output stage, psel and pi, 800 MHz, no mismatch; table peak 1.00, 1.13 and 4.03 steps), Gaussian 100 kHz RBW |
| jitter 10 kHz to 25 MHz at 800 MHz, tt (`jitter`) | 9.18 ps (estimate); ring starving bias 5.51, assumed supply 5.40, ring stages 3.62, bias reference 3.04, filter R 1.43, pump 0.49; pushing at the lock point 251 MHz/V | 15 ps (stretch 12) | model bench, CI | schematic `.noise` and charge kicks shaped by the loop fitted at the 800 MHz lock point (band 13, trim 3, 0.853 V); the supply term assumes 100 nV/rtHz; `doc/phase_noise.png` drawn from the same CI run |
| ratios refused by calibration (cal_err), of 65; scenarios around each corner's fit | 0 at tt, ss_hot and ff_cold; 0 failures in 15, 16 and 15 scenarios | | model bench, CI | model fitted at the corner, logic RTL |
| interpolator INL at ss_hot, eight fixed-seed mismatch samples (`inl_400`, `inl_800`) | 400 MHz 0.56 to 1.32 steps; 800 MHz 0.89 to 2.38 steps, samples 1, 4, 5 and 7 over 2 | 2 steps, extracted | interp bench, CI | schematic transistors with the kit's mismatch; the drawn block is not built yet |
| logic outputs unknown after reset (`logic_reset`) | 0 | 0 | logic bench (Icarus), CI | RTL |
| failed checks around the model, scenarios (`logic_bench`, `logic_scenarios`) | 0; 15 | 0; 6 | logic bench (Verilator), CI | RTL and the real-number model, which the bench fits at tt in the same run from the schematics |
| filter preset settling to 1 mV (`lpf_preset_settle`; `lpf_preset_settle_cold` at ss, -40 C, 1.71 V; `lpf_preset_settle_ff_hot` at ff, 125 C, 1.71 V; the project's own rows) | tt 36.79 us, ss_hot 47.17, ff_cold 28.61; 58.39; 29.66 | 81.92 us, the sequencer's wait | lpf bench, CI | schematic transistors |
| leakage at vctrl over the taps (`lpf_leakage`, `lpf_leakage_ff_hot`, the project's own rows) | tt 0.005 nA, ss_hot 0.010, ff_cold 0.005; ff at 125 C and 1.71 V 0.010 | 15 nA | lpf bench, CI | schematic transistors |
| filter resistance from the impedance at vctrl (`lpf_resistance`, the project's own row) | tt 12.00 kOhm, ss_hot 14.37, ff_cold 10.03 | 9.5 to 15.1 kOhm, the span over which the model bench met the bandwidth rows, widened by 5 % | lpf bench, CI | schematic transistors |
| planted faults | logic_odd_weight: logic_bench 130 failed checks (the Icarus testbench's count; the bench stops before its fit); cp_trim_switch_to_vctrl: pump_trim_linearity 9.24 to 9.32 % at every corner; lpf_short_resistor: lpf_resistance 5.13 to 7.34 kOhm | missed rows | signoff's faults check, CI (257 s) | schematic transistors and the logic |
| summing-node memory, M = 7 against 8 at 400 MHz, ss_hot | 0.19 ps | 1 ps (DR-31) | `benches/interp/pchg_memory.sp` | schematic transistors |
| interp bench's edges against slots at a 5 ps step, 16 codes, ss_hot | 400 MHz 0.034, 800 MHz 0.049 steps (both code 255; run of commit 8b5b662) | 0.05 steps | `make interp-check` | schematic transistors |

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

`make test` is what CI (`.ci/run`) runs after installing what is missing. It builds and runs the
short tests eight jobs at once (`TEST_JOBS`), then runs sign-off. `signoff run` prints a
verdict as its last line: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is listed in `signoff/pending`.

| target | what it runs |
|---|---|
| `make test-logic` | the logic's Icarus testbenches (loop-run logic, sequencer, spread, registers), Verilator lint and a Yosys synthesis |
| `make test-model` | the real-number model's known answers, its step and lock runs, the model bench's testbench, and the logic's scenarios around the model (Verilator) |
| `make test-benches` | the short tests of the benches' measurement code and of `budget/` |
| `make logic-figures` | the logic bench's figures: reset unknowns from Icarus, then failures and scenarios around the model, which it fits at tt from the schematics in the same run (about 50 core-minutes; it stops before the fit when the Icarus testbench fails) |
| `make interp-tt` | the interp bench at tt without mismatch, schematic (not timed at tt since the bench was rewritten; sample 1 at ss_hot cost 15.3 core-minutes beside other runs at commit 8b5b662) |
| `make interp-check` | the interp bench's edges on 16 codes at 400 and 800 MHz, ss_hot, against slots of the divider's own count at a 5 ps step (7.6 core-minutes, 3.9 minutes with two sessions, at commit 8b5b662) |
| `make cosim-smoke` | ten reference cycles of the loop-run logic in ngspice's co-simulation |

While designing, run one bench at one corner:

```
signoff sim signoff/huespan.toml loop --corner tt
signoff sim signoff/huespan.toml model --corner tt                # blocks measured, model fitted and run
python3 benches/loop/loop.py --corner tt --workdir build/loop     # the same run, outside signoff
python3 benches/op/op.py --workdir build/op                       # every block's operating point, three corners
python3 benches/crossings.py lpf ss_cold                          # a block bench at a corner sign-off does not list
python3 benches/osc/bias_path.py startup --corner ss_hot          # the ring bias from pd falling; 'supply' sweeps vdd
python3 scripts/plot_phase_noise.py build/runs/model_tt doc/phase_noise.png   # from a model bench run at tt
```

`benches/crossings.py` runs the osc, pump, lpf, cal, interp or op bench at the crossings of the
specification's ranges that the three corners do not reach, writing the corner's model header as
sign-off does: the four of the passives against the process (ss_cold, ff_hot_low, ss_hot_rc_low,
ff_cold_rc_high) and the twelve of each process, with its corner's passives, at -40 and 125 C and
1.71 and 1.89 V (named as `ff_125_1v89`). Its `lock` run fits the model there from the schematics
and locks it with the logic at every eighth of 8 to 16, with the interpolator ideal
(`python3 benches/crossings.py lock ff_125_1v89`, about 18 core-minutes). Their results are in
the design notes.

## Loop run time and size (DR-12)

The core holds 2,279 kit devices (transistors, res_high_po and cap_mim_m3_1) in its blocks,
placed as in `spice/huespan_core.sp`, and the loop-run logic runs in Icarus beside it. A deck of
the whole core holds about 1.7 GB in ngspice, and one reference period on transistors costs 36 to
56 s of one ngspice thread at tt, with the machine's load (the tt runs named below). The specification's full run of 3
open and 40 closed cycles on transistors alone would take well over the 25 minutes a corner
that the budget allows, so the loop bench uses the specification's two-run form. Every transient
deck of the bench runs with KLU at trtol 7 (DR-27): XSPICE lowers trtol to 1 unless the start-up
file sets `xtrtol`, which `[spice] init` in `signoff/huespan.toml` does, and the bench stops when
a log shows another trtol. The transistor decks use a largest step of 21 ps and the decks with
behavioural stand-ins 25 ps (see the design notes). The core decks keep ngspice's gmin stepping
on at every corner: with source stepping alone the quiet ring bias's core failed its operating
point at ff_cold. The core decks write binary rawfiles. The bench keeps two ngspice runs going
at most.

1. Band search. Ring decks with the bias, the idle pump, the divider and the buffer loads
   attached, two at a time and 22 ns long, find the band whose frequency at vmid is nearest
   798.05 MHz and the ring's gain there.
2. Calibration. Two open-loop runs of the whole core side by side, with the transistor runs'
   own reference edges and solver settings, hold vctrl 4 mV either side of the ring deck's lock
   point and measure the ring from 60 to 100 ns. The line through them gives the core's lock
   point and gain, and the open-loop drift it predicts at any vctrl. Their fb and q edges, taken
   linearly to any vctrl between them, time every transistor run that follows. The pump trim is
   the one the sequencer's arithmetic keeps for the count span that gain gives between the bias
   taps (`TrimProduct` read from the logic). Beside them a short stand-in run measures the
   stand-in path's own delay.
3. A settling run and a balance run, side by side. In the settling run the bias, PFD, pump,
   filter and output buffer are transistors; the ring is behavioural, linear through 798.05 MHz
   at the lock point with the core's gain; the divider is XSPICE gates and the code register,
   selector and interpolator behavioural, at the corner's levels, with a delay line fitted so
   that the path from the ring's edge to fb equals the transistors' (`benches/loop/standins.sp`).
   It starts with fb 1.5 ns late and runs 250 closed-loop cycles, long enough for the filter's
   R*C1 tail to decay. The filter's three preset inverters are left out of this run, their pfet
   gates tied to vdd as the inverters hold them. Beside it, a phase-offset sweep of the PFD and
   pump with vctrl held gives the pump's gain and balance, an AC run of the filter with the idle
   pump gives R, C1 and C2, and then the balance run starts. The balance run is every block on
   transistors, vctrl and C1 at the core's lock point and 5 closed cycles with fb aimed 30 ps
   past the pump sweep's balance. The filter's charge C1 v(C1) + C2 v(vctrl), 1 ns before each
   reference edge, is regressed on the error of the edge in between over its last four cycles,
   and the error at which the regression puts no charge is the transistor loop's settled phase.
4. Two transistor runs side by side. Every block is transistors, and both start from the
   settling run's vctrl and C1 voltage 1 ns before its last reference edge. Run A is aimed at
   the balance run's settled phase and runs 17 closed-loop cycles. Run B is aimed 200 ps later
   and runs 16. Both aims are moved by the balance run's own miss (its first error less its
   aim). The bench stops when run B starts less than 150 ps from run A's static phase error. The
   line predicts the ring's open-loop drift at the handed-over charge (`handoff_drift_ps`).
5. The model. The real-number model, with the pump's gain and balance, the filter and the core's
   ring line, runs the settling run's 1.5 ns step and run B from its own start (the handed-over
   charge, the transistor path delay and run B's first error).

Every deck of the whole core starts alike. The reference's first edge comes at 2 ns and the
logic leaves reset at 12 ns. At the edge of 22 ns it sets the band, the trim and the code, and at
42 ns it presents the first count of the ratio, which the divider takes at its next reload. The
period that ends at 62 ns is the one that is stretched or shortened to set the starting phase: it
is the first that can move without sweeping a reference edge across a counter edge, since from
there on the counts are a reference period long. Loop-open falls at 44 ns, and the PFD compares
from the next edge on (82 ns, moved with the period before it), so every transistor deck spends 4
reference periods before its first compared edge. The PFD cannot start at the moved edge itself:
there it would meet the fb edge that ends the last count of 8, about 10.5 ns after the one before,
and the pairing of each reference edge with the fb edges within half a period would take both.

The logic loads code 85 into the accumulator after reset, so the 16 judged cycles of run A hold
the count of 15, the wrap from index 0 to index 7 and three codes with tsel set, and the bench
prints the counts, codes and indices it judged. Each printed figure names its run by its prefix
(`settle_`, `balance_`, `transistor_a_`, `transistor_b_`, `model_`), and a line before each
row's figure names the run it comes from.

| figure | run | what it is |
|---|---|---|
| `phase_error_ps` | transistor run A | mean of its last 16 errors |
| `power_mw` | transistor run A | vdd times the mean supply current over its last 16 cycles |
| `step_error_pct` | settling run and transistor run B, each against the model | the worse of `settle_step_error_pct` and `transistor_b_step_error_pct`, each the largest gap as a share of the run's first error |
| `locked` | every run | 1 when each condition below holds |
| `balance_zero_charge_phase_ps` | balance run | the error at which the filter's charge each cycle is zero, where run A is aimed |
| `transistor_a_early_mean_ps`, `transistor_a_late_mean_ps`, `transistor_a_steady_ps` | transistor run A | means of the 8 errors before the last 8 and of the last 8, and their difference |
| `transistor_a_zero_charge_phase_ps` | transistor run A | the phase error at which C1's step each cycle, regressed on the error, is zero |
| `transistor_a_count_15_dip_ps` | transistor run A | the error at the cycle with the count of 15 (the wrap and tsel) less the mean of its neighbours; the model's divider does not carry this dip |
| `transistor_b_correction_corr`, `transistor_b_c1_step_uv_per_ps` | transistor run B | correlation and slope of C1's step each cycle against the phase error |

`locked` is 1 when all of these hold:

- the settling run has settled: the mean of its last 16 errors and their spread about it are
  each under 5 % of its 1.5 ns step, all lie within 250 ps, and no cycle slipped;
- the core's ring line predicts under 1 ps of drift a cycle at the handed-over charge;
- run A's last 16 errors lie within 250 ps, with a slope under 1 ps a cycle, the mean of the last
  8 within 2 ps of the mean of the 8 before, every fb period within 4 steps of W*T and no slip;
- run A's judged cycles hold a count of 15, a code at index 7 (tsel) and an index wrap;
- run B corrects its step with the right sign: C1's step each cycle rises with the phase error
  (slope above zero, correlation above 0.5), and no cycle slips.

The bench below was run with `signoff sim` (schematic) at nice 19 on a machine shared with
other runs: commit 7f0902f with tt and ff_cold side by side (load 11 to 14 through their
calibration and settling runs) and ss_hot one corner at a time, and commit 35f2e64, whose bench
is the same, at tt one corner at a time. Minutes of each stage:

| corner, run | band search | calibration | settling and balance runs | runs A and B | bench | core-minutes |
|---|---:|---:|---:|---:|---:|---:|
| tt, beside ff_cold | 1.46 | 7.37 | 10.83 | 14.21 | 33.87 | 52.88 |
| tt, one corner | 0.56 | 3.43 | 7.04 | 12.78 | 23.81 | 44.44 |
| ss_hot, one corner | 1.44 | 3.18 | 6.02 | 14.19 | 24.83 | 46.61 |
| ff_cold, beside tt | 3.54 | 10.85 | 11.08 | 18.45 | 43.93 | 70.71 |

One corner at a time, tt and ss_hot meet the 25 minutes a corner budgeted, but beside other runs
and at ff_cold the bench does not (pending row `loop_time`). Its critical path is the
calibration, the longer of the settling and balance runs, and run A in series. Run A's 17 cycles
are the fewest that the judgement takes (two errors ahead of the judged 16), and at ff_cold each
core deck's operating point took 72 to 250 s under load. In the CI run of commit 446485e the bench took 26.9, 25.6
and 37.9 minutes at tt, ss_hot and ff_cold (calibration 3.4, 3.1 and 6.0, settling and balance
runs 7.3, 6.9 and 9.6, runs A and B 14.8, 13.6 and 20.2).

The CI run of commit 446485e on a clean clone (8 cores, empty HOME) took 79.2 minutes and
564.1 core-minutes (user and system time of the whole `.ci/run`), and ended SIGNOFF OPEN with
every failure on the pending list: about 6.1 minutes of build and tests (eight jobs at once),
68.8 minutes of `signoff run`'s spec check and 4.3 minutes of its faults check, with all three
planted faults in the configuration. Each bench prints its wall minutes and the user and system
time of its child processes (`bench_minutes`, `core_minutes`).

| bench | corner | minutes | core-minutes |
|---|---|---:|---:|
| loop | tt / ss_hot / ff_cold | 26.9 / 25.6 / 37.9 | 51.4 / 48.8 / 71.0 |
| osc | tt / ss_hot / ff_cold | 13.2 / 15.6 / 16.3 | 6.9 / 8.4 / 8.7 |
| model | tt / ss_hot / ff_cold | 9.5 / 10.1 / 11.3 | 36.2 / 32.6 / 42.0 |
| interp | ss_hot, samples 1 to 8 | 30.9 to 45.0 | 20.6 to 23.7, 183.1 in all |
| pump | tt / ss_hot / ff_cold; ff_cold at 125 C, 1.71 V | 3.7 / 6.0 / 7.8; 1.8 | 2.6 / 2.8 / 7.5; 2.4 |
| cal | three corners and twelve crossings | 0.2 to 0.4 | 0.3 to 0.6, 5.7 in all |
| lpf | five corners and crossings | 0.5 to 1.0 | 0.4 to 0.6 |
| logic | none (fit at tt and scenarios) | 7.7 | 17.0 |
| faults: pump, lpf, logic | as their rows | 0.4 to 3.0 (logic: its Icarus count, not timed) | not read |

signoff starts at most eight bench runs at once, in the order of the rows, and most runs hold
two to six ngspice processes, so the machine runs at a load of 15 to 20 for most of the spec
check and its length follows the sum of the core-minutes, about 535 in the spec check. The run
is 4.2 minutes over the 75 budgeted (pending row ci_time). The largest costs are the
interpolator's eight samples (183 core-minutes), the loop bench (171) and the model bench (111).
A bench costs markedly more core-minutes on the loaded machine than alone: interp sample 1 took
15.3 beside a few runs and 23.2 here.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | the ten leaf blocks, one schematic each, sizes explained beside the devices |
| `scripts/schematics/` | the scripts that lay out the schematics; edit a block there and regenerate its sheet |
| `spice/huespan_core.sp` | the assembled analog core, hand-written SPICE above the blocks |
| `rtl/` | the logic: sequencer, registers, spread, fb counter, frequency word, accumulator, decoder, and the loop-run logic with its d_cosim wrapper |
| `model/` | the real-number model of the analog core, one module a block |
| `budget/` | the loop, spectrum and noise budget in Python, with the noise decks |
| `benches/` | the signoff benches (`loop`, `osc`, `cal`, `pump`, `lpf`, `model`, `interp`), the summing-node and path-delay decks of the interpolator, and the operating-point run |
| `tests/` | testbenches of the logic and the model, tests of the measurement code, test cases and planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes, the review table, the logic interface, the model, the budget, block notes and plots |
| `scripts/` | plot scripts for the committed PNGs |
