# Design notes

Each design failure met while the blocks and the loop were built, with its cause and fix. Unless
a note says otherwise, the runs were made on the schematics (transistors, estimated wire loads)
at tt, 1.8 V, 27 C. Notes marked open are not fixed yet.

## Loop bench

The loop was first closed with behavioural stand-ins for every block (`benches/loop/standins.sp`,
the divider then in Verilog, now of XSPICE gates), then one block at a time was swapped for its
transistors. Each run below is `benches/loop/loop.py --form full` at tt, band 14 of the
stand-in ring, preset vctrl 0.924 V, 40 closed-loop cycles, fb starting 1.5 ns late. The phase
errors of these short runs still carry the filter's slow tail (R*C1 = 660 ns), so they are not
static phase errors. Device counts are before the output buffer's load copies were added.

| transistor blocks | kit devices | locked | phase error (ps) | period check (steps) | loop run (min) |
|---|---:|---:|---:|---:|---:|
| none (all stand-ins) | 0 | 1 | -78.7 | 2.96 | 0.6 |
| lpf | 7 | 1 | -84.1 | 3.14 | 0.8 |
| lpf, obuf | 17 | 1 | -93.4 | 1.48 | 0.8 |
| lpf, obuf, bias | 88 | 1 | -92.6 | 1.92 | 1.0 |
| lpf, obuf, bias, cp | 126 | 1 | -89.6 | 1.66 | 1.7 |
| lpf, obuf, bias, cp, pfd | 176 | 1 | -163.4 | 1.71 | 2.4 |
| the above and pi | 535 | 1 | -111.0 | 1.43 | 6.6 |
| the above and psel | 671 | 1 | -127.0 | 1.57 | 16.2 |
| every block (two-run form's transistor run, ss_hot, first CI run, trtol 1) | 2,134 | 0 | -515 | 2.47 | 55.8 |
| every block (two-run form's transistor run, tt, KLU and trtol 7, last CI run) | 2,134 | 1 | -91.7 | 1.48 | 24.5 |
| the same at ss_hot, trim 28 | 2,134 | 0 | -204.2 | 2.10 | 22.3 |
| the same at ff_cold, trim 2 | 2,134 | 1 | -39.8 | 0.99 | 70.0 |


- Co-simulation: Icarus (d_cosim "ivlng") serves one instance per ngspice run, and an Icarus and a Verilator instance, or two Verilator libraries, in one run ended in a segmentation fault. The divider's stand-in therefore first ran inside the logic's Icarus instance; it is now built of XSPICE gates (see below).
- The start with fb 1.5 ns late missed by up to 4 ns: the alignment run and the loop run used reference delays that differed by up to a period, so the band and count presets, which the logic applies at a reference edge, reached the ring at other times and left it at another phase. Fix: both runs share the same reference edges until the loop is still open, then one period is stretched or shortened; the shift never sweeps a reference edge across a counter edge, so the codes captured are the same.
- The ring's preset came out 1.7 % fast. The ring bench loads each phase with one inverter, and put 798 MHz at 0.898 V in band 13; in the core each phase drives the divider's two input stages and an output-buffer input, and the ring runs at 785.5 MHz at vmid. Fix: the loop bench measures the ring with the bias, the divider and the buffer and its copies attached before it presets band and vctrl (band 13, 0.9437 V at tt).
- ph0 was 6 to 9 ps late (ring bench): the output buffer loaded ph0 alone. Fix: seven disabled copies of the buffer load ph1 to ph7 in the core.
- The bench's own ngspice runs used every core: outside signoff no start-up file set one thread, so four runs at once loaded eight cores and ran several times slower. Fix: the bench writes a start-up file with one thread into each run folder when signoff has not given one.
- The full transistor loop took too long for CI (DR-12). Its open-loop part, 6.6 reference cycles at tt, took 16 minutes on one ngspice thread while four other runs shared the machine, about 2.4 minutes a reference cycle, so the 3 open and 40 closed cycles of the full form would take about 100 minutes a corner (an estimate from that rate; the full-form run was stopped there). Fix: the loop bench uses the two-run form of the specification (README, "Loop run time and size").
- The ring ran 0.8 % fast in the core against the preset. The ring deck terminated the bias block's pump outputs in resistors and took the frequency over 10 to 25 ns, before the bias had settled; in the core the ring ran at 804.6 MHz where 798.05 MHz was wanted. Adding the idle pump and taking the frequency after 40 ns left 0.5 %. Fix: a short open-loop run of the whole core measures the ring at the preset vctrl, and the preset moves by the difference at the measured gain before the loop runs.
- A first CI run on a clean clone had no divider in its settling runs: `make` did not build the stand-in's co-simulation, and d_cosim only warns about a missing program, so q and fb never moved and the reference alignment found no edges. Fix: `make` builds it, the bench stops when it is missing, and a run log that mentions mismatched ports or a file that cannot be opened fails the run.
- At ss_hot the transistor run of the first CI run started 0.2 % fast and its error ran to
  -515 ps in 20 cycles. Cause: the ring was calibrated in a ring deck at trtol 7 over 40 to 75 ns,
  while the core deck, which holds XSPICE devices, ran at trtol 1, and the ring was still
  speeding up (next note). Fix: every deck of the bench runs with KLU at trtol 7 (`set xtrtol=7`
  in the start-up file; the bench stops if a log shows another trtol), and the calibration is an
  open-loop run of the whole core with the transistor run's own reference edges, so the ring is
  measured in the deck it will run in. On the tt ring the two settings differ by 0.12 % at the
  same vctrl (core at 100 to 140 ns: 803.54 MHz at 0.9388 V at trtol 1, 803.64 MHz at 0.9426 V at
  trtol 7, with 287 MHz/V between).
  The setting was adopted after one loop bench at tt at each (KLU, the same netlists, run with
  `--trtol 1` outside signoff and under signoff): phase_error_ps -95.61 ps at trtol 1 against
  -91.69 ps at trtol 7, 3.9 ps apart; power 4.715 against 4.719 mW; worst fb period 1.49 against
  1.48 steps. The transistor run took 54.1 against 27.0 minutes, the bench 79.0 against
  40.8 minutes with the same band search.
- The ring speeds up for microseconds after its band is set. In an open-loop core run at tt,
  band 13, 0.9437 V, the ring ran at 802.9 MHz at 34 ns, 803.8 at 94 ns, 804.4 at 213 ns and
  804.8 at 372 ns, about linearly in the logarithm of time. Cause: the bottom plate of each
  switched-off bank capacitor floats; it swings below ground with its ring node, the switch's
  drain junction clamps it, and the charge this pumps in is drained only by subthreshold
  leakage, so the plate rises slowly (0.28 V at 30 ns, 0.38 V at 100 ns, 0.42 V at 300 ns) and the
  junction's capacitance falls with it. The ring deck of the band search measures over 12 to
  32 ns and reads 0.7 % low against the core at 100 to 140 ns. In the transistor run the loop
  tracks the speed-up with a lag: the phase error moves from -50 ps to -119 ps over 20 cycles
  while the pump's balance point is -21 ps. Open: the fix belongs to the band bank (off bottom
  plates held, DR-19); until then the calibration corrects the offset at 100 to 140 ns and the
  lag stays in phase_error_ps.
- Settling runs garbled the logic's codes: the code word stood still for a cycle and then rose by
  ten steps a cycle, and the select lost its two hot bits for 16 cycles at a time (tt and ss_hot,
  every 40 to 80 cycles), which is also the likely cause of the divider stand-in that once held q
  high for 19 ring cycles. The divider stand-in ran inside the logic's Icarus co-simulation, so
  the ring's eight phases entered it at 6.4 G events a second, while in the transistor runs only
  ref, reset and loop-open do. The mechanism inside the co-simulation was not found; the Icarus
  shim does not step back when ngspice rejects a time step. Fix: the divider stand-in is built of
  XSPICE gates and flops, and only the logic runs in Icarus; a 150-cycle settling run at tt then
  held every code. The path delay, first put into the stand-in divider's input bridge (1.45 ns
  against ring pulses of 0.63 ns), is now a matched delay line (a lossless line between 50 Ohm
  resistors) at the stand-in interpolator's output, fitted at the corner. At tt the transistor
  path from the ring's edge to fb, with the code's share taken out, is 2.90 ns; the unfitted
  stand-in path is 1.46 ns, and the fitted settling run measures 2.90 ns.
- Open: the settling run ends above the lock point its stand-in ring was fitted through (tt:
  vctrl and C1 at 0.9266 V against 0.9231 V; ss_hot: 0.8210 V against 0.8146 V), so the
  behavioural ring runs about 0.1 % below the frequency it is given. The cause is not found. The
  transistor run starts from the calibrated lock point, not from the settling run's end.
- The correction check read 0.24 on a transistor run that corrected as it should. Cause: it
  correlated the step of vctrl, which carries the proportional path's tail and the ring's
  drift, with each error's distance from the mean. Fix: the check regresses C1's step each cycle
  on the phase error; at tt the slope is 0.76 uV per ps (Icp/C1 = 0.764), the correlation 0.9985,
  and the pump puts no net charge at -21 ps.
- At ss_hot the transistor run lagged far behind the ring: -297 ps over its last 16 cycles with
  the typical trim 11, since the ring's gain there is 158 MHz/V against 287 at tt. The
  calibration of the logic sets the trim to hold Icp*Kvco (Icp*R is held by the pump's
  reference), and the bench now presets the trim by that rule from the ring deck's gain: 11 at
  tt, 28 at ss_hot, 2 at ff_cold. At ss_hot the error over the last 16 cycles is then -204 ps,
  and C1's step is 0.886 uV per ps. Open: it still passes -250 ps. The run starts 191 ps early,
  because the calibration moved vctrl by 58 mV and the timing taken from the calibration run
  does not scale exactly, and the ring keeps speeding up (previous note).
- The loop bench at ff_cold takes about twice the time of tt. A ring deck (32 ns, band 11) needed
  19,081 Newton iterations for 1,683 time points (152 rejected) at ff_cold, against 6,874 for
  1,335 (30 rejected) at tt. In the last CI run its calibration took 17.9 minutes against 6.9,
  its transistor run 70.0 against 24.5, and the bench 93.0 against 33.7. The bench's limit is
  100 minutes; the 45-minute budget is not met at ff_cold (open).
- The band search guessed the band linearly in frequency and ran five rounds of ring decks at tt.
  The ring's period falls about linearly with the band code, since the bank's capacitance does,
  so the guess is now made in period, and the search takes two rounds of two decks.
- The judged cycles held no count of 15 (DR-23): the accumulator started at code 0 after reset,
  so the wrap from index 0 to 7 came at the second reference edge and again 25.6 cycles later,
  outside the last 16 of 20. Fix: the logic loads a preset code (`code_in`) at the first
  reference edge after reset; the bench presets 125, and at tt the judged counts are 16 except
  one 15, with codes 55 down to 5, then 251, 241 and 231 (tsel) and on to 161.

- The loop bench at ff_cold took twice the time of tt because one Newton solve at most ring
  edges failed to converge there and each failure cost about 100 iterations with the step cut
  to 1/8 (16 ns of the open-loop core: 37 rejected points at ff_cold against 3 at tt; ff at 27 C
  and tt at -40 C are both fast). The failures sit at the edges of the seven disabled buffer
  copies that load ph1 to ph7: enabling them stopped the failures, which points at their NAND's
  inner node; putting the enable device on top with a hold device on that node did not (36
  rejected). A largest step of 20 ps instead of 25 ps stopped the failures and halved the time
  of a 40 ns ff_cold deck, and lies nearer a 10 ps reference than 25 ps does (ring period
  +0.048 % against -0.074 %). At exactly 20 ps the time points fall on the reference edges, and
  the ss_hot decks stopped there with "timestep too small"; the transistor decks now use 21 ps.
  The decks with behavioural stand-ins keep 25 ps, because at 21 ps the ss_hot settling run
  stopped at the stand-in interpolator's comparator after 64 cycles.
- The model comparison of DR-30: the bench fits the pump's gain from a phase-offset sweep of the
  PFD and pump with vctrl held (one offset a cycle, -1.5 to 1.5 ns; at tt 41.8 uA, balance
  -16.7 ps, UP pulse 150 ps at zero offset) and R, C1 and C2 from vctrl's impedance with the
  idle pump (tt: 12.00 kOhm, 55.2 pF, 1.17 pF), runs the model's step with the settling run's
  ring line and path delay, and prints step_error_pct. On the settling run of an earlier tt
  bench, whose codes were garbled near cycle 77, the gap was 21.8 %, 12 % by cycle 10: the
  model corrects about a fifth faster in the first cycles than the settling run.
- With the second ring, band 4 runs below 300 MHz at ss_hot, so a 20 ns ring deck gave only five
  edges and the band search stopped. The search now starts from bands 7 and 13.
- **The repaired judgement finds the loop unlocked (open).** A loop bench was built with the
  stricter judgement (the mean of the last 16 settling errors within 5 % of the step, the
  transistor run started from the settling run's final vctrl and C1, two open-loop calibration
  runs 4 mV either side of the lock point with the handed-over drift predicted from the line
  through them, a third run when the lock point lies outside them, the stand-in ring as a phase
  integrator, the slope of the last 16 transistor errors bounded by 1 ps a cycle, and the model
  run from the transistor run's starting state). It was run under `signoff sim` at every
  corner and is kept in the history, not in the tree, because it fails the lock rows:

  | corner | locked | phase error (ps) | slope (ps a cycle) | predicted handoff drift (ps a cycle) | step error (%) | bench (min) |
  |---|---:|---:|---:|---:|---:|---:|
  | tt | 0 | -63.90 | -7.43 | -0.43 | 5.28 | 38.9 |
  | ss_hot | 0 | +29.79 | +3.47 | -0.91 | 7.37 | 38.4 |
  | ff_cold | 0 | -22.54 | -2.89 | +0.03 | 3.27 | 51.6 |

  The settling run settled at every corner (mean -9 to +17 ps), the correction's sign was
  right, the worst fb period was 1.42 steps and no cycle slipped, so only the slope bound
  fails. Cause: in an open-loop core run at tt held at 0.866 V for 500 ns, the ring's
  frequency rises by about 0.09 % between 170 and 320 ns and is then flat, and the closed
  transistor run departs from the calibration line by the same amount over the same time.
  The selector code is not the cause (index 3 and index 7 gave 798.9328 and 798.9327 MHz).
  The cause is in the band bank (next item). At ss_hot
  the first run extrapolated the line 20 mV beyond its two calibration points and ran 0.075 %
  slow (+107.5 ps); the third calibration run mended that (+29.8 ps).
- With the ring's creep mended (branch, next section), the repaired judgement still finds the
  loop unlocked, on the slope bound alone. Runs of the bench on that branch (`signoff sim`,
  schematic, beside other runs):

  | corner | locked | phase error (ps) | slope (ps a cycle) | handoff drift (ps a cycle) | step error (%) | trim | bench (min) |
  |---|---:|---:|---:|---:|---:|---:|---:|
  | tt | 0 | -16.76 | -1.02 | -0.31 | 6.63 | 2 | 29.8 |
  | ss_hot | 0 | -34.28 | -1.28 | -0.79 | 7.88 | 8 | 28.6 |
  | ff_cold | 0 | +0.01 | -1.93 | +0.03 | 3.02 | 0 | 44.4 |

  The settling run settled everywhere, no cycle slipped and the worst fb period was 1.11 to
  1.41 steps. Cause: the transistor run starts 23 to 75 ps off the phase the loop settles at
  (it is aimed 50 ps late), and that kick still decays in the 16 judged cycles; the model run
  from the same start gives the same slope. The model predicts -0.31 and -0.11 ps a cycle at
  tt and ff_cold with 28 transistor cycles (about 6 minutes more at tt). Open.
- On the final ring fix (gated 0.42/0.15 pull-ups) with the osc bench timed from 60 ns, the
  repaired judgement locks at every corner once two more changes are made (branch runs,
  schematic, three corners side by side):

  | corner | locked | phase error (ps) | slope (ps a cycle) | handoff drift (ps a cycle) | step error (%) | trim | bench (min) |
  |---|---:|---:|---:|---:|---:|---:|---:|
  | tt | 1 | -18.02 | -0.06 | -0.08 | 5.21 | 1 | 27.4 |
  | ss_hot | 1 | -36.27 | +0.08 | -0.05 | 8.25 | 7 | 25.7 |
  | ff_cold | 1 | -7.84 | +0.07 | -0.01 | 3.50 | 0 | 34.0 |

  First, 28 transistor cycles instead of 20, so that the start's 22 to 80 ps offset decays
  before the judged 16. The accumulator's code falls by 10 a cycle, so the code preset moved
  from 125 to 205 to keep the count of 15, the wrap and the tsel steps in the judged window.
  Second, a 250-cycle settling run instead of 150: with 150, ss_hot failed on the predicted
  handoff drift alone (-1.08 ps a cycle), because the filter's tail had not decayed and the
  handed-over charge sat 0.11 mV above the lock point; the model at the ss_hot fit puts the
  tail's slope at 0.20 ps a cycle after 150 cycles and 0.014 after 250. Open on that branch:
  the settling run's worst fb period at ss_hot is 4.54 steps (behavioural ring, not judged),
  the model's gap to the transistor errors is 54 % at tt (errors near -18 ps against -11), and
  the pump bench's trim at tt (2) differs from the loop bench's (1) on the same ring.
- The loop bench preset its pump trim by a rule of its own (3, 8 and 0). On the branch it takes
  the sequencer's arithmetic, the pump bench's function, from the band search's gain and the
  bias taps: 2, 8 and 0 with the mended ring (ss_hot gave 7 before the mend, at a count span of
  207 against 203, close to a step of the rule), so the pump bench must be rerun on the mended
  ring for the two to agree.
- The loop bench took 37.1 minutes at ff_cold on a shared machine (band search 1.5,
  calibration 6.0, settling link 6.7, transistor run 22.3). Its transistor run was aimed 50 ps
  late but started at +80 ps, because its reference was timed from one calibration run's edges
  scaled from time zero, and 12 cycles ahead of the judged 16 let that start decay. Built on a
  branch (merge kept in history), not in the tree: fb aimed at the pump's balance from the
  phase-offset sweep, the reference timed from both calibration runs' fb and q edges taken
  linearly to the handed-over charge (the start then missed its aim by 0.5 ps at ff_cold and
  1.1 ps at tt), 20 closed cycles with the code preset at 125, and the code capture interpolated
  near each edge only (the settling run's path delay from 71 s to 0.06 s). ff_cold then took
  31.2 minutes (transistor run 18.0) and tt 23.6, both locked (`signoff sim`, one corner at a
  time on a loaded machine). Not taken: ss_hot was not run to its end, and with a start near the
  balance the model's gap to the transistor run, a share of the first error of 5 to 8 ps, reads
  126 to 163 % and no longer tests the model.
- Two checks for the chain's time, neither taken: two open cycles instead of three gave the same
  code sequence from the same fb edge at tt, but no safe reference shift, so the transistor run
  would need a second open run in series; `gminsteps=0` on the ff_cold ring decks cut their
  operating point from about 27 to 7.5 s but moved ph0 edges by up to 510 ps (the ring starts
  at another phase) and the frequency by 0.0036 %.

- **Run A did not start at the transistor loop's own phase.** The two-transistor-run form (a
  branch, merge kept in history) aimed run A at the settling run's last error. The settling
  run's stand-in divider path has no edge error of its own, and it ended about 20 ps from where
  the transistors settle (tt: run A started at +2.05 ps and fell towards -17 ps, the mean of its
  last 8 errors 2.80 ps below the 8 before; ss_hot: -9.57 ps towards -29 ps, 2.60 ps), so it
  read `locked` = 0. Fix: a balance run on transistors alone, measured in the same bench run
  before run A starts. It runs beside the settling run on the bench's second core, after the pump
  sweep and the filter's AC run. Every block is transistors, vctrl and C1 start at the core's
  lock point from the calibration line, and fb is aimed 30 ps past the pump sweep's balance, so
  that its 5 closed cycles spread their errors. The filter's charge C1 v(C1) + C2 v(vctrl), 1 ns
  before each reference edge, is regressed on the error of the edge in between. Where the
  regression puts no charge is the loop's settled phase. Run A is aimed there and run B 200 ps
  later, each aim moved by the balance run's own miss (its first error less its aim).
- In the first run of the fix (`signoff sim`, tt, commit e27ce4a, schematic) the regression
  over all 5 cycles put the settled phase at -18.14 ps. Run A started at -20.98 ps (2.83 ps
  early, as the balance run was 2.46 ps early), rose to about -14 ps and read a 2 ps test of
  2.70 ps, so `locked` = 0. The balance run's first closed cycle lay off the line through the
  other four: its charge was 0.787 fC at +18.6 ps, 8 % under that line, whose slope (24.9 uA)
  matched the pump sweep's gain (23.9 uA) within 4 %. The bench now leaves that cycle out of the
  regression and takes the balance run's miss out of the aims. With both, the same records give
  -15.92 ps.
- The bench was then run at the three corners side by side (`signoff sim`, schematic, tt at
  commit 4b69f9f, ss_hot and ff_cold at commit 8425dc9, which only moves the aims into a function
  of their own), on a machine shared with other runs (load 9 to 11):

  | corner | locked | balance run's settled phase (ps) | run A's start (ps) | mean of the last 8 less the 8 before (ps) | phase_error_ps | zero-charge phase, run A's C1 regression (ps) | power (mW) | step_error_pct (settling run, run B) | bench (min) |
  |---|---:|---:|---:|---:|---:|---:|---:|---|---:|
  | tt | 1 | -15.92 | -16.16 | +0.80 | -15.81 | -14.7 | 5.712 | 6.07, 5.69 | 33.96 |
  | ss_hot | 1 | -30.01 | -29.14 | +0.90 | -27.40 | -29.6 | 4.940 | 8.13, 7.28 | 32.39 |
  | ff_cold | 1 | -2.71 | -0.34 | +0.18 | +0.05 | -0.8 | 6.719 | 3.54, 4.89 | 42.60 |

  The settling run's last error lay 19.74, 40.03 and 22.30 ps above the balance run's phase at
  tt, ss_hot and ff_cold, and the pump sweep's balance 6.95, 6.01 and 7.21 ps above it. Run B
  started 201.15, 199.74 and 197.41 ps from run A's static error and corrected with the right
  sign (0.367, 0.391 and 0.454 uV a ps, correlation 0.971, 0.948 and 0.986). The balance run's
  miss was -2.46, +2.43 and -5.81 ps, and run A then started 0.25, 0.88 and 2.36 ps from the
  balance run's phase. At ff_cold the balance run (13.44 minutes) was longer than the settling
  run beside it (10.56).
- **The dip at the count of 15 is not in the model (open).** Run A's error falls for one cycle at
  the count of 15, which is also the wrap to index 7 and the first tsel code: -4.03 ps against its
  neighbours at tt in the run above (-4.31 ps in the first run). The model's divider could carry
  it only from an edge table of all 256 codes, an interpolator run that the loop bench's time does
  not hold, so the bench prints the dip and the model leaves it out.
- **Where the loop bench's time goes.** Every deck of the whole core holds about 1.7 GB, and one
  reference period on transistors costs 36 to 56 s of one ngspice thread at tt with the machine's
  load (calibration, balance and transistor runs of the two tt runs named above). The critical path is the calibration, the balance run (10 reference
  periods, beside the 250-cycle settling run of about the same length) and run A (22 periods).
  Core decks now write a binary rawfile (88 MB for the tt settling run, against 388 MB of wrdata
  text in the CI run of 1f75860), but ngspice's own analysis took 9.90 of that run's 9.92 minutes, so its time is
  in the simulation, not in its output. Minutes of each stage:

  | run | corner, load | band search | calibration | settling and balance runs | runs A and B | bench |
  |---|---|---:|---:|---:|---:|---:|
  | commit e27ce4a | tt alone, load about 8 | 0.63 | 4.03 | 8.42 | 14.72 | 27.80 |
  | commit 4b69f9f | tt, three corners side by side | 0.73 | 5.12 | 10.12 | 17.98 | 33.96 |
  | commit 8425dc9 | ss_hot, three corners side by side | 1.45 | 6.28 | 6.58 | 18.08 | 32.39 |
  | commit 8425dc9 | ff_cold, three corners side by side | 1.51 | 8.53 | 13.58 | 18.98 | 42.60 |

  None meets the 25 minutes a corner the budget allows. Run A needs its 16 judged cycles and one
  ahead of them, and every transistor deck needs 5 open reference periods before its first
  compared edge. Fewer settling cycles would not help while the balance run beside them is as
  long.
- **Lock conditions and their tests.** Known-answer tests feed `judge()`, `correction()`, the
  balance run's regression, the aims, run B's step and the verdict a record or a value just
  inside and just outside each bound, both signs. Each mutation below was applied to a scratch
  copy of `benches/loop/loop.py`, with `tests/loop/test_loop_bench.py` (50 tests) run against it.
  Every mutation failed at least one test, and the unmutated copy passed them all.

  | mutation | tests that failed |
  |---|---|
  | settled mean removed, or its `abs()` dropped | `test_mean_bound`, `test_settled_off_zero` |
  | spread bound removed | `test_spread_bound` |
  | 250 ps bound raised to 250 ns | `test_250_ps_bound` |
  | period bound removed | `test_bad_period_first_and_last` |
  | slip left out of the 250 ps test | `Judge.test_missing_fb` |
  | run A's slope test removed, or its `abs()` dropped | `test_slope_and_drift` |
  | handoff drift test removed, or its `abs()` dropped | `test_slope_and_drift` |
  | 2 ps test removed, or its `abs()` dropped | `test_steady` |
  | the two halves swapped in `judge()` | `test_halves` |
  | `corr > 0.5` dropped | `test_correction` |
  | the correction's sign flipped in the verdict | `test_all_met`, `test_correction`, `test_slope_and_drift`, `test_steady` |
  | C1's step negated in `correction()` | `test_known_slope`, `test_weak_correlation` |
  | run B's slip left out | `test_correction` |
  | run A's hold test replaced by 1, or its period or 250 ps part left out | `test_run_a_holds` |
  | the settling run's test replaced by 1, or its 250 ps part left out | `test_settling_run` |
  | the events test replaced by 1, or the count of 15 left out of it | `test_events` |
  | the zero-charge phase's sign flipped | `test_known_phase`, `test_c2_counted`, `test_first_cycle_left_out`, `test_known_slope` |
  | the zero-charge phase's slope test dropped | `test_wrong_sign_or_flat`, `test_known_slope` |
  | balance run: C2's charge left out, or each step paired with the next cycle's error | `test_known_phase`, `test_c2_counted`, `test_first_cycle_left_out` |
  | balance run: its first closed cycle kept in the regression | `test_first_cycle_left_out` |
  | the balance run's miss taken with the wrong sign, or run B's aim without its step | `test_miss_taken_out` |
  | run B's 150 ps bound removed, or its step taken as `abs()` | `test_step_bound` |
  | the rawfile's point count not checked | `test_broken_files` |
- **Open periods before the PFD's first edge.** Every deck of the whole core spent 5 reference
  periods before its first compared edge: the logic leaves reset at 12 ns, takes the band, trim
  and code at the edge of 22 ns and presents the first count of the ratio at 42 ns, the period
  that ends at 62 ns is moved to set the starting phase, and two more periods ran with the loop
  open. Those two served nothing. The moved edge is the first that can move without crossing a
  counter edge, and the ring runs within 0.02 % of its later rate by 50 ns at every corner (the
  calibration runs of the CI run of b3b59e4). Started at the moved edge itself (commit 3a1cdc9,
  tt), the transistor runs held, but the settling run read a slip and `locked` was 0: there the
  PFD meets the fb edge that ends the last count of 8, and the stand-in divider put the edge
  before it 10.4 ns away (10.5 ns on transistors), inside the half period about the reference
  edge that `judge()` pairs. Fix: the PFD starts one edge later, so every core deck spends 4
  periods before its first compared edge (run A 21 instead of 22, the balance run 9 instead of
  10), the code preset moves from 95 to 85 to keep the count of 15 at the seventh judged cycle of
  run A, and the calibration runs stop at 100 ns, since the timing needs their edges only to
  99 ns, with the ring measured from 60 ns (at ss_hot it still ran 0.01 % slow between 50 and
  60 ns). The lengths of the runs stay. `judge()` needs two errors ahead of run A's judged 16,
  so run A keeps its 17 cycles, and the balance run keeps its 5, because with 4 the tt record of
  commit 3a1cdc9 put the zero-charge phase at -17.04 ps against -15.57 ps. The saved vectors and
  the rawfiles cost nothing worth cutting: in the tt run below, run A's deck took 766 s, of which
  760 s were ngspice's analysis, and wrote 8 MB.

  Runs with `signoff sim` (schematic) of the bench as it now stands, against the CI run of
  b3b59e4:

  | run | locked | phase_error_ps | run A's steady (ps) | step_error_pct | power_mw | dip at the count of 15 (ps) | bench (min) | core-minutes |
  |---|---:|---:|---:|---:|---:|---:|---:|---:|
  | CI run of b3b59e4, tt / ss_hot / ff_cold | 1 / 1 / 1 | -15.81 / -27.40 / +0.05 | +0.80 / +0.90 / +0.18 | 6.07 / 8.13 / 4.89 | 5.712 / 4.940 / 6.719 | -4.03 / -4.19 / -3.06 | 29.2 / 27.8 / 42.1 | 55.3 / 52.1 / 75.5 |
  | commit 7f0902f, tt beside ff_cold | 1 | -15.62 | +0.26 | 5.86 | 5.713 | -4.33 | 33.87 | 52.88 |
  | commit 7f0902f, ff_cold beside tt | 1 | -4.22 | -0.33 | 7.57 | 6.719 | -4.00 | 43.93 | 70.71 |
  | commit 7f0902f, ss_hot, one corner | 1 | -28.55 | +1.62 | 7.89 | 4.940 | -4.11 | 24.83 | 46.61 |
  | commit 35f2e64, tt, one corner | 1 | -15.62 | +0.26 | 5.86 | 5.713 | -4.33 | 23.81 | 44.44 |
  | CI run of a35edf9, tt / ss_hot / ff_cold | 1 / 1 / 1 | -15.62 / -28.55 / -4.22 | +0.26 / +1.62 / -0.33 | 5.86 / 7.89 / 7.57 | 5.713 / 4.940 / 6.719 | -4.33 / -4.11 / -4.00 | 27.2 / 26.2 / 38.7 | 49.9 / 47.8 / 70.7 |

  Commit 35f2e64 runs the same bench as 7f0902f, and its tt figures are equal to the last digit.
  The three corners of 7f0902f were started side by side, and the ss_hot run was stopped during
  its settling run so that ff_cold could end in time; the run above is the one made at that
  commit before them, one corner at a time. The machine was shared with other runs, at a load of
  11 to 14 while tt and ff_cold ran their calibration and settling runs. The figures moved by at
  most 4.3 ps (ff_cold's phase error) and 2.7 points of step_error_pct (ff_cold's run B against
  the model). At ff_cold the balance run missed its aim by -6.86 ps (-5.81 in the CI run), and
  run A started 3.25 ps above the balance run's phase and settled about 4 ps lower than in the
  CI run. At ss_hot run A started 1.32 ps below it and rose, so the mean of its last 8 errors lay
  1.62 ps above the 8 before, against the bound of 2 ps. Minutes of each stage:

  | run | band search | calibration | settling and balance runs | runs A and B | bench |
  |---|---:|---:|---:|---:|---:|
  | commit 7f0902f, tt beside ff_cold | 1.46 | 7.37 | 10.83 | 14.21 | 33.87 |
  | commit 7f0902f, ff_cold beside tt | 3.54 | 10.85 | 11.08 | 18.45 | 43.93 |
  | commit 7f0902f, ss_hot, one corner | 1.44 | 3.18 | 6.02 | 14.19 | 24.83 |
  | commit 35f2e64, tt, one corner | 0.56 | 3.43 | 7.04 | 12.78 | 23.81 |

  Against the runs of one corner at a time before the cut (tt at commit e27ce4a, 27.80 minutes),
  tt saves about 4 minutes: 0.6 in the calibration, 1.4 in the settling link and 1.9 in run A.
  At tt and ss_hot the settling run beside the balance run is now the longer of the two. At
  ff_cold the operating point of each core deck took 72 to 250 s under load (gmin stepping fails
  twice before source stepping succeeds), three times on the critical path.

## Schematics

- The ten schematics in `xschem/` are laid out by `scripts/schematics/gen_<block>.py`, which share
  the placement code in `scripts/schematics/schgen.py`; each sheet has a line naming its script.
- The scripts own the device sizes and the size comments beside the devices. To change a block,
  edit its script, run `python3 scripts/schematics/gen_<block>.py` from the repository root and
  then `make build/<block>.spice`; an edit made in xschem is lost at the next run.

## bias

- **Pump reference at half its current.** R_ref was drawn as five filter-resistor units with
  `mult=2`; icp_ref came out 9.9 uA. Cause: the kit's res_high_po model is a behavioural
  resistor inside a subcircuit and ngspice ignores `m`/`mult` on it. Fix: the parallel units are
  drawn as separate devices (RRna/RRnb). MIM capacitors do honour `MF`.
- **icp_ref 17 uA instead of 20 uA.** The first V/R cell forced vdd/3 across R_ref with an nfet
  follower fed from a pmos diode. Cause: pfet_01v8 needs about 1.15 V Vsg at 10-20 uA, so the
  diode left the follower's drain at 0.63 V (triode) and the pmos-input OTA's tail had 0.07 V.
  Fix: the OTA drives a pmos common-source device (MPA) into R_ref and MPRO copies it to the
  port; the OTA pair is pfet_01v8_lvt.
- **85 uA drawn in power-down.** Cause: the OTA pair's well was tied to the tail node; pulling
  og to vdd in pd forward-biased the drain-to-well junction and the current ran on through the
  other input device into the nmos mirror. Fix: the pair's well is on vdd, and the ladder's
  switch moved to the foot (nfet, gate pdb) so pd lets vref rise to vdd and turns the pair off.
  Power-down supply current is now 0.6 nA (tt, bias_dc.sp, with the pump attached).

## pfd

- **Reset overlap 357 ps against a 150-300 ps target.** The first cut had two inverters in the
  reset path. Cause: the flop's own reset (nand, nand, a falls, b rises, output stage) already
  takes about 0.25 ns. Fix: no extra inverters; stronger reset devices (MN1 1.26, MP3 2.1,
  rst nand 2.1 um). Overlap now 0.24 ns (tt, pfd_pulse.sp).
- **up and dn not aligned at zero phase.** The upb/dnb path shared its first inverter with the
  reset nand and the keeper, so upb moved 30-50 ps after up. Fix: each complementary output
  has its own first inverter. (The bench also had one ref driver for four PFDs; each input now
  has its own driver.)
- **Pump charge at zero phase, 6 fC a cycle** (see cp.md). Part of the fix is here: the final
  drivers are skewed (up/upb: 2.52 n, 0.84 p; dn/dnb: 0.42 n, 5 p) so up/upb cross low and dn/dnb
  cross high and the pump's switches make before they break. Their widths at 0.9 V therefore
  differ; the bench prints the width the pump sees (its charge / 42 uA).

## cp

- **6 fC of net charge each reference cycle at zero phase** (0.31 uA mean, about 150 ps of
  static phase offset in closed loop; pump_lock.sp, tt). Causes: the UP steering switches were
  pfet_01v8, which turns on only with its gate near 0 V (|Vth| about 1 V at the source's
  1.1 V), so both UP switches were off through most of each edge and the UP source charged its
  drain node, which then emptied into vctrl; and upb lagged up by 30-50 ps (pfd.md). Fix:
  UP switches pfet_01v8_lvt 3/0.35, DN switches nfet 3/0.35 (same gate area, so the pfd
  outputs see equal loads), pfd outputs skewed for make-before-break. Now 0.5 fC a cycle
  (22 nA, about 12 ps at 42 uA).
- **pfet_01v8_lvt at L = 0.15 stops ngspice** ("incomplete or empty netlist"): the kit's lvt
  pfet starts at L = 0.35 um.
- **Open: the dummy-node OTA sources or sinks only its 20 uA tail.** With one source held on
  for a long time (DC bench, acquisition with large phase error) the other source pulls vd
  to a rail; in lock vd carries only the mismatch. The idle follower error is -8 mV at
  vctrl = 0.9 V and -21 mV at 1.2 V (cp_dc.sp). A class-AB output stage would fix both.

## lpf

- **C1 0.75 % high.** 30 units of 30.24 um gave 55.4 pF (2.0 fF/um2 plus edge); units are now
  30.13 um square.
- **Preset switch leaked at ss_hot (DR-20).** The block had no vdd, so the preset pfets' wells
  sat on vset and vctrl lost 17.5 nA to 1.1 uA into their drain-to-well diodes above 1.1 V.
  Fix: a vdd port with every pfet well on it, switches at L 0.5. The lpf bench reads 0.11 nA at
  worst at ss_hot over 0.65 to 1.15 V with every gate off.
- **Nothing put vlo or vhi on vctrl (DR-17).** Fix: a 3:1 selector of transmission gates
  (pre_mid, pre_lo, pre_hi), one to vctrl and one to the R-C1 node for each tap, with the
  complements made inside the block.
- **Preset settling is set by the tap ladder, not the switches.** The 5 uA res_high_po ladder
  gives each tap 75 to 120 kOhm against C1, so vctrl takes 24 to 47 us to come within 1 mV of a
  tap (lpf bench, three corners); the switches measure 3.5 to 10 kOhm at ss_hot. A wait of 256
  reference cycles left about 0.12 V of error at ss_hot. Fix: the sequencer waits 4,096
  cycles (82 us) on each tap; buffered taps would shorten it.
- **The decks with behavioural stand-ins stopped at their first time point** ("timestep too
  small", KLU, tt and ss_hot) once the filter held its selector; with the selector's three
  inverters taken out and the pfet gates tied to vdd (their state while every pre_* is low)
  they run. The transistor decks keep the whole block. The cause inside the solver was not
  found (open).

## vco

**Ring held still with every a equal to its b.** Failing case: tt, band 15, vctrl 0.9 V, with
the latches at about half the main inverters (first unstarved and long, then with their own
starving pair at 1/2): started from a1 forced low, the ring settled into a static state with
a_k = b_k, since the eight inverters of the two rails form an even loop. Cause: a latch weaker
than the inverters driving its nodes cannot break that state. Fix: each latch inverter and its
starving pair at 3/4 of the main inverter; from the same start the ring now runs
(checked at tt, ss and ff). The bench still starts it with a1 low and b1 high.

**Standard PMOS current sources had no headroom.** Failing case: header and bias diode in
pfet_01v8 at L 0.5: the diode needed Vsg = 1.6 V at 50 uA (vbp = 0.2 V). Cause: the standard
pfet's |Vth| rises to about 1 V at L >= 0.25 (1.5 uA/um at Vsg = 1 V, L 0.3, against
30 uA/um at L 0.15). Fix: pfet_01v8_lvt at L 0.5 (23 uA/um at Vsg = 1 V) for the headers,
the bias diode and its copy.

**Degeneration resistor five times too small.** Failing case: res_high_po_0p35 L 6 gave 6.9 kOhm,
not the 35 kOhm planned, and Kvco came out near 0.6 f/V. Cause: res_high_po is about
320 Ohm/sq (2 kOhm/sq is res_xhigh_po). Fix: length from the measured 1.06 kOhm/um at
W 0.35; L 15 um gives 15.9 kOhm.

**Top band short at ss.** Failing case: band 15 at vctrl 1.15 V reached 788 MHz, then 816 MHz at
ss (1.71 V, 125 C), below the 820 MHz that DR-9 asks, while tt gave 931 to 975 MHz. Cause: at
band 15 the inverters' own delay, which slows at ss, is a large part of the stage delay, while
band 0 is set by the mirrored current into the bank (ibn held at 20 uA), so ss lowers the top
band by 16 % and the bottom by 6 %. Fix: starving pairs at 8x the bias diodes (from 5.5x) and a
larger band unit (1.2 um, from 1.05 um) to hold band 0 near 340 MHz; ss band 15 now reaches
about 857 MHz.

**Power average over measured edges not allowed.** Failing case: `.meas ... avg i(vdd)
from=t1 to=t2` with t1, t2 from earlier measures stops ngspice (undefined parameter). Fix: the
supply current is averaged over a fixed window (15 to 40 ns); the ring draws it evenly.

## div: reload glitch after the 1 -> 16 reload limited the counter to 1.1-1.4 GHz

- Failure: the divider's fmax deck (since removed) at 1.4 GHz (tt, 27 C, 1.8 V, schematic with wire
  estimates): for m = 16 the count came out 18 with q high for 5 cycles; the counter went
  1 -> 16 -> 0 -> 16 instead of 1 -> 16 -> 15.
- Cause: the reload term for states above 16, c4 & (c0 | c1 | c2 | c3), took the OR from
  the decrement's zero-detect chain (flop output inverter, NAND3, NOR2: four levels). On the
  1 -> 16 reload c4 rises before that OR falls, so rl pulses high, and at 714 ps it had not
  settled before the next ck edge: the counter loaded again and took 16 -> 0 as a count step.
- Fix: the OR is made from the flop nodes in two levels (NOR2 pairs, NAND2), and the
  decrement's z4 is its inverse. The same bench then passes at 1.1 and 1.3 GHz and fails at
  1.5 GHz with the same signature: rl (reload detect, then rl/rlb, then the AOI before each
  flop) is still the critical path.

## creg

No failure met in the first cut (a capture deck, since removed, at tt, 27 C, 1.8 V).

## pi: coarse time step made the INL look wavy

The first pass of the psel+pi bench used a 50 ps maximum step to save time. It
put a wavy 4 to 9 ps error on the fb edge times, which read as INL of about
0.9 step at 800 MHz. Cause: the slow summing-node exponential is integrated too
coarsely at that step. Fix: a 20 ps maximum step, checked on 16 codes at
800 MHz against 5 ps, leaves a constant 0.7 ps offset and 0.1 ps of scatter
(INL within 0.04 step). KLU is used to keep the run at about 19 min a
frequency at tt.

## pi: edge times were 1 ps coarse

`meas` in the control language keeps six significant digits, so edge times
near 5 us came back rounded to 1 ps (0.2 step at 800 MHz). Fix: each edge is
measured from the start of its own code slot (`trig at=`), which keeps 0.01 ps.

## pi: first code measured from the operating point

In the same first pass, code 0, the first edge after the DC operating point,
came 1.2 steps late against its neighbours. Fix: one warm-up slot with code 0
runs before the measured codes, so every measured edge follows a full cycle.

## pi: bench stopped at 4.52 us with timestep too small

The 800 MHz pass stopped at 4.521 us, in the first code of index 7, on the
branch of the w31 source. Cause: the code sources all switched at the same
nominal instant, and at microsecond times their computed edges differed only
by rounding, which left two breakpoints 1e-23 s apart. Fix: each code source
is offset by a few ps (3 ps a bit, all within 100 ps), so no two edges
coincide. A short run that starts directly in index 7 (sel7 and sel0 on, d8 on
the d0 input) gives edges at the expected places.

## pi: 400 MHz pass stops at 0.51 us (open)

With the staggered code sources, the 400 MHz pass still stopped with timestep
too small at 506.05 ns, at the end of a d0 rising edge, reported on the w29
source branch. Only codes 0 to 23 were measured (steps 0.93 to 1.03 of T/256).
Not yet fixed. Candidates are a non-convergence with KLU at that point, to be
checked by a run without KLU, and a tighter `minbreak`.

## obuf: serializer load was undersized in the bench

The first load inverter (Wn 10, Wp 20 um) took only 40 fF of gate charge per
edge, measured by integrating its input current, so power and edge rate were
optimistic. Fix: Wn 25, Wp 50 um, which measures 94 fF. The bench prints the
measured load beside its figures.

## Loop-run logic and its co-simulation

- The reset test first failed on known outputs. Icarus 13 returns 1 from `$isunknown` applied
  to a concatenation even when every bit is known. The testbench now gathers the outputs in
  one vector with a continuous assignment and tests that.
- A d_cosim wrapper with one 61-bit output port hung ngspice (no progress in 300 s). The
  Icarus shim keeps one 32-bit word a port. The outputs now leave on two ports of 29 and 32
  bits, which keeps the node order of one vector. Verilator's shim has the same limit
  (`1 << i` on an int), so a Verilator build would need the same split.
- The smoke deck stopped with "timestep too small" at the first ref rise after the loop was
  closed mid-run, whatever the d_cosim delay. It ran only when the step was capped. The
  deck now uses a 100 ps maximum step (200 ps also passed).
- `ref` is a SystemVerilog keyword, so the clock port is named `ref_clk`.

## Oscillator and bias (second cut)

- **DR-21.** The bias start-up pfet of 0.42/20 lies in a model bin that is invalid at ss, and
  `ng_nomodcheck` hid it. Fix: L 15. The operating point of every block now runs at each corner
  without `ng_nomodcheck` (`benches/op/op.py`): no block stops on a model error; the warnings
  left are the kit's parameter notes and the divider's gmin stepping.
- **Ring drift about 15 % (DR-29).** ibn_vco was a plain copy of the beta multiplier's current,
  which rises about 53 % from -40 to 125 C. Fix: about three quarters of ibn_vco is now copied
  from the V/R pump reference (which falls about 8 % over the range). d is now 4.1 % at tt,
  7.6 % at ss_hot and 3.8 % at ff_cold (osc bench), still over the 3 % asked: the bottom
  bands follow the starving current alone and rise with temperature, while the top bands
  carry the ring's own slowing when hot. Open; a fixed load on every node or the re-centering
  path of DR-29 is the next step.
- **Off-capacitance of the bank (DR-19).** The floating bottom plates of the off units were
  pumped by the switch junctions, so the ring sped up for microseconds after its band was set.
  Fix: narrower switches and a short pfet pull-up (gate on vbp) on every bottom plate. A first
  pull-up of 0.42/8 gated by the band bit hung 28 fF of channel on each plate and pulled band 15
  at tt down to 655 MHz. A band change from 7 to 8 while running at ff_cold settles within
  0.2 % in 7.3 ns and does not creep over the next 105 ns.
- **The ring still crept for hundreds of nanoseconds after its band was raised from 0.** In an
  open-loop deck of the bias block, ring, idle pump, divider input stages and buffer, with the
  band raised from 0 at 20 ns as the logic does after reset and vctrl held, the frequency over
  20 ns windows from 100 to 500 ns rose 0.11 % at tt (band 13), fell 0.12 % at ss_hot (band 15)
  and moved 0.02 % at ff_cold (band 9). With the band set at the operating point the same deck
  held within 0.001 %, and every bias node within 0.1 mV. Cause: a plate whose switch opens
  starts at 0 V, the switch's junction lifts it to about 0.3 V, and the weak 0.42/1 pull-up then
  raises it over microseconds while the junction's capacitance falls. Fix, built on a branch
  and not in the tree yet: a 0.42/0.15 pull-up on vbp with a 0.42/0.15 pfet in series gated by
  the bank's bandb line, so that it is off while its switch is on. The plates then settle within
  35 ns and the ring holds within 0.0014 %, 0.0009 % and 0.0026 % at tt, ss_hot and ff_cold
  (scratch deck, schematic). Open before it is taken: an off plate now peaks 0.24 to 0.28 V
  above vdd, and the osc bench, which times its ring in the first nanoseconds after the
  operating point, reads 4.5 to 6.1 % above the settled ring at its 800 MHz lock point (3.3 and
  0.3 % before), so its ring decks must first be timed after the plates settle. With the fix,
  the osc ring runs 0.2 to 2.8 % fast just after the operating point and settles with a time
  constant of about 12 ns, slowest at low vctrl (band 15 at the window's low end within 0.05 %
  from 46 ns at tt, 50.5 ns at ss_hot, 40 ns at ff_cold). Counting the osc bench's 4 edges from
  60 ns instead of 2 ns brings its band ends within 0.02 % of the settled ring and keeps the
  range, overlap and overlap-rule rows met at every corner (ss_hot's overlap rule 18.38 % against
  15.59 % needed), but costs 11.7 to 14.6 core-minutes a corner against 2.3 to 3.5 (branch runs,
  two sessions). Its straight-line 800 MHz lock point then lands about 768 MHz at tt, 780 at
  ss_hot and 798 at ff_cold, because the band's curve is not straight there. Both changes
  wait for a cheaper settled start.
- **Bottom of the range at ff_cold.** Band 0 ran at 435 MHz there. Fix: MIM units of 1.35 um
  instead of 1.2 um.

- **The osc bench failed CI at ff_cold.** Each of its decks had its own 18-minute time-out, and
  beside the three loop benches one ff_cold deck took longer, so the corner gave no figures.
  Fix: the decks have no time-out of their own; the bench's limit in the configuration (now
  45 minutes) stops it.

## Ring bias: supply figures

- The vco document gave ibn's change with the supply as about 1 %/V. A DC sweep of the bias
  block and the vco's current-setting path from 1.71 to 1.89 V gives 9.7 to 10.1 %/V for ibn and 10.8 to 11.4 %/V for the ring's fixed starving
  current over the three corners. Cause: the beta-multiplier core has no cascodes, and its own
  current moves about 13 %/V at tt; the output pfets add only a few %/V. Fix: the osc bench now
  sweeps the path at every corner and prints the three figures, and the documents state them.
  No device was changed, because the spur figure assumes a quiet supply.
- The pushing in the jitter budget was taken at band 13 and vmid (and in the vco document at a
  vctrl interpolated between the window's ends), not where the loop settles. Fix: the model
  bench measures the pushing again at the 800 MHz lock point, on the loaded ring with the lock
  point's band and vctrl, and the budget's supply term uses that figure. At tt it reads
  252 MHz/V at band 13 and 0.853 V, against 301 MHz/V at vmid. The supply term falls from 6.74
  to 5.48 ps and the estimate from 10.53 to 9.43 ps (model bench at tt, commit 040d9bd), the lock
  point having also moved from trim 2 at 0.847 V to trim 3 at 0.853 V.

## Oscillator bench run time

- The ring decks ran at a 30 ps largest step, not the 25 ps the bench named: `f"{25e-12:.0e}"`
  prints `3e-11`. At -40 C that step left Newton at 12 to 15 iterations a time point with about
  one point in five rejected (the divider's TSPC flops; 5 to 6 at 27 and 125 C), so ff_cold took
  18 minutes. Fix: a 20 ps step, printed as given; the top bands read up to 0.5 % higher.
- At ss_hot 14 slow points ran short of four edges and were run again from scratch, each in a
  deck of its own. Fix: the bench sizes a point's run from the bands it has finished, and three
  ngspice sessions in pipe mode take the points one at a time, so the netlist is read three
  times a corner instead of once a deck.
- `band_step.py` still passed a `minutes` argument that `ngspice()` no longer takes, so it would
  have stopped with a TypeError. Fixed; not run since.
- The ring decks carried the whole divider, 703 of the deck's 1,018 transistors, and device
  loading took 80 % of each point's time (13.5 s of 17.0 s at tt, band 15 at 0.215 V over
  8.5 ns, 440 time points). Fix: the ring decks of the osc and model benches keep only the
  divider's two input inverter stages on each phase (64 transistors and their wire loads),
  which is the load the ring sees from the divider; `divider_front()` stops the bench when a
  redrawn divider input has another shape. Every ring point at tt moved by at most 0.004 %; at
  ff_cold every point by at most 0.015 % except band 15 at the window's top and at vdd (+0.047 %
  and +0.038 %), so f_high moved from 1578.9 to 1579.7 MHz and the least overlap from 82.9 to
  83.0 %. The bench went from 6.1 to 1.2 minutes at tt and from 8.7 to 1.5 at ff_cold (16.5 to
  3.2 and 20.0 to 3.6 core-minutes), each run alone.
- Stepping vctrl within one run does not save time. The ring's bias settles with a time
  constant of about 6 ns after a step (tt, band 15, 0.215 to 1.479 V: 832 MHz just after,
  1110 MHz 8.5 ns later, 1215 MHz settled), so each level would need about 37 ns to settle
  within 0.1 %. Every point keeps its own operating point in the same ngspice session.
- With the divider cut, a ring point's operating point at -40 C takes about 1 s (10 s with the
  whole divider, where dynamic gmin stepping failed first), so the ring decks keep gmin
  stepping.
- **Timed from 15 ns again.** The 60 ns start was set on the ring before its off plates got
  their gated pull-ups. On today's ring the model bench's points read within 0.016 % from 15 ns
  of their 60 ns frequencies at every corner, so the osc bench now counts from 15 ns too.
  `signoff sim` of the osc bench (schematic, tt alone, then ss_hot and ff_cold side by side at
  load 9 to 14): 4.4, 6.4 and 6.8 core-minutes and 1.5, 2.2 and 2.5 minutes, against 16.2, 17.4
  and 18.9 core-minutes in the CI run of b3b59e4. Every row's figure is unchanged; f_high moved
  by 0.1 to 0.2 MHz, pushing at ss_hot from 326 to 327 MHz/V and the least Kvco share at
  ff_cold from 0.645 to 0.646 per volt.

## Model bench run time

- The model bench's path deck took 56 s for its operating point at ff_cold, because both gmin
  methods failed before source stepping. Fix: `.option gminsteps=0` in that deck at ff_cold,
  9 s, with every fb, q and ph0 edge unchanged. At tt the same option started the counter in
  another state (fb 0.68 ns later, path delay 2396.4 against 2396.3 ps), so it is used at
  ff_cold alone.
- The bench ran four ngspice runs at once, and at tt the jitter budget's decks ran after the
  lock runs. Fix: three runs at once; one takes the path deck, then the pump and filter, the
  others the noise decks, and each then joins the ring sessions while points remain. The
  bench went from 16.1 to 6.2 minutes at tt (34.0 to 17.9 core-minutes) with every figure
  identical. The four charge-kick decks of the jitter budget are now about ten of those 17.9
  core-minutes.
- The edge table ran after the blocks. Fix: it starts at the bench's start in its own three
  sessions beside the blocks' three runs, and the path run also takes the noise decks left.
  Every figure is unchanged; the table is identical whether split into two sessions or three.
  At tt with two runs at a time the bench went from 29.1 to 21.3 minutes on a shared machine
  (`signoff sim`, schematic). About 40 of its core-minutes at tt are ngspice: the edge table
  about 20, the four charge-kick decks about 12, the rings 3 to 4.5 and the path deck 3.
- The charge-kick decks ran at a 2 ps largest step, 97,964 points each. At 6 ps the jitter moved
  from 39.10 to 39.095 ps (ring stages 3.55 to 3.54 ps) and the decks took about a third of
  the time (scratch run at tt with that run's own loop), so they run at 6 ps. A 6 ps step with
  the kicks from 35 ns gave 41.7 ps, the ring not yet settled, and was not taken.

- In the CI run of b3b59e4 the model bench took 49.9, 46.1 and 54.8 core-minutes at tt, ss_hot
  and ff_cold. Scratch copies of that run's tt decks took this much user time:
  a ring point 15 to 18 s (86 or 87 of them a corner, and 2 more for the pushing at tt), each of
  the four charge-kick decks 58 s, each of the four offset decks 31 s, the path deck 98 s, the
  pump's DC sweep 83 s, the pump's phase sweep 10 s, and the bias pole, filter and taps under a
  second each. Of the Verilator runs, each of the 65 lock runs took about 4 s (the sequencer's
  calibration, about 38,000 reference cycles), the scenarios 154 s and each spread run 7 s. The
  edge table, the interpolator bench's own code, took 208 + 256 + 261 + 170 s of wall time.
- The ring points waited 60 ns for the bank's off plates, as in the osc bench, but on the quiet
  ring bias the frequency settles much sooner. On every ring point of that CI run, the same four
  edges counted from 15 ns read within 0.013, 0.016 and 0.012 % of those counted from 60 ns at
  tt, ss_hot and ff_cold (worst band in the table below), which is the scatter of a four-edge
  window, and within 0.1 % already from 8 ns. Fix: the model bench times its ring points from
  15 ns. Band 15 at vlo then takes 5 s instead of 18 s and band 0 at vhi 9 s instead of 15 s
  (tt, scratch decks). The osc bench kept 60 ns at first and now counts from 15 ns as well
  (oscillator bench run time).

  | band | tt (%) | ss_hot (%) | ff_cold (%) |
  |---:|---:|---:|---:|
  | 0 | 0.003 | 0.003 | 0.001 |
  | 1 | 0.001 | 0.003 | 0.001 |
  | 2 | 0.001 | 0.002 | 0.002 |
  | 3 | 0.006 | 0.004 | 0.001 |
  | 4 | 0.002 | 0.002 | 0.004 |
  | 5 | 0.003 | 0.005 | 0.003 |
  | 6 | 0.003 | 0.006 | 0.002 |
  | 7 | 0.001 | 0.002 | 0.005 |
  | 8 | 0.004 | 0.002 | 0.002 |
  | 9 | 0.007 | 0.008 | 0.003 |
  | 10 | 0.004 | 0.007 | 0.001 |
  | 11 | 0.009 | 0.012 | 0.006 |
  | 12 | 0.007 | 0.010 | 0.010 |
  | 13 | 0.013 | 0.016 | 0.008 |
  | 14 | 0.012 | 0.014 | 0.010 |
  | 15 | 0.008 | 0.014 | 0.012 |

- At ss_hot the slow bands run below the ring pool's frequency guess, so about 20 points a run
  fell one edge short and were run again, or were run at once to 2.5 times their first length.
  Fix: the model bench's pool gives a point whose first length may hold fewer than 4.5 periods,
  by its neighbours' periods at the same vctrl, temperature and supply, a first length of
  4 / 0.9 of those periods. The final ss_hot run had no point run again.
- The pump's DC sweep solves ten bias blocks every 10 mV, and at every point of the sweep the
  bias block's Newton iteration fails and dynamic gmin stepping takes over (also with `itl2` at
  300 or with `noopiter`), about 0.45 s a point. Fix: the sweep steps on the 61 points of the
  grid that the parameter file takes (vdd / 60), 25 s instead of 83 s. The shares at tt are
  unchanged; at ss_hot and ff_cold they are the sweep's own points instead of interpolated
  between 10 mV points.
- The path deck ran to 46 ns. From the second fb edge on, every edge gives the same delay
  within 0.2 ps (2400.0, 3008.4 and 1865.4 ps at tt, ss_hot and ff_cold). Fix: 38 ns, which
  leaves two or three edges after 14 ns, 83 s instead of 98 s.
- The jitter budget's offset decks ran 90 ns and counted from 50 ns. On the CI run's four decks
  the gains on vbp and vbn from 20 to 40 ns are within 0.01 MHz/V of those from 50 to 90 ns.
  Fix: 40 ns, 16 s instead of 31 s a deck. The charge kicks start at 35 ns instead of 60 ns,
  49 s instead of 58 s a deck. The note above turned 35 ns down on the ring of that time, which
  had not yet settled. On the quiet bias the ring-stages term reads 3.83 ps with the kicks from
  60 ns and from 35 ns (two `signoff sim` runs at tt), and the kick fit's rms residual rises
  from about 15.5 to 17.5 fs.
- Result, every block a schematic, commit 90825ff with `signoff sim` at each corner in turn on a
  shared machine at load 7 to 14 (the CI run of b3b59e4 before the slash):

  | figure | tt | ss_hot | ff_cold |
  |---|---|---|---|
  | bw_min_mhz | 1.634 / 1.633 | 1.663 / 1.662 | 1.807 / 1.807 |
  | bw_max_mhz | 2.208 / 2.208 | 2.436 / 2.437 | 2.646 / 2.647 |
  | peaking_max_db | 1.143 / 1.144 | 0.904 / 0.904 | 1.341 / 1.341 |
  | emi_reduction_db | 13.84 / 13.84 | 13.86 / 13.86 | 13.81 / 13.81 |
  | cal_err_ratios | 0 / 0 | 4 / 4 | 0 / 0 |
  | lock_points_failed, scenario_failures | 0, 0 / 0, 0 | 0, 0 / 0, 0 | 0, 0 / 0, 0 |
  | jitter_ps (estimate) | 9.43 / 9.37 | | |
  | core-minutes | 49.9 / 40.3 | 46.1 / 37.9 | 54.8 / 48.6 |
  | minutes | 13.0 / 14.4 | 14.3 / 14.1 | 13.0 / 21.2 |

  Every ring point moved by at most 0.014, 0.016 and 0.011 % against the CI run. The jitter
  moved because the lock point's vctrl moved by 18 uV (0.853438 to 0.853456 V), and the kick
  fit's mean sensitivity moves by several per cent with it (ring stages 3.94 to 3.83 ps),
  which is the estimate's own scatter. Core-minutes on this machine rise with its load: the
  edge table's sessions took 524 to 642 s at ff_cold against 206 to 245 s in CI. Held to three
  cores (taskset), the same bench took 34.5 core-minutes at tt and 33.0 at ss_hot, 15.4 and 13.1
  less than in CI.
- Run side by side on the same machine, eight ring points at tt (bands 0, 5, 10 and 15 at vlo
  and vhi, one ngspice session each way) took 125.2 s of user time timed from 60 ns and 47.2 s
  from 15 ns, about 10 s less a point, with every frequency within 0.004 %. Over 86 to 88 points
  that is about 14 core-minutes a corner, and the path deck and DC sweep about 1 more (2 more
  at tt with the offset and kick decks).
- The logic bench's fit uses the same code: `make logic-figures` took 6.3 minutes and 13.5
  core-minutes (the fit 3.7 and 10.8) with 0 failures in 15 scenarios, against 10.6 and 26.7 in
  the CI run of b3b59e4.

## Divider, selector and interpolator (second cut)

- **A tap net shorted a counter flop.** The new q tap was named `qb`, already the q-hold
  flop's stage-3 node, so q rose every 2 to 4 ring cycles. Fix: tap nets are named `*_tap` and
  each new net was checked to have one driver.
- **The selector's buffers met slow inputs (DR-24, DR-26).** The long-channel first stage
  needed for matching, behind the old d driver, gave a 594 ps bus rise at ss_hot. Fix: d
  outputs 5/10, mux stacks 1.6/3.2 and transmission gates 2.5/5, which give 176 ps; the
  buffers then drive the 32 slices with 59 ps rising and 54 ps falling edges at ss_hot. The
  3-sigma even/odd skew is 1.9 ps, estimated from the kit's threshold matching and simulated
  delay sensitivities (no Monte Carlo run).
- **Previous-count memory (DR-25, DR-31).** div now makes pchg from d8 falling to q rising, and
  a 16 um pmos precharges the summing node. fb after M = 7 and after M = 8 differs by 0.18 ps
  at ss_hot, 400 MHz, w = 16 (`benches/interp/pchg_memory.sp`).
- **The interpolator bench's 20 ps step is no longer accurate enough.** With 55 ps edges on ae
  and ao, 20 ps at trtol 7 moved edges by up to 0.5 steps against a 5 ps step, and trtol 1
  cut that to 0.16 steps, not the 0.04 wanted. Open.
- **Open: code 0 sits 0.76 steps below codes 1 to 5** in the interp bench at tt, 800 MHz
  (INL 1.42 steps); not explained yet.

## Interpolator bench in sign-off

The interp bench now runs each code's fb edge as its own transient from the precharged
operating point, in ngspice sessions that load the models once and take a chunk of codes
each (`bypass`, fb alone saved, KLU, trtol 1, 10 ps largest step), two sessions at a time, one
fixed-seed mismatch sample a run. Figures below are schematic, ss_hot, `signoff sim` runs.

- **The slot reference precharged too briefly.** Slots of 7 ring periods at 800 MHz precharge
  the summing node for 1.9 ns, while the divider precharges for M - 5.5 periods (13 ns at
  M = 16), and the fully precharged edges differed from the slot edges by up to 2.4 steps.
  Fix: the reference deck uses slots of the divider's own count (8 at 400 MHz, 16 at 800 MHz),
  q high for 3 periods and pchgb high until d8 falls.
- **Code 0 after code 255 in the reference.** The tsel change 2.5 periods before d0's edge left
  code 0 0.18 steps early at 800 MHz. Fix: the reference warms up on its first code. In the
  core creg changes tsel 1.5 periods before d0, so the wrap also deserves a look in the loop
  bench's tsel step (not checked yet).
- **The precharge release must be simulated.** Starting each code with the precharge already
  released skewed the 800 MHz edges by -0.16 to +0.21 steps, because pchgb rises 1.4 periods
  before d0 and still acts on the edge. Each code's transient starts before pchgb rises.
- **The model bench's oscillator import hid the interpolator's measurement module** (both are
  named `measure`). The interpolator bench loads its own by path.
- **The step against its cost.** Against slots at a 5 ps step on 16 codes (`make
  interp-check`): a 20 ps largest step left edges 0.20 steps off at 800 MHz, 12 ps 0.089,
  10 ps 0.062 (400 MHz 0.043), 5 ps 0.054. At 10 ps one sample costs 37 core-minutes, over
  the 35 budgeted, and code 255 at 800 MHz is 0.062 steps off, over the 0.05 wanted; every
  other code is within 0.039. 10 ps was kept because sample 1 lies near the limit.
- **Where the minutes went.** Each code's operating point took 0.1 to 0.17 s against 4.4 to
  7.9 s for its transient. An edge took 566 to 988 points at 6.5 to 8.6 ms a point, about 80 %
  of them at the 10 ps limit, most in the quiet time before the selected phase's edge and on
  the summing node's slow ramp. `gminsteps=0` changed neither the operating point nor any edge.
- **A finer step does not meet the check.** Code decks at a plain 5 ps step are 0.054 steps
  (800 MHz) and 0.051 (400 MHz) from the 5 ps slot reference, and a cubic crossing instead of
  the linear one moved the 10 ps figure only from 0.062 to 0.058. At 400 MHz, slots of 8 and
  16 periods moved code 0 by 0.85 ps against the code decks: the divider's finite precharge
  leaves a code-dependent residue that the fully precharged code decks lack, which sets a
  floor near 0.05 steps.
- **Steps where the edge is.** Each code now takes steps of up to 60 ps until 0.2 ns before its
  selected phase's flop edge, and about 9 ps from there to fb's edge. ngspice has no largest
  step that changes within one transient, so the deck holds a pacer: three 11 GHz sines, 60
  degrees apart, each across a 1 pF capacitor tied to nothing else, restarted for each code.
  fb's crossing is the cubic through its four nearest samples. On the check's 16 codes the
  Newton iterations fell 24 %; the check reads 0.049 steps at 800 MHz and 0.038 at 400 MHz
  (code 255), and sample 1 took 32.2 core-minutes beside other runs (INL 1.066 and 2.081
  steps, as before). A two-phase pacer caused about 135 rejected points a code and saved
  nothing; chgtol=1e-16 at 40 ps cost 34 % more points.
- **Mismatch reaches the devices.** signoff's header sets the kit's mismatch switch and the
  seed; codes 2 and 3 of seed 1, run in different sessions, gave the same edges to seven
  digits, and seed 2 moved the 400 MHz edges by about 92 ps. Samples 1 and 2: 400 MHz 1.06 and
  0.69 steps, 800 MHz 2.07 (code 198) and 1.13 steps, 37.1 and 37.0 core-minutes each. Sample
  1 misses the 2-step limit on the schematic.
- **The model bench's edge table** is simulated in its own run at its corner (800 MHz, no
  mismatch, three sessions) with div's own register driven by the ring's eight phases; each
  divided phase's spacing error is added to the codes that use it. At tt the table's peak is
  0.98 steps (code 255), the phase spacing errors +0.63 to +0.66 steps on d1 to d3 and d5 to d7,
  0 on d0 and d4, and -0.68 on d8, 14.9 core-minutes; emi_reduction 13.84 dB with it, as with the former
  committed table.
- **Where the 400 MHz cost is.** In the CI run of b3b59e4 the 400 MHz sessions of sample 1
  took 2.6 times the wall time of the 800 MHz ones, but they ran while all eight samples
  shared the cores. Run on the check's 16 codes outside sign-off, one session a frequency, a
  400 MHz code took 607 time points and 1946 Newton iterations (1.9 s of transient) against
  543 and 1752 (1.8 s) at 800 MHz, so 400 MHz is about half of a sample's cost. In the 400 MHz decks the edge comes
  about 2.9 ns after the selected flop edge, as at 800 MHz, and d, ae and ao switch in the
  first 1.2 ns of it.
- **A cheaper 400 MHz deck.** Each idea below was tried on the check's code decks alone,
  outside sign-off, against the slot reference of a `make interp-check` run. The table gives
  the check's worst edge at 400 MHz, then at 800 MHz where those decks changed.

  | change | check (steps) | iterations a code |
  |---|---|---|
  | none | 0.038, 0.049 | 1946, 1752 |
  | pacer at 5.5 GHz at 400 MHz (its step equal to 800 MHz's in steps of T/256) | 0.087 | 1490 |
  | pacer at 7 GHz at 400 MHz | 0.066 | 1581 |
  | window opened 0.1 ns after the flop edge | 0.094, 0.264 | 1923, 1725 |
  | window opened 1.0 ns after the flop edge | 0.078, 0.409 | 1808, 1596 |
  | trtol 7 with the pacer at 21 GHz | 0.039, 0.056 | 1816, 1714 |
  | 200 ps largest step, pacer unchanged | 0.037, 0.054 | 1826, 1705 |
  | pacer decaying in 2 ns | 0.031, 0.056 | 1657, 1455 |
  | pacer decaying in 1 ns | 0.050, 0.086 | 1498, 1312 |
  | pacer decaying in 1.4 ns, 200 ps largest step | 0.034 | 1462 |
  | pacer at 22 GHz at 800 MHz | 800 MHz 0.064 | 800 MHz 2831 |

  The 1.4 ns row is kept. On the summing node's slow ramp the pacer's sines decay with
  a 1.4 ns time constant, and up to the window the step may reach 200 ps. `make interp-check`
  at commit 8b5b662 reads 0.034 steps at 400 MHz and 0.049 at 800 MHz (both code 255), 7.6
  core-minutes. The 800 MHz decks are unchanged to the byte, so the model bench's edge table
  and emi_reduction do not move. Note that the finer 800 MHz pacer read worse, not better:
  the 800 MHz figure sits at the slot reference's floor near 0.05 steps, and every change
  tried there went over the limit.
- **Sample cost with the 400 MHz deck.** `signoff sim` at ss_hot, samples 1 and 2, commit
  8b5b662, beside other runs (load 5 to 13): 15.3 and 15.7 core-minutes, 8.2 and 9.2
  minutes. Sample 1 reads INL 1.050 steps at 400 MHz (code 194) and 2.081 at 800 MHz, DNL
  0.165 and 0.310, sample 2 0.703 and 1.142 (CI 0.685 and 1.142). Against CI's sample 1 the
  400 MHz edges moved by 0.071 steps on average and 0.103 at most, and the INL by at most
  0.032 steps (code 221). The 800 MHz tables are the same to the last digit. A 400 MHz code now averages 384 time points in these
  sessions against 525 in CI's. The former decks, run the same way just after on sample 1,
  gave CI's figures exactly and took 17.1 core-minutes (8.8 minutes); their 400 MHz sessions
  took 502 s of wall time against 373 s now, the unchanged 800 MHz ones 525 s against 547 s.
  A sample costs about 10 % less, which at CI's load would be about 22 of its 24.6
  core-minutes, still over the 15 wanted. The 800 MHz half is now the larger part of the cost.
- **Open: the interpolator bows by 4 steps at ff_cold.** In the CI run of this landing the
  model bench's 800 MHz tables (no mismatch) peaked at 0.98 steps at tt (code 255) and 1.13 at
  ss_hot (code 0), but at 3.99 steps at ff_cold: the error falls from -1.67 steps at code 0 to
  -3.99 at code 32 and rises to +2.55 near code 200, a smooth bow across each divided phase
  rather than a single bad code. The likely cause is the summing node's RC (res_high_po low,
  -40 C) falling short of the phase spacing, which the RC-curvature term of the INL budget
  does not cover at that corner; not checked yet. The INL rows judge ss_hot only, and
  emi_reduction at ff_cold is 13.81 dB with this table.

## 800 MHz INL: the divider's output stage

The 800 MHz INL misses its row in four of eight samples, and a review traced it to the
divider's output stage: mux 0 takes its enables from `tselb`, a minimum inverter into which
dm0's edge couples, while the other seven muxes have theirs on the rails, and each phase's
mux stacks and flop output inverter carry mismatch that reaches every code of that phase.

- **Trial: a strong local tsel pair for mux 0.** `tselb` from an n 1.0 / p 2.0 inverter, a
  local copy of tsel from a second one for mux 0's other enables, each net with a 4 x 4 um MIM
  capacitor to vss. The interp bench's 800 MHz decks at ss_hot (schematic, 256 codes, run
  outside sign-off with sign-off's header and start-up file, which reproduced CI's sample 7 to
  the last digit at 2.377 steps before the change): without mismatch code 0 reads 0.76 steps
  (1.62 in the review's run before the change, not rerun here), still 0.37 steps off code 255
  at the wrap. With mismatch, seeds 1 to 8 read
  1.57, 1.77, 1.36, 1.12, 1.20, 1.58, 2.25 and 2.86 steps, against 0.89 to 2.38 in CI with
  four over 2. The added devices shift every later mismatch draw, so a seed is not the same
  sample before and after and only the spread compares; two of eight are still over 2. The
  trial is kept in history (merge dfd9f0c), not in the tree.
- **Trial: larger per-phase devices.** Over the strong tsel pair, each mux stack at n 3.2 /
  p 6.4 with L 0.3 and each register flop's output inverter at n 1.0 / p 2.0 with L 0.3 (four
  times the gate area, the same drive), measured the same way: code 0 without mismatch reads
  1.42 steps, and seeds 1 to 8 read 2.02, 1.99, 1.19, 2.06, 1.92, 1.98, 2.04 and 3.63 steps,
  worse than the first trial. The larger gates slow the edges from the flop's stage 3, which
  the bench drives through a fixed n 0.6 / p 1.0 stand-in, so each phase's delay grows more
  sensitive to what mismatch remains. Kept in history (merge 3e7fd83), not in the
  tree. Left to try: sizes chosen from the kit's Pelgrom terms with the stage-3 drive scaled
  with its load, and d8 chosen at register r0's D
  input (tsel ? d0c : q1, sampled on ph4) so that all eight output paths are the same
  inverters with no mux in the clock-to-output path; that change needs the interp bench to
  drive the divider's whole register, since its stand-in flop edges are fixed per phase.

## Pump bench

- **The zero-charge search wandered.** At trtol 7 the charge a cycle is resolved to 0.1 to
  0.3 fC, so a secant search on 1 to 2 ps steps went nowhere. Fix: a pair of runs 10 ps
  apart, interpolated to zero charge.
- **Over 10 minutes at ff_cold.** The divider-loaded ring decks took about 2.5 minutes a round
  and the searches ran one at a time. Fix: a 6 to 18 ns ring window, the band search started
  from bands 11 and 15, and searches in pairs.
- **A balance beyond the sweep gave no figure.** With a 2 uA leak into vctrl (a planted
  miswire of one DN trim switch) the net charge stayed between -50 and -26 fC over the
  -300 to +300 ps sweep, and the bench stopped in its zero search instead of reporting the
  spur. Fix: the search starts where the sweep's line crosses zero, up to 0.4 of a reference
  period away.
- **The zero search missed at a large offset.** Near +960 ps the charge scattered by about
  0.5 fC from run to run, more than its change over a 10 ps pair, and three pairs failed to
  bracket zero. Fix: each pair that misses is followed by one twice as wide.
- **The pump's rows were taken at trim 11 at every corner**, while the loop locks at lower
  trims, so ref_spur, Icp*R and the compliance window described a pump current up to twice the
  one in use, and the planted trim-switch fault was caught only because trim 11 sets the switch
  it breaks. Fix: the bench picks its trim by the sequencer's arithmetic (the count span
  from the lock point's gain times vhi - vlo, N = 16, the trim whose (10 + trim) times the span
  is nearest the sequencer's product), 2 at tt, 7 at ss_hot and 0 at ff_cold, and takes every
  figure there: ref_spur -73.86, -75.10 and -73.22 dBc, Icp*R 0.285, 0.385 and 0.250 V
  (schematic, `signoff sim`, pump bench). The loop bench still presets its own trim by a rule
  that holds Icp*Kvco at the first ring's typical value (3, 8 and 0), about 7 % higher at tt
  than the sequencer's; the two rules are not yet one (open).
- **The faulty pump stopped the bench at the window rules.** With a trim switch's drain on
  vctrl, UP (25.1 uA) and DN (26.9 uA) broke the 5 % rule before any spur was measured, and a
  bench that stops gives signoff no figure. Fix: the bench reports the missing window and
  still measures the spur: -31.88 dBc at ss_hot, where trim 7 sets the broken switch; at tt
  (trim 2) the switch is off and the row holds (-73.56 dBc).
- `.option gminsteps=0` saved nothing on an ff_cold ring deck of this bench (51.4 s against
  51.6 s), so it is not used here.
- The pump decks ran a reference cycle past the judged ones (84 ns). Fix: they end at 67 ns;
  at ff_cold the search deck went from 62 to 45 s with identical figures. The far band's
  second ring point was always run; it now runs only when that band is nearer the target,
  and the DC deck runs beside the search. At ff_cold, one run at a time on a shared machine,
  the bench took 6.4 minutes against 6.8 at two. Every point of the DC deck's sweep goes
  through gmin stepping at every corner (cause not found); with gminsteps=0 on the ff_cold
  ring decks the operating point fell from 11 to 8 s but the ring moved 0.01 %, so they keep
  gmin stepping.
- With `TrimProduct` 3900 the pump bench picks trims 2, 8 and 1 at tt, ss_hot and ff_cold and
  the loop bench 2, 8 and 0 (`signoff sim`, commit 8d888eb). At ff_cold 798 MHz lies midway
  between bands 9 and 10 at vmid: the pump bench's ring decks read 769.1 and 827.7 MHz, so it
  takes band 9 (0.7 MHz nearer), and the loop bench's read 768.2 and 827.7 MHz, so it takes
  band 10 (0.2 MHz nearer). The two bands' gains differ (516 and 613 MHz/V), hence the trims.
  The planted pump fault, which needs an odd trim, is now seen at ff_cold: -22.8 dBc at trim 1
  against the -35 dBc limit (a scratch copy with the patch, `signoff sim`).
- **The trim's linearity had no row, and the fault left ref_spur.** The sequencer holds
  bandwidth by taking the pump current as (10 + trim) units, and nothing but the planted fault's
  spur at an odd trim checked the pump against that. With the quiet ring bias the pump bench
  picks trims 2, 8 and 0 at tt, ss_hot and ff_cold, all even, so with the fault ref_spur holds
  (-73.14, -72.42 and -72.43 dBc). Fix: after its sweep the DC deck holds vctrl at vmid and
  steps the trim through 0 to 31 (32 operating points, under 2 s of a deck that runs beside the
  search), and the row pump_trim_linearity holds every UP and DN current within 5 % of its
  share, (10 + code) tenths of the same side's current at code 0. The error grows smoothly
  with the code and is about three times larger on UP (cause not examined). With the fault, UP
  is one unit short at every odd code, and the row reads 9.29, 9.24 and 9.32 % (code 1) at tt,
  ss_hot and ff_cold. At ff, 125 C and 1.71 V the bench picks trim 17, and both rows there
  miss: 9.25 % and -31.83 dBc (a scratch copy with the patch, `signoff sim`).
- **Figures on the quiet ring bias** (schematic, `signoff sim`, commit 68b88f6). The ff, 125 C,
  1.71 V column is the `at` point of ff_cold, run with it. The ff_cold runs shared two cores, so
  their minutes are long.

  | figure | tt | ss_hot | ff_cold | ff, 125 C, 1.71 V |
  |---|---:|---:|---:|---:|
  | band, trim | 13, 2 | 15, 8 | 10, 0 | 11, 17 |
  | lock point (V) | 0.8451 | 0.7213 | 0.9087 | 0.9207 |
  | Kvco (MHz/V) | 498.16 | 347.75 | 608.66 | 235.68 |
  | ref_spur (dBc) | -73.69 | -72.33 | -74.25 | -91.93 |
  | Icp*R (V) | 0.2854 | 0.4077 | 0.2497 | 0.6076 |
  | compliance window (V) | 0.210 to 1.553 | 0.249 to 1.408 | 0.193 to 1.654 | 0.293 to 1.304 |
  | trim_error_max_pct, UP low at code 31 (%) | 1.450 | 1.635 | 1.349 | 1.835 |
  | DN at code 31 (%) | -0.469 | -0.518 | -0.464 | -1.062 |
  | static offset (ps) | -5.86 | -11.84 | +7.47 | -10.05 |
  | minutes, core-minutes | 1.37, 2.53 | 1.48, 2.24 | 5.39, 7.24 | 3.23, 2.68 |

## Filter bench rows

The filter bench had no rows, so signoff ran it under none. It now has two of the project's
own: the preset's settling to 1 mV within the sequencer's wait of 4,096 reference cycles
(81.92 us), and the leakage at vctrl over the taps within 15 nA, the current that costs 20 ps
of static phase error at ss_hot's least pump current (trim 0, about 15.8 uA). Figures
(schematic, `signoff sim`, lpf bench): settling 37.1, 47.3 and 31.8 us, leakage 0.003, 0.110 and
0.003 nA at tt, ss_hot and ff_cold.

A third row holds the filter's series resistance, fitted with C1 and C2 from the impedance at
vctrl at 1 MHz and 1 GHz with the preset off, within 9.5 to 15.1 kOhm: the span of R (10.0 to
14.4 kOhm) over which the model bench met the bandwidth rows, widened by 5 %. It gave 12.00,
14.37 and 10.03 kOhm. The planted filter fault (R1 drawn at half length) used to be aimed at
bandwidth_min through the model bench, whose rerun at three corners cost 22 minutes of CI; it
is now aimed at this row and reads 7.34 kOhm at ss_hot.

## Development decks, removed

The single-block decks that the first cuts were designed with were removed once a
specification bench covered them. Their last results, each rerun on the schematics at tt,
27 C, 1.8 V before removal (one ngspice run each):

| block | result |
|---|---|
| bias | ibn_vco 22.2 uA, ibn_ota 9.84 uA, icp_ref 19.9 uA, R 12.0 kOhm (Icp*R 0.501 V at trim 11); taps 0.651, 0.901, 1.151 V; power-down supply 0.59 nA; after a 1 us vdd ramp ibn_vco reaches 18 uA at 0.91 us |
| cp alone | UP / DN at vmid 19.8 / 20.1 uA (trim 0), 41.4 / 42.1 (trim 11), 80.0 / 81.9 (trim 31); window 0.21-1.57, 0.22-1.47, 0.24-1.32 V; idle follower error -8.3 mV at 0.9 V, -21 mV at 1.2 V |
| pfd | reset pulse 242 ps; the pump sees 12.2 ps at zero offset and +502.8 / -505.4 ps at +-500 ps, a gain of 42.3 uA/2pi at trim 11 |
| pfd, cp, lpf against the ring | 2.44 mV peak-to-peak ripple, 21.6 nA mean net current, 0.54 fC a cycle at trim 11 |
| vco alone | band 13 at 0.9 V: 787.3 MHz, 1.73 mW, ph0 to ph1 152.6 ps, ph0 to ph4 629.1 ps |
| creg | clock to output 423 to 475 ps, no wrong bit |
| psel | break-before-make 512 ps, make delay 664 ps, ae held at the rails |
| pi summing node | tau 1.87 ns, fb delay 1.80 ns, 234 / 497 nA static |
| obuf into 94.6 fF | duty 52.8 %, delay 221 / 249 ps, 20-80 % rise 79 ps, 0.48 mW, 1.0 mV when disabled |
| div counter | all 64 (m, ms) patterns right, 65 counts checked; counts right at 1.3 GHz, at 1.5 GHz m = 16 counted 18 |
| div phases | worst spacing error 3.29 ps at 800 MHz (d8 4.09 ps), 3.23 ps at 400 MHz (d8 4.79 ps); flop and mux delay 82 to 91 ps |
| div, creg, psel, pi settle at 800 MHz | least code settle margin 717.6 ps, worst fb period error 1.35 steps, no failures |

The interpolator's INL deck was not rerun; the interp bench replaces it. The co-simulation
smoke deck moved to `tests/logic/cosim_smoke.sp` (`make cosim-smoke`: 0 errors over ten
cycles). The summing-node memory and path-delay decks under `benches/interp/` now include the
kit from `PDK_ROOT` (rerun: M = 7 against 8 differ by 0.19 ps; ph4 to fb 2397.9 ps).

## Crossings

The block benches were run once, outside CI, at four crossings that the specification's ranges
allow but its three corners do not reach: ss at -40 C and 1.71 V with typical passives
(ss_cold), ff at 125 C and 1.71 V with typical passives (ff_hot_low), ss at 125 C and 1.71 V
with res and cap low (ss_hot_rc_low), and ff at -40 C and 1.89 V with res and cap high
(ff_cold_rc_high), on the schematics of commit c1ac29d. `python3 benches/crossings.py BENCH
CORNER` repeats a run (osc, pump, lpf, interp or op); it writes the corner's model header as
sign-off does and holds each bench to two ngspice runs at a time. Sign-off could run a crossing
as a corner of the project's own configuration, but every row without a corner list would run
there too, which CI cannot afford, so only the crossings that `at` reaches (temperature and
supply) are rows.

| figure | limit | ss_cold | ff_hot_low | ss_hot_rc_low | ff_cold_rc_high |
|---|---|---:|---:|---:|---:|
| lowest band at vlo (MHz) | at most 400 | 220.1 | 257.1 | 309.1 | 175.0 |
| highest band at vhi (MHz) | at least 800 | 1052.7 | 1227.7 | 984.4 | 1520.1 |
| least band overlap (%) | at least 10 | 68.3 | 67.2 | 51.1 | 82.1 |
| shared span against 2d + 1 % (%) | | 23.39 / 11.07 | 23.49 / 15.93 | 9.46 / 6.90 | 55.07 / 18.22 |
| drift d (%) | | 5.04 | 7.47 | 2.95 | 8.61 |
| ref_spur (dBc) | at most -35 | -69.92 | -77.59 | -79.91 | -75.15 |
| pump trim, static offset (ps) | | 3, -18.5 | 5, -11.4 | 20, -12.3 | 0, +11.1 |
| preset settle (us) | at most 81.92 | fails (hi from 0) | 39.16 | 28.34 | 51.03 |
| filter R (kOhm) | 9.5 to 15.1 | 11.574 | 12.824 | 10.766 | 13.381 |
| leakage (nA) | at most 15 | 0.0029 | 0.1102 | 0.1102 | 0.0032 |

Every band oscillated, the pump balanced and every block solved its operating point with the
kit's model checks on. Without mismatch the selector and interpolator peaked at 1.51 and 1.19
steps of INL at 800 MHz at ss_cold and ff_hot_low, against 1.64 at ss_hot (0.61, 0.50 and
0.63 at 400 MHz), so the mismatch samples at ss_hot stay the binding case.

- **The preset to the hi tap did not settle at ss_cold.** vctrl was 19.9 mV short at 80 us,
  just before the sequencer counts at 81.92 us, and 2.70 mV short at 120 us. Cause: the hi
  tap's transmission gates are nearly off at ss, -40 C and 1.71 V (about 0.62 V of gate drive
  on the nfet and 1.09 V on the pfet), so the tap's source resistance is 779 kOhm against 87 to
  145 kOhm elsewhere. The miss needs the slow process, the cold end and the low supply together
  (it passes at 1.8 V and at 0 C, and fails with either passive corner). Fix: the hi tap's two
  pfets are the kit's low-threshold pfet at the same sizes. At ss_cold the hi tap then settles
  in 31.8 us, the slowest tap in 47.0 us and the tap's source resistance is 84 kOhm (crossings
  run of commit d6465c2); at the three sign-off corners the rows hold (`signoff sim`: settle
  36.79, 47.17 and 28.61 us, R unchanged). The leakage at vctrl at ss_hot fell from 0.110 to
  0.008 nA: the figure is the net of about 0.3 nA of pfet and nfet drain-junction current, and
  the low-threshold pfets' junctions leak about a fifth as much. When the filter is drawn, these
  two pfets need the low-threshold implant.
- **The pump trim sits at its floor at ff_cold_rc_high.** The count span is 507 against 347 at
  ff_cold and Kvco 755 against 516 MHz/V, with Icp*R unchanged, so trim 0 leaves the loop gain
  about 1.3 times ff_cold's. Scaling ff_cold's greatest bandwidth by that ratio gives about
  3.4 MHz against the 3 MHz row. That is arithmetic; the model bench was not run there (open).
- **The divider's reload at ss_cold.** In the pump bench's full-divider ring deck, M = 16
  counted 18 every period at 1052 MHz (band 15 at the top of the pump's window), the reload
  signature of the divider section. It counts right at 982, 879 and 794 MHz, so only the top of
  band 15 above the range is affected.

### On the quiet ring bias

The passive crossings were run again on the tree with the quiet ring bias (schematic,
`benches/crossings.py`, commit 68b88f6). The fast process at 125 C and 1.71 V, with ff_cold's
passives low, is now held by `at` rows of the pump and filter benches; its column comes from
`signoff sim` at ff_cold, which runs the `at` point beside the corner.

| figure | limit | ss_hot_rc_low | ff_cold_rc_high | ff, 125 C, 1.71 V |
|---|---|---:|---:|---:|
| ref_spur (dBc) | at most -35 | -79.12 | -73.99 | -91.93 |
| pump band, trim | | 13, 26 | 13, 0 | 11, 17 |
| Kvco at the lock point (MHz/V) | | 179.41 | 774.44 | 235.68 |
| Icp*R (V) | | 0.8021 | 0.2509 | 0.6076 |
| trim_error_max_pct (%) | at most 5 | 2.242 | 1.140 | 1.835 |
| compliance window (V) | | 0.302 to 1.155 | 0.181 to 1.672 | 0.293 to 1.304 |
| preset settle (us) | at most 81.92 | 28.30 | 47.57 | 29.67 |
| leakage (nA) | at most 15 | 0.0081 | 0.0032 | 0.0081 |
| filter R (kOhm) | 9.5 to 15.1 | 10.766 | 13.381 | 10.935 |
| lowest band, highest band (MHz) | at most 400, at least 800 | 316.6, 986.6 | 162.7, 1509.7 | 355.3, 1247.5 |
| least band overlap (%) | at least 10 | 44.9 | 84.1 | 62.5 |
| drift d (%) | | 3.16 | 9.75 | 3.13 |
| shared span against 2d + 1 % (%) | | 7.49 / 7.32 | 60.84 / 20.51 | 15.1 / 7.25 |
| osc bench core-minutes | | 15.07 | 17.62 | 20.49 |

- **The pump trim still sits at its floor at ff_cold_rc_high** (open). The count span is 520
  against 409 at ff_cold, so by the sequencer's own arithmetic trim 0 leaves the loop gain
  1.34 times its target there, against 1.05 at ff_cold. The model bench was not run at this
  crossing, so its bandwidth is not known.
- **The bands' shared span holds by 0.17 % at ss_hot_rc_low** (7.49 % against 2d + 1 % =
  7.32 %), where the earlier ring had 9.46 against 6.90 %. No row judges this rule.
- **The oscillator at the fast process, 125 C and 1.71 V** keeps its rows with margin (the
  lowest band 44.7 MHz under 400), and an `at` run of the osc bench cost 20.5 core-minutes
  (33 minutes on two cores shared with other runs) against 2.7 for the pump bench and 0.6 for
  the filter bench. The osc bench therefore has no `at` row there.

## Planted faults

- In the first CI run with the two circuit faults, signoff patched the schematics in its copy
  of the project but simulated the netlists built before the patch, because a fault remakes
  nothing unless its `build` key says what: the faulty pump and model benches gave the clean
  figures (-72.39 dBc, -74.58 dBc). Fix: each circuit fault names `make build/BLOCK.spice` as
  its build.

## Control logic

- The spread ramp took one step on the cycle a changed ratio was applied, before the
  sequencer's window check could hold it, so lock dropped with δ above zero for one cycle. Fix:
  the ramp holds at δ = 0 on the edge that applies a changed ratio and while the check runs.
- The testbench's monitor of the shadow registers could never fire: it sampled the applied
  values after the update on both sides of its comparison, which a planted apply-at-any-time
  slip showed. Fix: the monitor takes the values before the edge and compares them after it.
- The first window check built two 42-bit products at once (13,451 generic cells after Yosys
  `synth`). One shared 29 × 16 multiplier over six cycles brought the logic to 8,081 cells.
- Icarus 13 rejects `inside` ("sorry: not supported"), so the register decode uses `case`.
- Around the model, a ratio change reached the closed loop before its window check: locked at
  N = 16 with RATIO 8 applied, the divider took the new ratio at once while lock stayed high for
  the eight cycles of the check, the phase error reached 10 ns with lock asserted, and the slip
  then set STATUS.lost. Fix: the divider keeps the ratio in use until the check is done.
- A ratio change that passed the window check kept lock through a transient of several
  nanoseconds (4086 to 3840 in band 13 reached 6.0 ns). A first fix kept lock only for a step of
  at most N/1024 and claimed lock again after `LockCycles` for a larger one; the ramp below
  replaced it.
- The band search kept the band nearest the target at vmid, which assumes each band's window is
  centred on vmid. At ss_hot the curves bend, so vmid sits 8 to 9 % below a window's top and 10
  to 12 % above its bottom, and between two bands' vmid points the lower band could miss the
  3.5 % margin while the upper one held the target: the model bench found cal_err at 10.375,
  10.5, 11.75, 13.25 and 15.125. Fix: when the band fails only one bound, the sequencer counts
  and checks the next band on that side once and keeps it if it passes. 14.875 and 15.0 still
  raise cal_err there, since no band's vlo to vhi window holds them with the margin (open).
- The open-loop counts were off at fractional ratios by up to 1.0 % at ss_hot (0.5 % at tt).
  The accumulator steps once a reference cycle while the divider takes one (m, ms) an fb cycle,
  so with the loop open and fb away from ref the divider did not divide by N on average (mean
  modulus 9.979 at N = 9.875; several counts at exactly 896 = 7/8 of 1024, where fb and ref
  repeat every eight cycles). The error entered the band choice, the window check and the trim.
  Fix: every open-loop count runs the divider at N_count, N rounded to an integer within 8 to
  16, and the band search, window check and trim scale by N / N_count. The counts now lie
  within 0.07 % of the ring's curve at ss_hot and 0.09 % at tt (model bench testbench).
- A passing ratio recheck left cal_err set, so lock never rose. A scenario with DRIFT 230 at
  N = 12.125, cal_err set in band 10 and then RATIO 3197 written inside band 10's window failed
  on the old logic: no lock 2,048 cycles after the write, cal_err still set. A monitor check
  added with it found the sequencer in its locked state with cal_err set in five scenarios.
  Cause: the judge state updated cal_err after a calibration only, and acquisition entered the
  locked state whatever cal_err was. Fix: a passing recheck clears cal_err, and the locked state
  is entered only with cal_err clear; a loop with cal_err set follows the reference until the
  acquisition limit and is then calibrated again. Lock now rises 66 cycles after the write.
- A whole-cycle slip left lock high. Around the model at 798 MHz, a phase hit of one reference
  period kept lock asserted with 8.96 ns of error, under 250 ps only after 93 cycles, and
  STATUS.lost stayed clear. Cause: fb's count was sampled on ref's rising edge, next to the
  locked edge, so a difference of one had to be tolerated. Fix: the count crosses on ref's
  falling edge, any count other than one is a slip, and lock needs `LockCycles` exact counts.
  Hits of 1.0 and 1.5 periods now clear lock within 5 cycles; 0.25 and 0.5 periods are pulled
  back under 250 ps within 57 and 75 cycles with lock held.
- A ratio step that passed the window check crossed the code capture. On the old logic 4086 to
  3840 (6 %) dropped lock for 1,025 cycles with a peak error of 5.99 ns and fb's edge 9.90 ns
  past the capture point; the 9 % changes in band 4 did the same. Cause: W stepped at once, and
  the phase error peaks near 93 ns times the step's share of W. Fix: every passing change keeps
  lock and W ramps by 2^-16 of itself a reference cycle with the spread held at delta = 0. A
  first rate of 2^-15 gave fb periods 1.12 and 1.15 steps off W*T at 415 MHz, over the
  monitor's 1.1 steps; at 2^-16 the peak error is 97 ps and the least capture gap 4.76 ns.
- Writing the 9 % scenario, the band chosen by the calibration could not hold both ratios at
  DRIFT 123, and a ratio on the window's edge failed on the count's quantisation, so the
  scenario sets its band by hand with 0.5 % to spare at both ends.
- On the mended ring the least bandwidth at tt fell to 1.474 MHz, under the 1.5 MHz row (model
  bench at commit c1ac29d, `signoff sim`, schematic blocks; ss_hot 1.536 to 2.311, ff_cold 1.633
  to 2.621). Ratio 14.125 locked in band 11 at 1.016 V, where the band's gain is about a fifth
  below the vlo to vhi mean the trim is taken from (435 MHz/V from vlo to vmid, 310 from vmid to
  vhi). Fix: `TrimProduct` from 3611 to 3900, which puts the span of every corner's lock points
  about equally far inside 1.5 to 3 MHz; ff_cold's lock points are all at trim 0 and do not move.
  The model bench at tt then gave 1.630 to 2.193 MHz and 1.145 dB of peaking (commit 8d888eb).
  A trim from the half of the window the target lies in would follow the band's curve instead
  and is not built.
- Around the plant fitted at tt in its own run (`make logic-figures` at commit 7fcf9b3,
  schematic blocks, model), the scenarios failed 4 checks in 15 scenarios. Each was an
  assumption of a scenario written around the hand-written plant, not a fault of the logic.
  15 to 16 was required to calibrate again, but band 12, calibrated at 15, holds 800 MHz by the
  margin on the fitted curves, and the logic kept lock in it. The neighbour-band and recheck
  scenarios were placed at N = 12.125 with DRIFT 200 and 230, where band 10, nearest at vmid,
  holds the target 11.4 % inside its top, so no neighbour was ever counted (three checks). Fix:
  15 to 16 expects what the calibrated band's window gives, while 16 to 8 and 8 to 16 stay forced
  calibrations. The neighbour and recheck cases are searched for on the model's curves, from
  DRIFT 123 up over every ratio with each decision 0.3 % clear of its bound, and are reported
  when none exists. A cal_err must now come only where no band holds the target. At tt the
  search finds N = 14.0547 at DRIFT 214 (band 11 nearest, band 12 locks) and N = 13.5039 at
  DRIFT 366 (cal_err in band 12, then RATIO 3659 locks 66 cycles after the write).
- The temperature scenario stepped the model from 125 C back to 27 C while locked, with its
  checks off, and left every later scenario at 27 C whatever the corner. Fix: the temperature
  moves only while the loop is open (after the relock write, once `pfd_en` is low) or by a ramp,
  and the scenario ramps back to the corner's temperature at the warming rate with lock held.
- Start-up counts and the ring bias low-pass. The model had no bias pole, so any bias wait
  passed the cold start, and the counts had no check that the ring had settled. The vco's
  low-pass is about 150 kOhm and 10 pF, not the 1 MOhm and 20 pF first planned. The model bench's
  measurement of the pole gives 1.73 us at tt and 2.27 us at ss_hot with res and cap high
  (schematic), and the resistors and capacitor alone give 1.86 us with the kit's high corners at
  125 C. Eight time constants are 18.2 us, so the wait of 1,024 cycles (20.5 us) is kept. Fix: the
  model's ring lacks exp(-t / tau) of its fixed current's part after power-up, with tau measured
  in the same bench run. The cold start requires the first count to begin with the fixed current
  within 0.2 %, no restart, and counts within 0.2 % of the settled curve. The sequencer counts
  vmid again after vhi and restarts from the vmid preset on a difference of more than one edge and
  0.1 %. Runs with the old wait around the tt fit of 7fcf9b3 (scratch copies of its file with
  tau added, model): with the measured 1.73 us the first count began 59.6 tau after power-up and
  every scenario passed. With the planned 20 us it began 5.2 tau after power-up with the fixed
  current 0.58 % short, and the cold start failed. With 150 us the repeated vmid count of band 13
  read 1051 against 996, the counts restarted once, and lock came at cycle 74,794 instead of
  38,442, still in band 13 at trim 3. The repeated count costs 1,024 cycles a calibration, and the
  logic grew from 8,908 to 9,554 cells (Yosys `synth`). `make logic-figures` on the RTL and model
  of commit 2fe05d8 then gave 0 failures in 15 scenarios and 0 reset unknowns around its own tt
  fit (bias pole 1.73 us), in 31.9 minutes and 52.1 core-minutes on a loaded machine (16.9 and
  43.4 before, on a lighter load).
- Around a fit at ss_hot (fit-only run of the model bench with res and cap high, schematic,
  bias pole 2.27 us), the recheck scenario's search first chose N = 15.2969, where the middle of
  band 15's window lies at RATIO 4242, above 16, and the refused write failed three checks. Fix:
  the search also requires the middle of the next band's window inside 8 to 16. It then takes
  N = 13.4297 at DRIFT 142 (cal_err in band 14, RATIO 3660 locks 66 cycles after the write), and
  the scenarios with the neighbour band at every ratio of that fit gave 0 failures.

## Real-number model

- Built on a branch (merge 18218b3 keeps it in history), not in the tree: each band a measured
  curve over 0 to vdd at seven points, a signed drift coefficient a band from runs at the other
  two temperatures, the pump's UP and DN currents against vctrl at five trims, every lock point
  judged, and the logic bench fitting its plant at tt from the schematics in its own run. Model
  bench figures there: bandwidth 1.504 to 1.997, 1.516 to 2.242 and 1.616 to 2.522 MHz at tt,
  ss_hot and ff_cold (`TrimProduct` 3611), peaking 1.218, 0.966 and 1.467 dB. Open there: the
  logic's scenarios were written around the hand-written plant and fail around the fitted one
  (15 to 16 locks in one band on the tt curves, no neighbour-band case at N = 12.125, the ss_hot
  temperature scenario steps from 125 to -40 C at once), and each corner costs 50 to 60
  core-minutes against 25. Failures met: below about 0.33 V every band runs on the ring's fixed
  current and repeated runs differ by 0.01 %, so a fall under 0.1 % is taken as flat; the bias
  taps came back as vmid, vlo, vhi and the first fit took vlo first. The fitted model is now in the
  tree, and the scenarios take their outcomes from its curves (see Control logic).

- The model lost the testbench's start offset (e(0) came out -7.5 ns) because it set the ring's
  phase to the exact edge value at every edge. Fix: the phase stays as integrated.
- The testbench saw vctrl one event early: the scheduler advanced its state before waiting for
  the event. Fix: wait first, then solve the interval.
- After a reference edge the next interval was planned before the logic's registers changed, so
  the model saw the logic one event late. Fix: a 1 fs wait after each reference edge.
- The period check skipped cycles whose last 17 errors lay outside 250 ps, so a count taken one
  cycle apart from its code, which never settles, escaped it. Fix: once locked, every later
  period is checked.
- With the loop bench's fitted values the model's first error came out 49 ps (ten code steps)
  above the step it was given at tt. The model places the step by shifting the ring's phase at
  an fb edge, and with the ring at its lock frequency from reset the shift moved a code capture
  by one reference cycle. The loop bench now moves the step by the difference and runs the
  model again, at most three times, until the first errors agree within 1 ps.
- A band that cannot reach its target drove the model's vctrl to 4.08 V (band 0 at 798 MHz),
  where the loop settled. Fix: the pump stops at 0 V and at vdd.
- A straight line per band through vlo and vhi put the band's frequency at vmid about 2 % low
  at tt (band 13: 799 MHz on the line, 818 MHz on the ring), because the ring's curve bows over
  the window. The band search counts at vmid and the trim at vlo and vhi, so both cannot match a
  straight line. Fix: each band is a parabola through the three taps, and the loop budget takes
  the gain as the parabola's slope at the lock point.
- With the interpolator's edge table in, the model bench's spread run failed 220 period checks
  by up to 2.3 steps at 800 MHz. The check compared each fb period with W T, so it counted the
  interpolator's own INL (1.42 steps at code 1 on the schematic) against the logic. Fix: the
  model records the table's share of each fb edge and the check takes it out; the INL has rows
  of its own.
- One drift line a band, from its runs at −40 and 125 °C, could not follow a band whose drift
  turns: band 13 at vmid at tt rises 1.4 % from −40 to 27 °C and falls 0.6 % from 27 to 125 °C,
  and its line of +47.5 ppm/°C put −40 °C only 0.3 % below 27 °C. The temperature scenario then
  locked at −40 °C at vctrl 0.8542 V where the curve gives 0.8708 V. Fix: each band's drift is a
  curve through its three temperatures, and the scenario's DRIFT is the worst band's span between
  its highest and lowest point (model bench at tt, schematic).
- The model bench ran every band at seven vctrl points, 146 ring points a corner with the drift
  and pushing, 63 core-minutes at tt. The counts read only the taps, and every lock point lies
  between vlo and vhi, where the outer points do not change the curve. Fix: every band at the
  three taps, the whole curve only for the band that the calibration picks at the reset ratio
  and at N = 16, and any outer point that a lock point's gain reads, all chosen in the same run
  from the taps (86 points at tt and ff_cold with the whole curves of bands 13 and 10, 87 at
  ss_hot with band 15's and band 14 at vlo/2; at ss_hot every figure and lock point came out as
  with 86). At tt every figure came out as with 146 points except one trim (ratio 15.125,
  trim 4 against 3, outside the extremes), and the bench took 13.7 minutes and 47.5 core-minutes
  against 14.6 and 63.0.

## Noise budget

- Open: the jitter estimate is 38.4 ps at tt (schematic `.noise` and charge kicks through the
  loop model) against the 15 ps limit. vctrl drives only part of the ring's starving current;
  the rest comes through small diodes and mirrors (the ring's nmos copy, its ibn diode and copy,
  the bias block's beta multiplier), whose flicker noise moves the frequency directly and which
  the 1.9 MHz loop suppresses only in band. At 1 MHz the ring's nmos copy alone carries half the
  noise power on its bias node. Candidate fixes, not tried: larger gate area on those devices,
  or a low-pass on the fixed part of the starving current alone (filtering the whole bias would
  also filter vctrl and put a pole in the loop).
- On the mended ring with `TrimProduct` 3900 the estimate is 39.8 ps at tt (model bench,
  commit 8d888eb): 33.5 ps from the ring's starving bias, 19.0 from the bias block's reference.
- The budget applied the whole Kvco to vbn, which drives only the ring's footers, and ran its
  decks at band 13, 0.9 V and trim 11. Fix, built on a branch (merge 5fff5af keeps it in
  history): the ring's bias noise through one `.noise` of a noiseless weighted output
  Kp v(vbp) + Kn v(vbn), so the two nodes keep their correlation, with Kp and Kn from offset
  runs of 20 mV at the lock point, every deck at the lock point's band, trim and vctrl, and the
  pump's duty from the same run's reset width. On the unchanged circuit the budget alone gave
  39.29 ps by the old method and 31.53 ps by the new one.
- On the same branch the ring's fixed starving current was made quiet and supply-independent:
  the ibn diode 8/4 over 13 kOhm, a low-pass of about 150 kOhm and 10 pF on the copies' gate
  (tau 2.25 us at ss_hot, so 8 tau fits inside the 20.5 us bias wait), degenerated copies, the
  ring's diodes as units of the former devices at their former current density, and the V/R
  share forced from the core's nmos Vgs by a second amplifier in the bias block instead of from
  the vdd/3 tap. The model bench at tt then estimates 10.53 ps (supply, assumed 100 nV/rtHz,
  6.74; ring bias 5.96; stages 3.99; bias reference 3.40), pushing falls to 194, 326 and
  205 MHz/V at tt, ss_hot and ff_cold, and the osc rows hold at every corner (overlap rule 17.8 %
  against 14.2 % at ss_hot); the loop locks at tt at 5.71 mW. Failures met on the way: wide
  single diodes lost the narrow-width threshold of the old ones and ran 5 % slow; an L = 2 nmos
  diode against L = 0.5 footers moved vbn by -12 to +14 mV over temperature and doubled d at
  tt; a 200 kOhm low-pass did not settle within the bias wait. Not in the tree: the model, pump
  and loop benches have not been run at ss_hot and ff_cold on it, and the pump fault's trim may
  move.
- The first complete noise run mixed two versions of the ring and bias netlists, which were
  regenerated while it ran; its figure was void. `budget/noise.py` now records a hash of each
  block in every run folder and stops when two versions appear.

## Quiet ring bias and fitted model in the tree

The quiet, supply-independent ring bias with the jitter budget's weighted method, and the model
fitted at its corner, were taken from their branches into the tree together. The benches were
then run on the merged tree at the corners below with `signoff sim`, on a machine shared with
four other runs (load 8 to 40), every figure from the schematics or the model fitted to them.

| bench | corner | figures | minutes, core-minutes |
|---|---|---|---|
| loop (two-run form, 28 transistor cycles) | tt | locked 1, static phase error -18.77 ps, power 5.71 mW, model against the settling run 6.58 % | 38.4, 41.3 |
| loop | ss_hot | locked 1, static phase error -36.03 ps, power 4.94 mW, model 7.79 % | 36.0, 38.4 |
| model | tt | bandwidth 1.634 to 2.208 MHz, peaking 1.14 dB, emi 13.84 dB, jitter 9.43 ps (estimate), no cal_err, 65 lock points | 50.8, 89.2 |
| model | ss_hot | bandwidth 1.663 to 2.373 MHz, peaking 0.90 dB, emi 13.86 dB, cal_err at 15.25, 15.375, 15.5 and 15.625, drift 6.56 % | 67.6, 83.1 |
| op (every block's operating point, model checks on) | tt, ss_hot, ff_cold | every block ran at every corner; warnings only (Eta0 negative, A2 above 1), no error | about 10 |

- The loop bench at ff_cold stalled in its calibration: with `gminsteps=0`, taken earlier for
  speed at ff_cold, source stepping solved the deck at vctrl 4 mV below the lock point but failed
  4 mV above it, and ngspice fell back to its transient operating point (10 us in steps the ring
  forces to a few ps), which had not finished after 50 minutes. The same deck with gmin stepping
  on solved in 203 s on the loaded machine (both gmin methods fail, then source stepping
  succeeds from their state). Fix: gmin stepping back on in every core deck of the loop bench.
  The loop bench was not rerun at ff_cold in its own form after the fix; the two-transistor-run
  branch passed its ff_cold calibration with it.
- Each deck of the whole core holds about 1.7 GB. With the helpers' runs beside the corner runs
  the machine ran out of its 24 GB seven times and the kernel killed core decks, among them this
  run's first model bench at ss_hot (rerun). CI holds at most eight bench runs, as before.
- The model bench named 14.875 and 15.0 as the ratios expected to raise cal_err at ss_hot (the
  branch's ring); with the quiet bias the fit refuses 15.25 to 15.625 instead, so the first run
  failed on them. The list now names those four, as the pending list does.
- The logic bench's fit costs about 50 core-minutes, and the planted decoder fault reran it in
  the faults check although the logic's own Icarus testbench already fails 130 of its checks
  under that fault. The bench now stops before the fit when that testbench fails, and prints its
  count as the failures figure (1.5 minutes for the fault against about 30).

## Ring drift over temperature: four repairs

With the quiet ring bias the drift d (osc bench, band 0 or 15 at vmid, -40 to 125 C) was 4.14,
6.61 and 2.23 % at tt, ss_hot and ff_cold (CI run of 1f75860), so the model at ss_hot refuses
15.25 to 15.625. Band 0 rises with temperature at every corner, and band 15 falls from 27 to
125 C. A DC run of the ring's bias path at the three temperatures (bias block, idle pump and the
vco's current-setting path, schematic, commit 980ecd6) shows where the rise comes from:

| current at vmid (uA), -40 / 27 / 125 C | tt | ss_hot | ff_cold |
|---|---|---|---|
| ibn | 22.29 / 22.73 / 23.32 | 19.47 / 19.69 / 19.99 | 26.52 / 27.38 / 28.52 |
| fixed starving current | 133.3 / 136.0 / 139.5 | 116.3 / 117.7 / 119.5 | 158.8 / 164.0 / 170.8 |
| whole starving current | 194.0 / 203.9 / 214.4 | 159.1 / 167.6 / 176.7 | 242.8 / 255.3 / 268.7 |

The fixed share rises 3 to 8 %, but the vctrl share rises by about 14 uA at every corner (33 %
at ss_hot), because the V-to-I units' Vgs falls as they heat. In scratch decks the ring followed about half
of a change in the current's slope. Band 15 also slows when hot by itself, so it falls about 5 % of f
against band 0 over the range at every corner (5.1 % at ss_hot, 4.8 % at tt, 4.3 % at ff_cold).
A change of the current's slope moves both bands together: it can centre them at one corner,
but not at all three, because ss_hot wants the slope cut by more than the other corners do.

The attempts below were each measured with the osc bench (`signoff sim signoff/huespan.toml osc
--corner C`, schematic, on commit 980ecd6 with the change applied). Minutes are the bench's own.

| figure | 1, ss_hot | 2, ss_hot | 2, tt | 2, ff_cold | 3, ss_hot | 3, tt | 3, ff_cold | 4, ss_hot | 4, tt | 4, ff_cold |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| drift d (%), worst band | 3.78, band 0 | 2.55, band 15 | 4.72, band 15 | 5.68, band 15 | 2.49, band 0 | 4.34, band 15 | 5.32, band 15 | 2.63, band 0 | 3.70, band 15 | 3.50, band 15 |
| band 0 at vmid, -40 / 27 / 125 C (MHz) | 214.5 / 220.6 / 222.9 | 219.1 / 223.4 / 223.5 | 319.4 / 321.0 / 317.0 | 460.3 / 458.3 / 449.3 | 219.0 / 223.9 / 224.6 | 319.3 / 321.6 / 318.2 | 460.2 / 459.3 / 451.2 | 224.1 / 229.3 / 230.1 | 318.3 / 322.0 / 320.7 | 449.5 / 451.9 / 449.5 |
| band 15 at vmid, -40 / 27 / 125 C (MHz) | 839.1 / 844.8 / 831.0 | 854.9 / 854.1 / 833.1 | 1062.8 / 1048.4 / 1013.4 | 1305.5 / 1279.0 / 1232.9 | 854.4 / 855.6 / 836.3 | 1062.3 / 1050.0 / 1016.7 | 1305.2 / 1281.8 / 1237.0 | 782.4 / 782.8 / 763.7 | 952.9 / 944.2 / 917.9 | 1152.7 / 1138.5 / 1112.8 |
| range over the pump window (MHz) | 175.1 to 956.1 | 175.1 to 958.6 | 237.9 to 1253.4 | 327.4 to 1614.2 | 177.1 to 959.7 | 238.9 to 1253.7 | 327.3 to 1614.1 | 168.4 to 929.4 | 225.3 to 1215.5 | 304.6 to 1567.4 |
| least overlap of adjacent bands (%) | 61.6 | 62.0 | 75.0 | 83.3 | 61.0 | 74.8 | 83.4 | 77.4 | 85.1 | 90.1 |
| overlap rule, shared span against 2d + 1 % (% of f) | 21.09, 8.56 | 21.39, 6.10 | 32.24, 10.43 | 42.02, 12.36 | 20.53, 5.97 | 31.90, 9.69 | 42.09, 11.63 | 35.93, 6.25 | 47.59, 8.41 | 58.28, 8.00 |
| least Kvco (f per V) | 0.425 | 0.429 | 0.547 | 0.636 | 0.418 | 0.543 | 0.637 | 0.591 | 0.732 | 0.833 |
| ibn, fixed, whole starving current against vdd (%/V) | 8.23, 9.45, 6.86 | 8.23, 9.45, 6.84 | 7.91, 9.08, 6.62 | 7.93, 9.03, 6.58 | 8.48, 9.73, 7.05 | 8.04, 9.21, 6.71 | 7.99, 9.09, 6.62 | 7.97, 9.18, 6.62 | 7.77, 8.93, 6.51 | 7.80, 8.91, 6.50 |
| pushing near 800 MHz (MHz/V) | 344 | 342 | 197 | 198 | 338 | 194 | 198 | 347 | 119 | -94 |
| minutes, core-minutes | 4.3, 11.5 | 5.2, 11.9 | 4.0, 11.4 | 6.4, 15.3 | 4.0, 11.5 | 4.2, 12.1 | 5.0, 13.8 | 4.3, 11.1 | 4.7, 12.6 | 5.0, 13.3 |

- **Attempt 1: ibn taken almost wholly from the Vgs/R share.** MPOV (core share) went from
  2 x 2.4/1 to 2 x 0.5/1 and MPOVR from 13.9/1 to 17.3/1, so ibn keeps its level at ss_hot and
  its slope turns from +2.7 % to -5.9 % over the range. d fell to 3.78 % at ss_hot, still set by
  band 0. Cause: the vctrl share's rise is larger than anything the mix can take off, since the
  mix has no share left to move. The next attempt takes part of that rise off at its source.
- **Attempt 2: the V-to-I units degenerated by n-diffusion resistors.** The four res_high_po
  units of about 11 kOhm (+0.05 %/C) became res_generic_nd of 0.5/46 um (+0.14 %/C, about the
  same value at 27 C), with the mix of attempt 1. The vctrl share now rises about 19 % at
  ss_hot, and d fell to 2.55 % there, set by band 15 at 125 C. tt went to 4.72 % and ff_cold to
  5.68 %, both set by band 15, which now falls over the whole range. Cause: the slope is cut
  past the point where the two bands balance at ss_hot, and by as much at tt and ff_cold, where
  less was needed. The next attempt gives back part of the core share.
- **Attempt 3: the mix balanced at ss_hot.** As attempt 2, with MPOV 2 x 0.65/1 and MPOVR 17.0/1.
  d is 2.49 % at ss_hot with band 0 and band 15 within 0.25 % of each other, while tt reads
  4.34 % and ff_cold 5.32 %, both set by band 15 at 125 C (4.14 and 2.23 % before). Cause: band
  15's own fall when hot is larger at tt and ff_cold. In scratch decks, ring and latch inverters
  1.25 times as wide on attempt 3 read 4.16 % at ss_hot (band 0) but 2.67 and 2.69 % at tt and
  ff_cold. At 1.5 times they read 5.29 % at ss_hot and 1.33 % at ff_cold, and band 15 at vmid
  fell to 710 MHz at ss_hot, too slow for the range. The next attempt takes the 1.25 times wider
  inverters and cuts the slope a little further.
- **Attempt 4: wider ring inverters.** Ring inverters of 5/2.5 and latch inverters of 3.75/1.875
  (from 4/2 and 3/1.5, the latch kept at 3/4 of the ring inverter), with MPOV 2 x 0.42/1, MPOVR
  17.5/1 and the n-diffusion resistors of attempt 2. d is 2.63 % at ss_hot (band 0), 3.70 % at
  tt and 3.50 % at ff_cold (band 15), the worst corner down from 6.61 to 3.70 %. Band 15 runs
  about 9 % slower (782.8 against 855.6 MHz at vmid at ss_hot), and the range still reaches
  929.4 MHz at ss_hot against the 825.0 MHz the rule needs. Kvco rises by a third (0.591, 0.732
  and 0.833 f per V), so the sequencer's trims and the loop's bandwidth move, and the loop and
  model benches were not run on it. The pushing near 800 MHz falls to 119 MHz/V at tt and turns
  to -94 MHz/V at ff_cold, where the bench's interpolated point in band 10 reads about 730 MHz.
  It is kept in history on a branch (merged without its tree), not in the schematics, until the
  loop, model and pump benches have been run on it at every corner.
- Four more changes were run only as scratch decks of the bench's own ring sessions (bands 0 and
  15 at vmid, three temperatures, schematic), to find what sets band 15's fall. None was taken.
  A fixed load of four MIM units (about 14 fF) on every ring node cut the gap between the two
  bands to 3.2 % at ss_hot and 3.8 % at ff_cold, but band 15 at vmid fell from 847 to 465 MHz at
  ss_hot. With the band bank removed, band 15 at ff_cold still fell 2.6 % from 27 to 125 C, so
  the fall is the ring's own and not the off plates'. Ring and latch inverters twice as wide (on
  attempt 2) cut band 15's fall from 27 to 125 C at ff_cold from 3.6 to 0.4 %, but band 0 rose
  5.8 % at ss_hot and band 15 at vmid ran at 571 MHz there. Half as wide, band 0 held 0.8 % at
  ss_hot and band 15 read 4.0 %, and 9.2 % at ff_cold. A 12/1 nmos on the core's vbn with
  26 kOhm in its source, sinking from ibn_vco (on attempt 1), cut the whole current's slope by
  about 5 % at ss_hot and 5.6 % at ff_cold, so it gives no difference between the corners either.
- Open: d under 3 % at tt and ff_cold with ss_hot held. Wider inverters shrink band 15's fall
  when hot at tt and ff_cold but add to band 0's rise at ss_hot and cost speed, and the slope of
  the current moves the corners by similar amounts. Interpolating between the two scratch mixes
  with the 1.25 times wider inverters puts all three corners near 3.3 % at best (not run). The
  re-centering path remains the other way.

## Calibration window at the fast process, 125 C and 1.89 V

**400 MHz raised cal_err at ff, 125 C and 1.89 V, so no clock came out.** Failing case: with
ff_cold's passives low, band 0 ran at 413.23 MHz on the vlo tap (0.684 V, then 13/36 of vdd).
The sequencer keeps a target only above C_lo x (1 + d + 0.5 %), 427.75 MHz at the reset DRIFT,
so ratios 8 to 8.5 raised cal_err: the loop never claimed lock, the spread never started and the
output buffer stayed off. The cal bench shows it as the row `cal_window_low_crossings` (band 0 on
vlo through the filter's preset, the margin read from the logic), run at each corner's process and
passives at -40 and 125 C and 1.71 and 1.89 V, which missed only at this crossing (`signoff sim`,
schematic, commit cc91cfe). Cause: band 0's frequency on vlo rises with supply and temperature at
the fast process. The floor of the ring's starving current follows the supply, the taps scale
with vdd, and the V-to-I units conduct more when hot. In a sweep of band 0 in steps of vdd/36 at
that crossing (osc bench's ring decks, outside sign-off) the ring read 362 MHz at 0 V, 378.4 MHz
at 10/36 of vdd and 388.5 MHz at 11/36, so the tap had to come down to 10/36.

Fix: the bias block's ladder puts vlo at 10 units of 36 (0.50 V at 1.8 V), below vref, with vmid
and vhi where they were. The count span between vlo and vhi is then 13 units instead of 10, and
in the same sweeps the span grew by 1.22 times at tt (the curve is flat below about 11/36 there),
so `TrimProduct` went from 3900 to 4750, which keeps the 800 MHz lock point at tt in band 13 at
trim 3 and 0.853 V. The model bench's every
band now also runs halfway from vlo to vmid, since with vlo lower the parabola through vlo,
vmid and vhi read the gain at lock points just below vmid up to 22 % low at ff_cold; with the
halfway point it reads within 4 % from 16/36 to 21/36 of vdd (98 first ring points, from 82).
The logic's sequencer testbench now scales its ideal trim by N over N_count, as the logic does:
with the larger `TrimProduct` the unscaled ideal at N = 8.48 fell two codes from the logic's.

After the fix (`signoff sim`, schematic blocks and the model fitted to them, one corner a run;
the CI run of commit 446485e printed the same figures):

| bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| cal: lowest, highest target taken (MHz) | 252.93, 1125.2 | 193.34, 877.99 | 339.15, 1436.0 |
| cal at the crossings: worst lowest, worst highest (MHz) | 392.08 at ff, 125 C, 1.89 V | 877.99 at ss_hot | |
| model: bandwidth, peaking | 1.636 to 2.267 MHz, 1.142 dB | 1.597 to 2.307 MHz, 0.930 dB | 1.884 to 2.488 MHz, 1.298 dB |
| model: cal_err, of 65 ratios; emi | none; 13.84 dB | none; 13.86 dB | none; 13.81 dB |
| model: jitter (estimate) | 9.18 ps | | |
| loop: trim; static phase error; power | 1; -14.95 ps; 5.705 mW | 7; -28.54 ps; 4.929 mW | 0; -3.65 ps; 6.719 mW |
| loop: lock; model agreement | 1; 5.96 % | 1; 8.19 % | 1; 7.21 % |
| pump: trim; ref_spur | 1; -73.44 dBc | 7; -72.43 dBc | 0; -73.84 dBc |
| lpf: slowest settling; leakage | 36.79 us; 0.0048 nA | 47.17 us; 0.0098 nA | 28.61 us; 0.0051 nA |

Before the fix the same benches read bandwidth 1.633 to 2.208, 1.662 to 2.437 and 1.807 to
2.647 MHz and 9.37 ps of jitter, and the model refused 15.25 to 15.625 at ss_hot. Those four now
calibrate in band 15 at 0.63 to 0.69 V, since its window now reaches down to 739 MHz at ss_hot.
The pump and loop benches take the trim from the gain at the lock point times the tap span, and
the pump bench's trims fell by one code at tt and ss_hot (2 to 1, 8 to 7). The pump's `at` row at ff, 125 C and
1.71 V reads -93.67 dBc at trim 15, and the filter's -40 C and 125 C rows 58.39 and 29.66 us.

The model's calibration and lock were then run at the twelve crossings of each process, with its
corner's passives, at -40 and 125 C and 1.71 and 1.89 V (`benches/crossings.py lock CROSSING`: the
model fitted there from the schematics, then locked with the logic at every eighth of 8 to 16,
the interpolator ideal; 13 to 18 core-minutes a crossing, three at a time). Every ratio locked
without cal_err at every crossing; the bandwidth was not computed there.

| crossing | N = 8 in band | N = 16 in band | trims | lock vctrl (V) |
|---|---:|---:|---|---|
| tt, -40 C, 1.71 V | 6 | 13 | 3 to 5 | 0.794 to 0.951 |
| tt, -40 C, 1.89 V | 4 | 12 | 0 to 1 | 0.894 to 1.035 |
| tt, 125 C, 1.71 V | 5 | 13 | 8 to 11 | 0.697 to 0.984 |
| tt, 125 C, 1.89 V | 3 | 12 | 4 to 6 | 0.835 to 1.093 |
| ss, -40 C, 1.71 V | 9 | 15 | 3 to 5 | 0.759 to 0.995 |
| ss, -40 C, 1.89 V | 8 | 14 | 0 to 1 | 0.878 to 1.049 |
| ss, 125 C, 1.71 V (ss_hot) | 9 | 15 | 6 to 10 | 0.631 to 0.979 |
| ss, 125 C, 1.89 V | 7 | 14 | 3 to 5 | 0.833 to 1.098 |
| ff, -40 C, 1.71 V | 0 | 11 | 4 to 5 | 0.804 to 0.919 |
| ff, -40 C, 1.89 V (ff_cold) | 0 | 10 | 0 to 1 | 0.788 to 1.003 |
| ff, 125 C, 1.71 V | 0 | 11 | 10 to 15 | 0.666 to 0.958 |
| ff, 125 C, 1.89 V | 0 | 10 | 4 to 9 | 0.622 to 1.077 |
