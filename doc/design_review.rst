Design review
=============

The design was reviewed by reading it against the requirements and working concrete cases
through it. DR-1 to DR-15 came from the plan before any circuit existed, and DR-16 to DR-18 from
a second reading of it. DR-19 to DR-28 came from the netlists and short corner runs of the first
transistor loop, and DR-29 to DR-32 from the plan as those findings changed it. DR-33 to DR-49
came from a reading of the landed benches, budget, logic and model with short runs at tt, and
DR-50 to DR-54 from the plan as those changed it. DR-55 to DR-68 came from a review of the
landing of commit 88609e9, which ran the whole CI on a clean clone of that commit and reran
parts of it: the loop bench's code and tests with mutations applied to copies, the quiet-bias
branch's noise decks and its bias started at ss, -40 C, 1.71 V and at ff, 125 C, 1.89 V, and the
model's fitted plants continued past the transistor run. DR-69 to DR-76 came from a review after
the landings of the quiet bias, the fitted model and the two transistor runs, which ran the
whole CI on a clean clone of commit 2279665, mutated copies of the loop bench's and the budget's
tests and gate-offset decks of the divider's output stage. The table holds DR-1 to DR-76 and one
case from a crossing run. Each case is stated as it fails, with its severity, the fix taken into
the design (or the reason for none), the test or run that covers it and that run's latest
result. "Not built yet" means that the part or the run that would show the result does not exist
yet.

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 23 18 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Latest result
   * - DR-1
     - At 798 MHz the count and the codes were taken one step apart, so one feedback edge in
       25.6 came 1.25 ns early and the loop could not hold lock.
     - High
     - Count M_k = floor(W_k) + c_k with the carry of the step's own phase; (m, ms) presented
       one reference cycle before the codes of the same step.
     - Logic testbench period check (``make test-logic``) at ten ratios and from two preset
       codes; loop bench period check over its last 16 cycles.
     - Logic: worst error 0 steps. Loop bench transistor run, last CI run: tt 1.48, ss_hot
       2.10 and ff_cold 0.99 steps, over judged cycles that hold a count of 15.
   * - DR-2
     - The tri-state slices invert, so fb followed the divided phases' falling edges and moved
       by a ring period whenever the high time of q changed with M.
     - High
     - An inverter after the summing node; q high for three ring cycles whatever M is.
     - Loop run at 798 MHz, whose judged cycles hold counts of 16 and one count of 15.
     - tt 1.48, ss_hot 2.10 and ff_cold 0.99 steps in the last CI run. The first CI run
       judged counts of 16 only (DR-23), so an earlier entry saying M alternated 15 and 16
       there was wrong.
   * - DR-3
     - At the slow corner and 800 MHz the codes had half a ring period to settle before d0.
     - High
     - d0 is sampled one ring cycle later, which gives the codes 1.5 T.
     - Settle deck of div, creg, psel and pi at 800 MHz (a development deck, since removed),
       stepping across i = 7 to 0 and back, with tsel flips.
     - tt: least settle margin 717.6 ps, worst fb period error 1.35 steps, 0 failures (after the
       second cut of div, psel and pi). ss_hot not run yet.
   * - DR-4
     - Only d0 passed the tsel multiplexer and ph0 also clocked the counter, a skew of 10 to 16
       steps that the interpolator bench could not see.
     - High
     - An identical 2:1 multiplexer on every output, the counter on its own ph0 buffer, equal
       loads on all eight phases.
     - Divider spacing error of d0 to d8 (a development deck, since removed); the model bench's
       edge table, which adds div's simulated phase spacing at its corner.
     - tt: worst spacing error 3.15 ps at 800 MHz (0.6 step), d8 4.45 ps (0.9 step). Other
       corners and the model's edge table not built yet.
   * - DR-5
     - A one-hot select cannot put d_i on ae and d_(i+1) on ao at once.
     - High
     - Two adjacent hot bits, even bits to the even multiplexer.
     - Decoder assertion over all 256 codes in the logic testbench.
     - 256 codes, 0 wrong.
   * - DR-6
     - A sustained UP drives the ring above the divider's range; a counter that drops counts
       keeps UP on and the loop locks up.
     - High
     - Divider and register work to the ring's highest frequency plus 10 %; vctrl preset to
       vmid before any reacquisition.
     - Divider fmax deck (a development deck, since removed); the oscillator bench's highest frequency at vctrl
       = vdd; loss of lock with the preset to vmid in the logic testbench.
     - Divider counts right to 1.3 GHz at tt. The second ring reaches 1239 MHz at tt, 942 at ss_hot
       and 1614 at ff_cold at vctrl = vdd (osc bench, CI run of this landing, 20 ps step), so the
       10 % margin is not met at tt and the divider is not run at ff_cold yet (open). Around the
       model, loss of lock turns the PFD off and presets vmid before recalibrating, and a fresh
       lock follows (logic bench).
   * - DR-7
     - Codes cross from the reference to q with no synchroniser; a torn M or select could
       reach a dead state or short a multiplexer.
     - Medium
     - m steady with a one-bit ms, load clamped to 7 to 16 with no dead state,
       break-before-make selector with keepers.
     - Counter deck loading every (m, ms) pattern and a selector break-before-make deck (development
       decks, since removed; their last results are in the design notes).
     - tt: 64 patterns, 0 wrong, counts within 7 to 16; break-before-make margin 529 ps.
   * - DR-8
     - Calibrated cold and warmed while locked, vctrl leaves the window.
     - High
     - Band nearest the target at vmid; cal_err unless the target lies inside the window by the
       measured drift plus 0.5 %. A band that misses on one side only hands over to its neighbour
       on that side, which is counted and checked once. The counts are taken at an integer ratio.
     - cal_err in the sequencer from the stored band counts and the drift register; logic
       testbenches around a stand-in; the logic bench around the model (calibration at -40 C warmed
       to 125 C, calibrations that cannot succeed, the neighbour band); the model bench's list of
       refused ratios at every corner.
     - Around the model with the typical file: calibrated at -40 C and warmed to 125 C with the
       first ring's 15 % drift, lock holds with DRIFT at 3.0 % but vctrl climbs to 1.473 V, the top
       of the pump's window; with DRIFT at that drift cal_err is raised and no lock claimed. With
       the model fitted at ss_hot, the neighbour step took five of the ratios that the first model
       bench run refused. No ratio of 65 from 8 to 16 raises cal_err at tt, ss_hot or ff_cold
       (model bench, ``signoff sim``, model fitted at the corner).
   * - DR-9
     - The range rows could pass at 399 and 801 MHz while N = 8 with spread and 798 MHz near the
       window's top fail.
     - Medium
     - Design targets of 390 and 820 MHz at every corner, window defined by pump mismatch too.
     - Oscillator bench at every corner.
     - Osc bench, schematic: 247.5 to 1211.4 MHz at tt, 182.4 to 922.9 at ss_hot, 338.2 to 1572.1 at
       ff_cold over the pump's window, against 390 and 820 MHz.
   * - DR-10
     - Icp*R from a beta multiplier spreads by +47 % and -29 % over corners.
     - High
     - Pump reference as a voltage across a res_high_po matched to the filter resistor.
     - Pump bench at every corner (schematic): Icp*R from the pump's DC currents and the filter
       resistor as drawn.
     - Icp*R 0.498 V at tt, 0.475 V at ss_hot, 0.523 V at ff_cold (pump bench, schematic, run while
       the second cut was built).
   * - DR-11
     - The loop budget left out sampling, path delay and count precision.
     - Medium
     - R 12 kOhm, C1 55 pF, C2 1.1 pF, Icp 42 uA; the model samples the pump.
     - The model bench at every corner: the model fitted from the schematic blocks in the same run,
       65 ratios from 8 to 16 locked around the logic with the band and trim it chose, each lock
       point's bandwidth and peaking through budget/loop.py with the band's slope at its vctrl.
     - Model bench, CI run of this landing: -3 dB bandwidth 1.569 to 2.051 MHz at tt, 1.540 to
       2.214 at ss_hot and 1.657 to 2.617 at ff_cold; peaking at most 1.18, 0.96 and 1.44 dB. The
       least bandwidth lies at the top of a band's window, where the ring's curve flattens; at
       ff_cold the trim reaches 0 in the lower bands.
   * - DR-12
     - The loop bench's model fit and transistor loop in series did not fit the CI time.
     - Medium
     - The loop bench fits only what it needs; the tt loop run is timed first and the two-run
       form serves where one corner takes over 30 minutes.
     - Timed loop run with its device count, recorded in the README.
     - 2,222 kit devices in the core. On this landing's netlists, run under signoff sim beside the
       other corners on a loaded machine: the transistor run took 41.9 minutes at tt (20 ps
       step) and the tt bench 64 minutes; the CI run's times are in the README.
   * - DR-13
     - Locking near a window edge at the slow corner adds 30 to 60 ps of pump offset.
     - Medium
     - Lock points near vmid.
     - Loop run prints its lock vctrl and phase error; static phase error row.
     - Loop bench on this landing's netlists, transistor run: tt -53.7 ps at a lock point of 0.865 V
       (pump balance -17 ps); ss_hot +57.9 ps at 0.807 V (judged from that run's transistor
       data; its settling run was rerun at 25 ps). ff_cold not recorded before the CI run.
   * - DR-14
     - The spread reduction had no margin line; 14 dB is out of reach with a triangle.
     - Low
     - Gaussian RBW in the spectrum script; stretch row left to a later profile.
     - budget/spectrum.py on the model's output edges over four modulation periods at 800 MHz,
       spread on against off, with the interpolator's edge table from the schematic bench at tt
       (model bench).
     - Model bench, CI run of this landing: 13.84 dB at tt, 13.87 at ss_hot, 13.81 at ff_cold
       against 13.80 dB for the ideal triangle (Gaussian 100 kHz RBW); the 14 dB stretch is out of
       reach with a triangle, as stated.
   * - DR-15
     - Disabling spread or writing RATIO mid-profile steps the ratio and loses lock.
     - Medium
     - Shadow registers applied where the spread offset is zero.
     - Logic testbench around a behavioural stand-in (tests/logic/tb_logic_spread.sv); the logic
       bench around the real-number model (four spread periods, mid-profile rewrites).
     - Shadow values applied only at delta = 0 (26 checks pass); a planted apply-at-any-time slip
       failed 4 of them. Around the model: four modulation periods at N 15 + 246/256 with lock
       held; depth, half-period, RATIO and the disable written in mid-profile applied only at delta
       = 0 (exactly three applies), lock held (logic bench, 0 failures).
   * - DR-16
     - With bands spaced at 80 % of their span, a target midway between two centres lies
       0.1 of a span from the window's edge, less than the allowed drift, and the end bands
       leave 2.5 % against about 7 % of drift.
     - High
     - Budget overlap as at least twice the drift plus 1 % and extend the end bands by the
       drift plus 0.5 %; check both in the oscillator bench at every corner.
     - Oscillator bench at every corner: drift d, overlap against 2 d + 1 % of f, both ends against
       the drift; the model bench's list of ratios refused at each corner.
     - Osc bench, CI run of cf9b8ba (schematic): the overlap and end-band rules hold at every
       corner with the measured d of 4.16 %, 7.30 % and 2.71 % at tt, ss_hot and ff_cold. With
       the quiet bias (osc bench on the netlists of commit f9e847b, now in the tree): overlap of f
       30.8 % against 9.3 % needed at tt, 17.8 % against 14.2 % at ss_hot and 42.7 % against 5.5 %
       at ff_cold, with d 4.14, 6.61 and 2.23 %; band 15 reaches 960.6 MHz at ss_hot against the
       856.9 MHz the rule needs. The drift itself is over 3 % at tt and ss_hot (ring_drift), and
       the calibration's window is vlo to vhi, so the model bench refuses 15.25, 15.375 and 15.5
       at ss_hot (calibration_coverage). Both stay pending (open).
   * - DR-17
     - Nothing can put vlo or vhi on the filter's preset input, so the trim counts at vlo and
       vhi read the same frequency and the Kvco measurement is meaningless.
     - High
     - A transistor 3:1 selector from vmid, vlo and vhi to vset, driven by the sequencer, with
       its settling simulated on the real filter.
     - lpf bench settle rows on the real filter (lpf_preset_settle at every corner,
       lpf_preset_settle_cold at ss, -40 C, 1.71 V), against the sequencer's wait of 4,096
       reference cycles (81.92 us) on each tap; the logic bench's cold start.
     - Fixed. The selector is built, its hi tap on low-threshold pfets so that it settles at ss,
       -40 C, 1.71 V. CI run of cf9b8ba (lpf bench, schematic): vctrl within 1 mV of the slowest
       tap in 36.79, 47.17 and 28.61 us at tt, ss_hot and ff_cold, and 58.39 us at ss, -40 C,
       1.71 V.
       The cold-start scenario counts at vlo and vhi and sets the trim from them (trim 10 at tt
       around the hand-written plant, model).
   * - DR-18
     - A RATIO write while locked keeps the old band and skips the drift-margin check, so lock
       is lost later as the temperature moves.
     - Medium
     - A ratio applied while locked is checked against the present band's stored counts while the
       divider keeps the old ratio. A change that passes keeps lock and the band, the trim is
       recomputed and W ramps to the new ratio (DR-51); one that fails
       clears lock and reruns band search, trim and the margin check, with the spread off until
       relock.
     - Logic testbench around a behavioural stand-in; the logic bench's recheck and forced
       recalibration scenarios around the real-number model (16 to 8 and 8 to 16 with the spread
       on).
     - Fixed. Around the model: 1/256 and 3/256 changes near N = 16 and 2/256 at N = 8 with spread
       keep lock (peak error 22 to 73 ps); 4086 to 3840 and 9 % changes in band 4 keep lock
       through the ramp (93 and 97 ps); 15 to 16, 16 to 8 and 8 to 16 recalibrate, with the PFD
       off before the vmid preset and the spread off until relock (logic bench around committed
       parameter files, CI run of cf9b8ba, 16 scenarios, 0 failures). Around the fitted plant the
       scenario's demand that 15 to 16 recalibrate fails because band 12 holds both ratios, an
       assumption of the scenario and not of the logic (DR-67).
   * - DR-19
     - At ss_hot band 14 tops out at 753.6 MHz and band 15 starts at 775.2 MHz, so the two
       barely meet over the pump's window. The off bank still takes 19 % off the top band, and
       the earlier sweeps lacked the corner's res and cap models.
     - High
     - Less off-capacitance in the bank (narrower switches, off bottom plates held) and a finer
       top step, swept at the sign-off corners.
     - Oscillator bench at every corner; a band change from 7 to 8 while running at ff_cold.
     - Narrower switches and held off bottom plates. Least overlap of adjacent bands 73.4 % at tt,
       58.6 % at ss_hot, 83.3 % at ff_cold (osc bench, schematic). Band 7 to 8 at ff_cold:
       within 0.2 % of the new frequency in 7.3 ns, no creep over 105 ns.
   * - DR-20
     - At ss_hot the off preset switch leaks from vctrl into its pfet's drain-to-well diode,
       because the filter has no vdd and the well sits on vset (17.5 nA at 1.10 V up to 1.1 uA
       at 1.30 V). This gives 16 to 46 ps of static phase error against 20 ps budgeted.
     - Medium
     - A vdd port on the filter, with the pfet wells tied to it.
     - lpf bench printing the leakage off vctrl with every preset gate off, at every corner.
     - vdd port with the wells on it: 0.11 nA at worst at ss_hot over 0.65 to 1.15 V (lpf bench,
       schematic).
   * - DR-21
     - A bias pfet_01v8 of W 0.42, L 20 lies in a model bin that stops ngspice at ss
       ("Pclm is not positive"). The loop ran only because ng_nomodcheck hides every model
       check.
     - Medium
     - L 15 (or W 0.55), and every block's operating point run once at each corner without
       ng_nomodcheck.
     - benches/op/op.py: every block's operating point at each corner without ng_nomodcheck.
     - L 15. No block stops on a model error at any corner; the old L 20 device stops at ss with Pclm
       not positive, as a check of the run.
   * - DR-22
     - The ring moves with vdd about as much as with vctrl (+289 MHz/V against a Kvco of
       284 MHz/V at tt, band 13). Ripple of 1 mV at 50 MHz on vdd gives about -51 dBc and
       6 mV reaches -35 dBc, which neither the pump bench nor the noise budget sees.
     - Medium
     - Pushing measured at every corner and stated in the datasheet with the ripple the spur
       row assumes, and a supply term in the noise model. A regulated ring supply is the next
       step.
     - Oscillator bench pushing figure; the pump bench states the supply ripple it assumes; noise.py's
       supply line.
     - Pushing 361 MHz/V at tt, 487 at ss_hot, 312 at ff_cold (osc bench, CI run of this landing);
       the pump bench's spur assumes a quiet supply; the model bench's jitter budget at tt gives
       9.5 ps for an assumed 100 nV per root Hz on the ring's supply, with its pushing of 421 MHz/V
       at vmid. Not in a datasheet yet.
   * - DR-23
     - The transistor run's 16 judged cycles held only counts of 16 and indices 0 to 5, so a
       1.25 ns slip outside them still read as locked. The run also started from the preset
       vctrl, and the ring was calibrated at a different trtol from the XSPICE decks.
     - High
     - Preset the accumulator's phase so that a count of 15, a tsel step and an index wrap fall
       in the judged cycles. One solver setting in every deck. Start from the settled vctrl and
       C1, with fb's open-loop drift under 4 ps a cycle.
     - Loop bench prints the counts, codes and indices it judged, and locked needs a count of
       15, a code at index 7 and a wrap among them. The transistor run starts from the
       calibrated lock point with vctrl and C1 equal and prints fb's open-loop drift.
     - tt: counts 16 with one 15, codes 55 down to 5 then 251 to 161, tsel on three. The ring now runs
       within 0.03 % of the target before the loop closes (it ran 0.05 % slow before the bottom
       plates were held); fb's open-loop drift reads 6.7 ps a cycle over the single open period
       after the first counts, not yet under the 4 ps asked.
   * - DR-24
     - At ss_hot, 800 MHz and index 0, every enabled slice delays its input by 0.69 ps through
       Miller charge, so fb bows by -17.4 ps at w = 16 and the INL is 2.40 steps before
       mismatch. The development bench drove psel harder and read 1.39 steps.
     - Medium
     - Matched buffers after the selector drive the slices with edges of 150 ps or less at
       ss_hot (tightened by DR-32). The interp bench puts div's own output stage in front.
     - Interp bench with div's own output stage in front (schematic, tt so far); ss_hot with mismatch
       needs the drawn interpolator.
     - Buffers after the selector: 58.7 ps rising, 54.1 ps falling at ss_hot into 32 slices and 30 fF.
       Interp bench at tt, no mismatch: 0.54 steps at 400 MHz, 1.42 steps at 800 MHz (code 0
       sits 0.76 steps below codes 1 to 5, not explained yet).
   * - DR-25
     - At 400 MHz and ss_hot, w = 16, with M alternating 7 and 8 (N = 8 with spread), the
       summing node starts each edge 3.1 % or 1.2 % below vdd, and fb moves 33.9 ps
       (3.5 steps) between the two.
     - Medium
     - Precharge the summing node to vdd while every d is low, to within 0.2 % before each
       edge.
     - benches/interp/pchg_memory.sp: ss_hot, 400 MHz, w = 16, M alternating 7 and 8.
     - fb differs by 0.18 ps between the two counts; the summing node starts within 0.1 % of vdd.
   * - DR-26
     - Each selected d drives 32 slice gates and 30 fF of wire through its transmission gate,
       about 150 fF. At ss_hot the ae edge takes 1.26 ns from 20 to 80 %, which the spacing
       bench missed with its 10 fF load.
     - Medium
     - The buffers of DR-24, and d drivers sized for psel plus the buffer input.
     - Selector bus edge at ss_hot with the new drivers; the divider spacing bench with psel and
       mismatch is not run yet.
     - The se bus rises in 176 ps at ss_hot (594 ps before). Spacing bench with mismatch not run yet.
   * - DR-27
     - The loop bench took 110 of CI's 120 minutes. XSPICE decks ran at trtol 1, calibration
       ran in series, every corner made two alignment runs and the transistor run had 23
       cycles, which put 12 runs on 8 cores for three corners.
     - Medium
     - KLU at trtol 7 in every transient deck once phase_error_ps moves less than 5 ps against
       trtol 1. One alignment run, a second only when no safe shift is found. Calibration and
       alignment beside the settling run, within 45 minutes a corner on two cores.
     - KLU at trtol 7 in every deck after a comparison with trtol 1; one alignment run from
       the calibration run; calibration beside a stand-in probe, settling beside the
       transistor run.
     - tt: phase_error_ps -91.69 ps at trtol 7 against -95.61 ps at trtol 1 (first landing). CI run
       of this landing (clean clone, 8 cores): the loop bench took 64.3 minutes at tt, 60.5 at
       ss_hot and 81.1 at ff_cold, and signoff's spec checks 81 minutes, with the osc and model
       benches sharing the cores with the loop's calibration runs (about 23 ngspice runs on 8 cores
       at first); the 45-minute and 60-minute budgets are not met (open). The osc bench's ring runs
       had used a 30 ps step, not the 25 ps named; at 20 ps its ff_cold corner alone takes 10
       minutes instead of 18.
   * - DR-28
     - The settling run's stand-ins for the divider path switched at 0.9 V between fixed
       1.8 V levels, with fixed delays, at the 1.71 V and 1.89 V corners too. The loop delay
       and the settled phase that seeds the transistor run came from unfitted parts.
     - Medium
     - Stand-in levels from the corner's vdd and the path delay from the div and pi benches at
       that corner.
     - Stand-ins at the corner's levels with a delay line fitted to the transistors' path
       delay; the loop bench prints both delays.
     - Transistors against the fitted settling run at tt: 2.41 ns (path after the second cut of div,
       psel and pi). Earlier: tt 2.90 and 2.91 ns, ss_hot 3.59 and 3.61 ns, ff_cold 2.29 and
       2.31 ns.
   * - DR-29
     - The overlap rule needs 7 bands at a drift of 3 %, 11 at 5 % and 28 at 7 % with Kvco of
       0.35 f per volt and a 0.5 V window. At ss, with Kvco near 0.2 f per volt, 3 % already
       needs 19 to 24, and the first ring drifts about 15 % at tt, band 13, vctrl at vmid.
     - High
     - Chosen from simulation and recorded: either a temperature-compensated starving current
       that keeps the drift at 3 % or less at every corner, or a slow re-centering integrator
       of vctrl - vmid (under 1 kHz) that keeps vctrl's drift under 3 %. Kvco at least 0.3 f
       per volt at every corner. The rule bounds the largest band step.
     - Oscillator bench at every corner counting the bands needed (drift, Kvco, overlap rule), with
       a band change from 7 to 8 while running at ff_cold (benches/osc/band_step.py); the model
       bench listing the ratios that raise cal_err at each corner.
     - Starving current about three quarters from the V/R reference, bottom plates held (DR-19).
       Osc bench, CI run of this landing: d 4.10 % at tt, 7.56 % at ss_hot, 3.68 % at ff_cold,
       still over 3 % (listed as ring_drift); Kvco at least 0.494, 0.377 and 0.596 f per volt; the
       overlap rule holds at every corner with the measured d. Model bench: cal_err at 0, 2 and 0
       of 65 ratios. CI run of cf9b8ba: d 4.16 %, 7.30 % and 2.71 %, cal_err at 0, 3 and 0 of 65.
       With the quiet bias (osc bench on the netlists of commit f9e847b, now in the tree): d 4.14,
       6.61 and 2.23 %, still over 3 % at tt and ss_hot (ring_drift).
   * - DR-30
     - phase_error_ps, locked and power_mw are judged over the last 16 reference cycles, but
       the transistor run had ten. Its start offset decays over about six cycles, so a
       12-cycle mean still carries about 20 ps of it.
     - High
     - At least 20 transistor cycles with the last 16 judged, and the time recovered as in
       DR-27. In the two-run form step_error_pct compares the model with the settling run's
       step, and the transistor run's first cycles are printed beside it.
     - 20 closed transistor cycles with the last 16 judged; step_error_pct from the real-number model
       fitted at the corner (pump gain from a phase-offset sweep, filter from its impedance,
       the settling run's ring line and path delay) against the settling run's 1.5 ns step,
       with both runs' first cycles printed.
     - step_error_pct 12.8 % at tt and 15.8 % at ss_hot (the ss_hot figure from that corner's settling
       run rerun at 25 ps), the model correcting faster in the first cycles (tt cycle 7: 410 ps
       against 220 ps).
   * - DR-31
     - The precharge had no timing source. Keyed on q low, it turns on 3.75 ns after q rises
       at 800 MHz and fights the falling node. Keyed on every d low, it releases after the
       earliest edge has begun and adds 0.3 to 3.5 steps at index 0.
     - Medium
     - div makes pchg, set at the fall of d8 and cleared at the rise of q, and the pmos is sized
       to reach 0.2 % in 3.75 ns. fb after M = 7 and after M = 8 must agree within 1 ps.
     - benches/interp/pchg_memory.sp printing both margins; path_delay.sp at tt.
     - At ss_hot, 400 MHz: the precharge turns on 67.8 ps after the last d falls and off 3.84 ns
       before the first divided edge. At tt, 800 MHz: off 1.73 ns before d0, on 212 ps after d7
       falls.
   * - DR-32
     - The Miller delay scales with edge time, so 150 ps buffer edges still leave about 2.1 ps
       (0.42 step) of bow against 0.2 step budgeted. The two buffers also add an even/odd skew
       of 1.2 ps for each mV of threshold mismatch at slow edges.
     - Medium
     - Buffer output edges of 70 ps or less at ss_hot from inputs up to 200 ps, first stages
       sized for a 3 sigma skew of 2 ps or less, and both terms in the INL budget.
     - Buffer edges at ss_hot; the skew from the kit's threshold matching and simulated sensitivities;
       interp bench at ss_hot with mismatch when drawn.
     - Edges 54 to 59 ps at ss_hot from 200 ps inputs; 3-sigma even/odd skew 1.9 ps (estimate, no
       Monte Carlo).
   * - DR-33
     - The spread row used one committed edge table, made at tt with no mismatch, at every
       corner, without the divider's phase spacing, so no edit to pi, psel or div could move it.
     - High
     - The model bench simulates its own edge table at its corner (div's register and output
       stage, psel and pi at 800 MHz) and adds each divided phase's spacing error; it prints the
       netlists' hashes. The committed table is deleted.
     - Model bench at every corner.
     - tt: table peak 0.98 steps (code 255), spacing errors +0.63 to +0.66 steps on d1 to d3 and
       d5 to d7, -0.68 on d8; emi_reduction 13.84 dB. CI run of 1d049ba: emi_reduction
       13.84, 13.87 and 13.81 dB at tt, ss_hot and ff_cold with tables peaking at 1.00, 1.13 and
       4.03 steps (the ff_cold bow is open, see the design notes).
   * - DR-34
     - Bandwidth and peaking were judged over whichever lock points locked; with 64 of 65 lock
       runs failing the bench still printed figures.
     - High
     - A ratio that neither locks nor raises a listed cal_err fails the bench; the count judged
       is printed.
     - Model bench; a test with one failed lock run.
     - In the tree since commit 7fcf9b3, first judged by CI in its run of 1f75860. On its branch the
       bench failed on a ratio that neither locks nor raises a listed cal_err, and at ss_hot it
       judged 62 of 65 with 15.25, 15.375 and 15.5 refused (model bench, model fitted at the
       corner).
       CI run of 1f75860: 65 of 65 judged at tt and ff_cold, 61 at ss_hot with 15.25 to 15.625
       refused as listed.
   * - DR-35
     - ``locked`` accepted a settling run parked at +204 ps after the 1.5 ns step, since only the
       spread about the mean was bounded.
     - High
     - The mean of the last 16 errors within 5 % of the step as well as the spread;
       known-answer tests of the judgement, the path delay and the code capture.
     - Loop bench tests; loop bench at every corner.
     - Built, with the mended ring (DR-38). CI run of cf9b8ba: locked 1 at tt, ss_hot and
       ff_cold; settling run's mean 10.08, -0.01 and 19.86 ps against 75 ps.
   * - DR-36
     - The logic's scenarios ran around committed parameter files with the first ring's gain and
       a drift of the wrong sign.
     - High
     - The logic bench fits its own plant from block runs at tt; the model bench runs the
       corner's scenarios around its own fit.
     - Logic bench; model bench at every corner.
     - In the tree since commit 7fcf9b3, first judged by CI in its run of 1f75860. The committed
       parameter files now serve only the model's own tests. On its branch the scenarios, written
       around the hand-written plant, failed 2 of 12 at tt, 7 of 13 at ss_hot and 5 of 12 at
       ff_cold around the fitted plants, failures of the scenarios' own assumptions (DR-67).
       CI run of 1f75860: the logic bench fits its own plant at tt, 0 failures in 15 scenarios.
   * - DR-37
     - The model was compared only with the settling run, whose ring and path are the model's
       own line and a delay, so the comparison tested the pump, PFD and filter alone.
     - Medium
     - Keep step_error_pct and also run the model from the transistor run's start over its
       cycles, printing the largest gap as a share of the first error.
     - Loop bench at every corner.
     - Built. CI run of cf9b8ba: 51.6, 15.0 and 13.8 % of the first error at tt, ss_hot and
       ff_cold (338, 138 and 70 % before the ring was mended); step_error_pct 6.00, 8.70, 3.22.
   * - DR-38
     - The static phase error was the mean of a transient: the transistor run started with C1 at
       vctrl and lasted 20 cycles against R*C1 of 33.
     - High
     - Start the transistor run from the settling run's final vctrl and C1; bound the slope of
       the last 16 errors and the predicted open-loop drift at the handoff, each 1 ps a cycle.
     - Loop bench at every corner.
     - Built and run (not in the tree): the ring's creep after a band change is traced to the
       off plates' weak pull-up and mended on a branch; there the slopes are -1.02, -1.28 and
       -1.93 ps a cycle at tt, ss_hot and ff_cold (handoff drift -0.31, -0.79, +0.03), the
       start's kick still decaying. With the final ring fix, 28 transistor cycles and a
       250-cycle settling run the branch locks at every corner (slopes -0.06, +0.08, +0.07;
       drift -0.08, -0.05, -0.01 ps a cycle). Taken into the tree; CI run of cf9b8ba: slopes
       0.026, 0.129 and 0.190 ps a cycle, handoff drift -0.099, -0.078 and -0.142, static
       phase error -19.33, -35.71 and -8.99 ps.
   * - DR-39
     - The jitter budget applied the whole Kvco to vbn and ran its decks at band 13, 0.9 V and
       trim 11.
     - High
     - A weighted output keeping the bias nodes' correlation, each node's gain from offset runs
       at the lock point's band, trim, vctrl and reset width.
     - Model bench at tt.
     - In the tree since commit 1865b1b, first judged by CI in its run of 1f75860. On the unchanged
       circuit the budget alone gave 31.53 ps by the new method against 39.29 ps by the old
       (estimate, schematic), with a typical 2.16 MHz loop rather than the fitted one (DR-61).
       With the quiet bias, see DR-46.
       CI run of 1f75860: 9.43 ps at tt (estimate), see DR-46.
   * - DR-40
     - The pump's rows used trim 11 at every corner while the loop locks with lower trims, and
       the pump fault was caught only because trim 11 sets its switch.
     - Medium
     - The pump bench picks its trim by the sequencer's arithmetic at its corner and prints it;
       the fault must move ref_spur at that trim.
     - Pump bench at every corner; the pump fault in CI.
     - CI run of cf9b8ba (mended ring, TrimProduct 3900): trims 2, 8, 1; ref_spur -72.53,
       -71.73, -73.37 dBc; the fault gives -22.80 dBc at ff_cold, where trim 1 sets its switch.
       The loop bench takes the same rule and gets 2, 8, 0: at ff_cold 798 MHz lies within
       0.1 % of midway between bands 9 and 10 at vmid, and the two benches' own counts pick
       different bands.
   * - DR-41
     - A passing RATIO recheck left cal_err set, and lock never rose.
     - High
     - A passing recheck clears cal_err; Locked is never entered with cal_err set.
     - Logic bench scenario.
     - Built: a scenario with cal_err set in band 10 and RATIO then written inside its window
       failed on the old logic (no lock after 2,048 cycles) and passes now (lock 66 cycles after
       the write); a monitor check fails any scenario with lock high while cal_err is set. Logic
       bench, typical parameters, 0 failures in 16 scenarios (helper's run outside CI).
   * - DR-42
     - Phase hits of 0.5 to 1.5 reference periods left lock high with 7 to 10 ns of error.
     - High
     - Sample fb's count away from the locked edge, treat a one-cycle difference as a slip, and
       need an exact count over the window before lock.
     - Logic bench phase-hit scenarios.
     - Built: fb's count crosses on ref's falling edge, any count other than one is a slip, lock
       needs LockCycles exact counts. Before: a one-period hit kept lock with 8.96 ns of error for
       93 cycles. Now: 1.0 and 1.5 periods clear lock within 5 cycles, 0.25 and 0.5 periods are
       corrected within 57 and 75 cycles with lock held (limit 100 cycles, 250 ps).
   * - DR-43
     - The model's drift had the wrong sign and was written at one corner.
     - Medium
     - A signed drift coefficient per band and corner from the osc decks' temperatures; DRIFT's
       reset value from the worst measured d; the window excursion checked.
     - Model and logic benches.
     - In the tree since commit 7fcf9b3, first judged by CI in its run of 1f75860. On its branch, before
       the quiet bias: worst d 4.11 %, 7.25 % and 2.74 % (bands 0, 0 and 15) at tt, ss_hot and
       ff_cold (model bench, schematic rings); DRIFT's reset would need 297 to cover them and is
       still 123. One line a band misses the ring's curvature over temperature (DR-68).
       CI run of 1f75860: 0, 4 and 0 ratios refused at tt, ss_hot and ff_cold; drift 4.10, 6.56
       and 2.25 % over the bands (model bench).
   * - DR-44
     - Each band was a three-point parabola used from 0 V to vdd, whose gain turns negative near
       vdd at ss_hot.
     - Medium
     - Each band a monotone piecewise-linear curve from a sweep over 0 to vdd.
     - Model bench.
     - In the tree since commit 7fcf9b3, first judged by CI in its run of 1f75860. On its branch, before
       the quiet bias and with TrimProduct 3611: seven points a band, bandwidth 1.504 to 1.997,
       1.516 to 2.242 and 1.616 to 2.522 MHz at tt, ss_hot and ff_cold (model bench,
       ``signoff sim``).
       CI run of 1f75860: bandwidth 1.634 to 2.646 MHz and peaking at most 1.36 dB over the
       three corners on the fitted curves.
   * - DR-45
     - The model's pump was ideal to the rails.
     - Medium
     - UP and DN current against vctrl from the pump's decks at the corner.
     - Model bench.
     - In the tree since commit 7fcf9b3, first judged by CI in its run of 1f75860. On its branch the
       model took UP and DN as shares of the vmid current against vctrl at trims 0, 8, 16, 24
       and 31 (pump decks, schematic).
       CI run of 1f75860: the model bench judges every lock point with the pump's currents
       against vctrl at each corner.
   * - DR-46
     - The ring's fixed starving current carries the flicker of small mirrors (22 ps of the
       budget at tt).
     - High
     - A low-pass of about 150 kOhm res_high_po and 10 pF MIM on the fixed copies' gate,
       copies degenerated to gm Rs near 2, and the ring's diodes as four and eight units of the
       former devices at their former current density.
     - Model bench jitter at tt; osc bench at every corner.
     - In the tree since commit 1865b1b, first judged by CI in its run of 1f75860. On its branch: 10.53 ps
       at tt (estimate, model bench, schematic; ring bias 5.96 ps, assumed supply 6.74 ps), osc
       rows met at every corner; the model, pump and loop benches were not run at ss_hot and
       ff_cold on it. The last CI run (cf9b8ba, former bias) gave 39.77 ps.
       CI run of 1f75860: 9.43 ps at tt (estimate; ring starving bias 5.60, assumed supply
       5.48, ring stages 3.94, bias reference 3.11 ps), osc, pump, loop and model rows met at
       every corner.
   * - DR-47
     - The ring's V/R share of its current is forced from a tap at vdd/3, so the ring is pushed
       361 to 487 MHz/V.
     - Medium
     - Take that share from a voltage that does not follow vdd (the core's nmos Vgs, through a
       second amplifier in the bias block); state the pushing.
     - osc bench pushing at every corner.
     - In the tree with DR-46 since commit 1865b1b, first judged by CI in its run of 1f75860. On its
       branch: pushing 194, 326 and 205 MHz/V at tt, ss_hot and ff_cold (361, 487 and 313
       before), osc bench, schematic, taken at an interpolated vctrl near 800 MHz rather than at
       the lock point (DR-61).
       CI run of 1f75860: pushing 194, 326 and 205 MHz/V near 800 MHz at vmid, 252 MHz/V at the
       tt lock point.
   * - DR-48
     - The drift d is 7.6 % at ss_hot, so calibration refuses 14.875 and 15.0 there.
     - High
     - A slow re-centering integrator of vctrl - vmid, or a compensated starving current.
     - osc bench's d and the model bench's cal_err list at every corner.
     - Open (ring_drift). Four drift repairs tried with the osc bench
       (schematic, one ``signoff sim`` run a corner, design notes): the best, n-diffusion V-to-I
       resistors, ibn mostly Vgs/R and ring inverters of 5/2.5, gives d of 3.70, 2.63 and 3.50 %
       at tt, ss_hot and ff_cold against 4.14, 6.61 and 2.23 %, since band 15 slows by itself
       when hot at tt and ff_cold while a change of the current's slope moves every corner alike.
       It raises Kvco by a third and is kept in history (merge 6ebb9a7), not in the tree, until
       the loop, model and pump benches have run on it. The re-centering integrator is not built.
   * - DR-49
     - Eight INL samples on the slot decks would cost about 800 core-minutes, more than a whole
       CI run.
     - High
     - One ngspice session a chunk of codes, each code's edge from its precharged state, bypass
       and fb alone saved; checked against slot decks on 16 codes.
     - interp bench in CI; ``make interp-check``.
     - With steps of up to 60 ps before each code's window, about 9 ps in it and a cubic
       crossing: 21.2 to 23.5 core-minutes a sample in the CI run of 1d049ba, against 35; step
       check worst 0.049 steps (code 255, 800 MHz) against 0.05, 0.038 at 400 MHz (ss_hot). INL
       in that run: 400 MHz 0.54 to 1.31 steps, 800 MHz 0.89 to 2.38 (schematic).
   * - DR-50
     - A slope bound alone passes a handoff error of over 200 ps, since the frequency error's
       response peaks inside the judged window.
     - High
     - The predicted open-loop drift at the handed-over vctrl under 1 ps a cycle, from two
       calibration runs either side of the lock point; the slope bound stays.
     - Loop bench at every corner.
     - Built. CI run of cf9b8ba: predicted drift -0.099, -0.078 and -0.142 ps a cycle, slopes
       within 0.19 ps a cycle, see DR-38.
   * - DR-51
     - A RATIO change that keeps lock steps W at once, and +2.1 % takes the code capture to its
       2 ns floor at tt.
     - Medium
     - Apply such a change as a ramp of W of at most 0.02 % a reference cycle.
     - Logic bench ratio-change scenarios.
     - Built: W ramps by 2^-16 of itself a cycle (0.0015 %) with the spread held at delta = 0.
       Before: 4086 to 3840 dropped lock with 5.99 ns of error and fb 9.90 ns past the capture.
       Now every passing change keeps lock; peak error 22 to 97 ps, least capture gap 4.76 ns
       (1/256, 3/256, 6 % and 9 % changes; 15 to 16, 16 to 8 and 8 to 16 recalibrate).
   * - DR-52
     - Start-up counts would run while a bias low-pass settles, and the model has no bias pole.
     - Medium
     - A bias wait of at least 8 tau at the largest corner RC, or a bypass switch during the
       wait; the pole in the model; the vmid count repeated after the vhi count.
     - Transistor start-up of bias and vco at ss_hot; the logic bench's cold start.
     - Built. The low-pass (about 150 kOhm and 10 pF) has a time constant of 2.27 us at ss_hot,
       1.73 at tt and 1.31 at ff_cold (AC run of the model bench's fit), so 8 tau is 18.2 us
       inside the 1024-cycle wait of 20.48 us, which stays. Start-up from pd falling
       (``benches/osc/bias_path.py``, schematic): the fixed starving current within 0.2 % in
       15.56 us at ss_hot and 9.07 us at ff_cold. vmid is counted again after vhi and the counts
       restart on a difference over 0.1 % and one edge (sequencer testbench: 0.05 % holds, 1 %
       restarts once). The model carries the pole; with tau 20 us the cold start fails 0.58 %
       short at its first count, with 1.73 us it passes.
   * - DR-53
     - A re-centering integrator cannot show its fix in an open-loop osc bench and can use its
       range before lock.
     - Medium
     - Preset it to mid-range at every vmid preset and hold it through the counts; measure its
       gain, range and offset per corner; put it in the model and in the transistor run's start.
     - A transistor bench of the integrator; the model's drift scenario.
     - Not built yet: the drift repairs of DR-48 were tried first.
   * - DR-54
     - The CI budget does not add up once the INL samples are inside it.
     - High
     - Loop bench at most 30 minutes a corner on two cores, interp near its floor, the model's
       edge table at 800 MHz alone, each fault aimed at the shortest bench whose row it moves,
       the other benches at the lowest priority so that the loop bench keeps its cores.
     - CI, the README's table of minutes and core-minutes.
     - CI run of cf9b8ba: 54.6 minutes and 390.6 core-minutes with all three faults. The loop
       bench takes 30.4 and 36.0 minutes at tt and ff_cold against 30, the model bench 16.5 to
       18.1 minutes a corner and the osc bench 12 to 14 against 10 (open). A branch with a
       20-cycle transistor run aimed at the pump's balance took 31.2 minutes at ff_cold. The
       budget is now DR-62's; see its latest result.
   * - DR-55
     - The static phase error is the mean of a tail that is still moving. The transistor run
       starts 22.7, 58.2 and 79.0 ps late (50 ps aimed) at tt, ss_hot and ff_cold, and its 16
       judged cycles lie on the filter's R*C1 tail. The fitted model, started from the run's own
       state and continued to 300 cycles, settles at -8.7, -25.2 and +5.5 ps against the printed
       -19.33, -35.71 and -8.99 ps, and the run's own C1-step regression puts the zero-charge
       phase at -14.4, -29.5 and +1.1 ps. A slope bound of 1 ps a cycle cannot see a window that
       straddles the tail's turning point.
     - High
     - The static phase error from a transistor run started in lock at the settled phase, with
       no deliberate offset. The mean of the last 8 errors must lie within 2 ps of the 8 before,
       and the zero-charge phase of the C1 regression is printed beside it.
     - Loop bench at tt, ss_hot and ff_cold.
     - Built. A balance run on transistors (5 closed cycles from the core's lock point, beside
       the settling run) measures where the filter's charge each cycle is zero, and run A is
       aimed there: tt, ss_hot and ff_cold (``signoff sim``, schematic, commits 4b69f9f and
       8425dc9) lock with the last 8 errors' mean 0.80, 0.90 and 0.18 ps from the 8 before,
       static phase error -15.81, -27.40 and +0.05 ps, zero-charge phase -14.7, -29.6 and
       -0.8 ps. The CI run of b3b59e4 gave the same figures at every corner. With 4 open
       reference periods a core deck, the CI run of a35edf9 gives 0.26, 1.62 and 0.33 ps, static
       phase error -15.62, -28.55 and -4.22 ps, zero-charge phase -14.7, -29.0 and -0.1 ps.
   * - DR-56
     - Lock conditions that no test can fail. With the spread bound deleted, the 250 ps bound
       raised to 250 ns, ``corr > 0.5`` dropped, the C1 step's sign flipped, or the two-run
       verdict's transistor test replaced by 1, all 25 tests of the loop bench still pass.
       ``correction()`` has no test, and the verdict is never fed an error outside 250 ps or a
       bad period.
     - High
     - A known-answer test for each lock condition, each of which fails under its mutation.
     - ``make test-benches`` with each mutation applied to a copy, the result recorded.
     - Built. 50 tests with known answers for ``correction()``, the balance run's regression
       and every lock condition; each of 34 mutations applied to a scratch copy made at least one
       fail, and the unmutated copy passed them all (design notes).
   * - DR-57
     - The model agrees only with its own kind of ring. ``step_error_pct`` (6.00, 8.70 and
       3.22 %) compares the model with the settling run, whose ring and divider path are the
       model's own fits. Against the one all-transistor run the gap is 51.6 % at tt (11.7 ps at
       cycle 19 on a 22.7 ps start), and a one-cycle dip of about 6 ps at the count of 15, the
       wrap and tsel appears at every corner and is not in the model.
     - Medium
     - A second transistor run beside the first, started with a phase step of at least 150 ps,
       with the model run from its state and the pump's measured balance; ``step_error_pct`` is
       the worse of the two comparisons. The dip is explained and carried by the model's divider
       from the edge table, or listed.
     - Loop bench at tt, ss_hot and ff_cold.
     - Built, with the dip listed (loop_count_dip). Run B starts 201.15, 199.74 and 197.41 ps
       from run A's static error and corrects with the right sign; ``step_error_pct`` is 6.07,
       8.13 and 4.89 % (the worse of the settling run and run B) at tt, ss_hot and ff_cold
       (``signoff sim``, schematic). The dip (-4.03, -4.19 and -3.06 ps) is printed, not carried
       by the model's divider, which would need an edge table of all 256 codes in the loop bench.
   * - DR-58
     - The pending entry blames the tool for the crossings that sign-off does not run, yet a row
       with ``corners = ["ff_cold"]`` and ``at = {temp = 125, vdd = 1.71}`` validates, and a
       ``[[corner]]`` of the project's own configuration is merged with the locked corners. What
       keeps the passive crossings out is their cost, since every row without ``corners`` would
       then run there.
     - Medium
     - The ``tool:`` prefix removed and the reason stated as cost. The fast process at 125 C and
       1.71 V kept as ``at`` rows of the project's own on the short benches where a block's row
       is at risk (pump, lpf, osc). The passive crossings run by ``benches/crossings.py`` and
       listed with their results, the pump's floor trim at ff with the passives high included.
     - The pump, lpf and osc benches' ``at`` rows in sign-off; ``benches/crossings.py`` for the
       passive crossings.
     - Built: the prefix removed, the reason stated as cost. Rows at ff, 125 C, 1.71 V on the
       pump (ref_spur_ff_hot, pump_trim_linearity_ff_hot) and filter (lpf_preset_settle_ff_hot,
       lpf_leakage_ff_hot); the osc bench there holds with margin (355.3 to 1247.5 MHz, 62.5 %)
       but costs 20.5 core-minutes, so it has no row. Outside CI: -91.93 dBc and 1.84 % at trim
       17, 29.67 us and 0.008 nA. Passive crossings by ``benches/crossings.py``: ff with passives
       high sits at trim 0, whose loop gain the sequencer's arithmetic puts 1.34 times its target
       (model bench not run there, listed under crossings).
   * - DR-59
     - No circuit fault moves a row of the model. ``lpf_short_resistor`` first failed
       ``bandwidth_min`` (1.03 MHz at tt), was then aimed at the project's own schematic row
       ``lpf_resistance``, and the pending entry that said so was removed.
       ``cp_trim_switch_to_vctrl`` moves ``ref_spur``, a pump bench row.
     - Medium
     - A circuit fault that fails ``bandwidth_min``, ``bandwidth_max`` or ``peaking``, with the
       model bench split so that those rows come from a short bench (ring lines, pump currents
       and the filter at the lock points) and the edge table and charge kicks from another, so
       that the fault reruns only the short one. Pending until built.
     - signoff's faults check in CI.
     - Not built yet.
   * - DR-60
     - The pump fault is caught at one corner by a band choice. The broken trim switch shows
       only at odd trims. The pump bench picks trim 1 at ff_cold by a 0.7 MHz margin over the
       next band, where the loop bench picks trim 0, and the quiet bias moves the window gain by
       about 6 %, enough to move every corner's trim.
     - Medium
     - A row of the project's own on the pump's UP and DN current at every trim code against
       that code's share of the unit current (the trim's linearity, on which the bandwidth
       arithmetic relies), at every corner, from one DC run, with the pump fault aimed at it.
     - Pump bench at tt, ss_hot and ff_cold; the pump fault in CI.
     - Built: row pump_trim_linearity (5 %), pump bench this session: 1.45, 1.64 and 1.35 % at
       tt, ss_hot and ff_cold (trims 2, 8 and 0), 1.84 % at ff, 125 C, 1.71 V. With the fault
       applied to a copy: 9.29, 9.24 and 9.32 %, caught at every corner.
   * - DR-61
     - The quiet bias's supply figures are overstated. A DC sweep of vdd from 1.70 to 1.90 V
       moves the ring's starving current 9.7 %/V at tt and 10.1 %/V at ss_hot, where the vco
       document says 1 %/V. The 194 MHz/V pushing is taken at an interpolated 0.799 V, not at the
       0.847 V lock point, and the budget's method-alone row uses a typical 2.16 MHz loop, not
       the fitted one. The noise method itself is sound (its terms rerun to within 1 %).
     - Medium
     - Units and operating point corrected, the pushing given at the lock point, and the output
       pfets lengthened or cascoded if the supply ripple that the spur figure assumes needs it.
     - Osc bench pushing at every corner; a DC supply sweep of the bias and vco; the jitter
       budget at tt.
     - Built: the osc bench prints the supply sweep (ibn 9.68, 10.07 and 9.70 %/V; the fixed
       starving current 10.85, 11.39 and 10.79 %/V), the model bench the pushing at the 800 MHz
       lock point (252 MHz/V at band 13, 0.853 V, tt) for the supply term; the documents
       corrected. The pfets were not changed: 1 mV of 50 MHz ripple gives about -52 dBc, and
       -35 dBc needs about 7 mV.
   * - DR-62
     - CI has no margin left on a loaded machine. The review's clean clone took 89.0 minutes
       and 577 core-minutes (spec check 80, faults 5.7; loop bench 38.8, 37.0 and 49.3 minutes)
       beside up to three single-thread review runs, against 54.6 minutes and 391 core-minutes in
       the README. The extracted interpolator, a model-row fault and the flow are still to come,
       and the hard limit is 120 minutes.
     - High
     - The 60-minute aim becomes the budget, measured bench by bench: the loop bench at most 25
       minutes a corner, the interp bench at most 25 core-minutes a sample, the model bench
       split (DR-59), and each bench's time-out set from its measured time on a loaded machine.
     - CI; the README's table of minutes and core-minutes.
     - Open (ci_time, loop_time). CI run of a35edf9: 76.6 minutes and 546 core-minutes (b3b59e4:
       92.1 and 657; 1f75860: 93.9 and 673). The osc and model benches' ring points timed from
       15 ns, the model bench's shorter path, pump and noise decks, the interp bench's 400 MHz
       decks and the loop bench's preamble cut by one period saved about 110 core-minutes, and
       the build and short tests run eight jobs at once. The loop bench takes 27.2, 26.2 and 38.7
       minutes a corner against 25, the interp bench 19.7 to 23.3 core-minutes a sample. The
       model bench split is not built yet.
   * - DR-63
     - The 800 MHz INL is set by the divider's output stage, not the interpolator. With no
       mismatch at ss_hot code 0 already sits 1.62 steps off, because d0's tsel multiplexer takes
       its enables from ``tselb``, driven by a minimum inverter (0.42/0.84) into which dm0's
       falling edge couples, while the other seven have their enables tied to the rails (tying
       them moved code 0 by -1.32 steps). With mismatch (seed 7, 2.41 steps) the divider's output
       stage alone gives 2.00 steps (multiplexer stacks 1.32, the flop's output inverter 0.60,
       the d drivers 0.33), psel 0.23 and pi 0.24, because the summing node's time constant of
       about 2.3 ns averages the 32 slices while a per-phase skew reaches every code of its phase
       undivided.
     - High
     - A strong ``tselb`` driver with decoupling (tried: -1.10 steps at code 0) and the per-phase
       devices sized for matching. Multiplexer stacks three times and the flop's output inverter
       twice as wide brought seed 7 to 1.60 steps and seed 4 only to 1.95, so more is needed. The
       setup and settle margins of DR-3 are measured again.
     - Interp bench at ss_hot, eight samples.
     - Not in the tree. CI run of cf9b8ba (interp bench, schematic with mismatch): 0.89 to 2.38
       steps at 800 MHz, four samples over 2 (inl_800 pending). Trial kept in history (merge
       dfd9f0c): a strong local tsel pair with MIM decoupling for mux 0 gives 0.76 steps at code
       0 without mismatch and 1.12 to 2.86 steps over seeds 1 to 8, two over 2 (800 MHz decks
       of the interp bench outside sign-off, design notes). Over it, mux stacks and register flop
       output inverters with four times the gate area at L 0.3 gave 1.19 to 3.63 steps, worse
       (merge 3e7fd83). Sizes from the kit's Pelgrom terms with the stage-3 drive scaled, and d8
       chosen at register r0's input, are not tried yet.
   * - DR-64
     - The ff_cold edge table rests on decks with a bad start. At ff_cold gmin stepping fails in
       every code deck, the start is mid-rail (sum 1.44 V, fb 0.90 V), and the precharge is
       released 100 ps in, while sum is still 80 mV below vdd. The same deck with the precharge
       and phases 4 ns later gives 0.73 steps against 4.21 and moves nothing at ss_hot, so
       ``emi_reduction`` at ff_cold (13.81 dB) comes from a wrong table.
     - High
     - A precharge of at least 4 ns before the first phase edge, a check that fails the bench
       unless sum is within 0.2 % of vdd there, and ``make interp-check`` at ff_cold too.
     - The model bench's edge table at ff_cold; ``make interp-check`` at ss_hot and ff_cold.
     - Not built yet. CI run of cf9b8ba (model bench): table peak 4.03 steps and emi_reduction
       13.81 dB at ff_cold.
   * - DR-65
     - The interp bench is not driven as the row says. 60 ps pulses from ideal sources drive one
       inverter standing in for the flop's last stage at every corner, so the ring's edge rate,
       its buffers and the flops' clocked devices and their mismatch are absent (the stand-in
       alone gives 0.54 steps at seed 7). The codes come through 1 kOhm from ideal sources,
       where creg drives them through 0.5/1.0 inverters.
     - High
     - The eight phases with the ring's measured edge rate at the corner through the ring's own
       phase buffers, the divider's whole register with its flops clocked, and creg driving the
       codes, all with mismatch.
     - Interp bench at ss_hot, eight samples; the model bench's edge table.
     - Not built yet.
   * - DR-66
     - Drawing pi leaves the INL in blocks that stay schematic. A linear gradient of 10 ps along
       the slice row bows each segment by about 0.27 steps, 5 fF on a slice's x node is about
       6.5 ps, and unequal d0 to d7 routes of about 130 um add per-phase skew undivided.
     - Medium
     - Slices interleaved against gradients in the layout, the d0 to d7 routes length-matched
       and their wire loads estimated in the schematic at twice the estimate until drawn, and
       extraction checked for res_high_po's substrate capacitance counted twice.
     - Interp bench on the extracted interpolator (inl_400, inl_800).
     - Not built yet (the interpolator is not drawn, interp_layout pending).
   * - DR-67
     - The scenarios' failures around the fitted plant are their own assumptions. Around the
       plant fitted at tt (146 ring points, the pump and filter), all 195 lock runs at every
       eighth of 8 to 16 at -40, 27 and 125 C lock cleanly (bandwidth 1.579 to 2.180 MHz,
       peaking at most 1.17 dB), while the scenarios fail. "15 to 16 must recalibrate" fails
       where band 12 rightly holds both ratios. The neighbour case at N = 12.125 finds none,
       since on the fitted curves the nearest band never misses below a DRIFT of 344. The
       temperature scenario writes 27 C while the loop is locked (fb period -2.06 steps, errors
       of 295 and 330 ps at cycle 348,862) and leaves every later scenario at 27 C instead of the
       corner's temperature.
     - Medium
     - Outcomes taken from the fitted windows, with 16 to 8 and 8 to 16 kept as forced
       recalibrations. The neighbour and recheck cases are searched for on the fitted curves and
       reported when none exists. Temperature is moved only while the loop is open or by a ramp,
       and restored.
     - Logic bench at tt; the model bench's scenarios at every corner.
     - Built: outcomes from the fitted windows, neighbour and recheck cases searched for on the
       fitted curves (at tt N = 14.0547 at DRIFT 214 and N = 13.5039 at DRIFT 366), temperature
       moved only with the loop open or by a ramp and restored. Before: 4 failed checks around
       the tt fit, all scenario assumptions; after: 0 in 15 scenarios at tt and 0 in 16 at
       ss_hot (ss_hot fit with its passives high); ff_cold not fitted outside the model bench.
   * - DR-68
     - One drift line a band cannot follow the ring. Band 13 at vmid rises 1.64 % from -40 to
       27 C and falls 0.81 % from 27 to 125 C, and its fitted +49 ppm/C puts -40 C at -0.33 %, so
       the temperature scenario understates the cold end.
     - Medium
     - Drift taken at three or more temperatures, as a curve, in the bench that reads it. The
       model bench's ring points cut to what is read (vlo, vmid and vhi of every band, outer
       points for the bands the calibration picks), about half of today's 146.
     - Model bench at every corner; the logic bench's temperature scenario.
     - Built: every band at vlo, vmid and vhi, the whole curve only of the bands the calibration
       picks, outer points that a lock point's gain reads, and each band's drift through -40, 27
       and 125 C, 86 or 87 ring points a corner. At tt every printed figure matched the 146-point
       fit, and the -40 C lock of the temperature scenario moved from 0.8542 to 0.8708 V. Model
       bench 13.65 to 15.05 minutes and 44.8 to 52.4 core-minutes a corner, the logic bench's fit
       23.2 core-minutes (``signoff sim``, schematic and fitted model).
   * - DR-69
     - The loop bench's count, wrap, tsel and drift measurements have no known answer: on copies
       with each broken, all 56 loop-bench tests still pass, so a broken measurement would keep
       the lock rows met.
     - High
     - Known answers for each event both ways in a synthetic record, for the ring line's drift
       and for the split of the handed-over charge; each mutation must fail a test.
     - ``make test-benches`` with each mutation applied to a copy.
     - Not built yet.
   * - DR-70
     - Run A keeps 17 transistor cycles where DR-30 asks at least 20, and its printed figure sits
       on the balance run's aim.
     - Medium
     - At least 20 transistor cycles in run A, about 2 to 3 minutes more a corner.
     - Loop bench at three corners.
     - Not built yet: run A holds 17 cycles (CI run of 446485e).
   * - DR-71
     - The jitter budget's terms have no known answer: the ring-stage term doubled or the supply
       term times four on a copy leave all budget tests passing, and no test calls the budget
       itself.
     - High
     - Synthetic ``.noise`` and kick inputs with a closed form for each term, each within 5 %.
     - ``make test-benches``, the mutations recorded.
     - Not built yet.
   * - DR-72
     - The jitter row rests on an assumed supply density of 100 nV/rtHz, which no document gives
       as a requirement, and the terms exceed the architecture's shares without a note.
     - Medium
     - The allowed supply noise density stated as a supply requirement; the overruns recorded in
       the budget document.
     - README, budget document and datasheet.
     - Not built yet. CI run of 446485e: 9.18 ps (estimate), of it the assumed supply 5.40 ps and
       the ring's starving bias 5.51 ps.
   * - DR-73
     - The bandwidth rows take the pump's gain at vmid and ignore its fitted shares against
       vctrl, and the lock points lie only at eighths of the ratio range.
     - Medium
     - The pump's gain from its shares at each lock point's vctrl; ratios added at each band
       window's margined edges.
     - Model bench at every corner.
     - Not built yet. With vlo at 10/36 of vdd no ratio raises cal_err at any corner, so the
       ss_hot hole it names is gone (CI run of 446485e).
   * - DR-74
     - CI is judged against 75 minutes where DR-62 makes 60 minutes and 480 core-minutes the
       budget, and the osc and model benches exceed 10 minutes a corner.
     - Medium
     - ``ci_time`` and the README against 60 minutes and 480 core-minutes, with each bench's
       limit and its last CI figure.
     - CI.
     - Not built yet. CI run of 446485e: 79.2 minutes, 564 core-minutes; osc 13.2 to 16.3 and
       model 9.5 to 11.3 minutes a corner.
   * - DR-75
     - The two INL trials resized devices that are not the largest mismatch terms, and the interp
       bench leaves out the largest (the divider's phase-input buffer, the flop's last stage).
     - High
     - d8 taken at register r0's D input, every device on each phase's rising-edge path widened
       from the kit's mismatch terms, the bench driven through the real phase buffers and
       register (DR-65).
     - Interp bench at ss_hot, eight samples.
     - Not built yet (inl_800 pending: 0.89 to 2.38 steps in the CI run of 446485e).
   * - DR-76
     - The interp bench holds each code static from the operating point, where creg steps the
       codes at q rising just after the precharge is released.
     - Medium
     - The codes stepped by creg at q rising in the bench, with DR-64's precharge check; the
       retiming's setup and hold margins measured at ss_hot and ff_cold.
     - ``make interp-check`` at ss_hot and ff_cold.
     - Not built yet.
   * - Crossing
     - At ff, 125 C, 1.89 V band 0 ran 413 MHz on vlo, so 400 MHz raised cal_err: no clock.
     - High
     - vlo at 10/36 of vdd; TrimProduct 4750.
     - Cal bench, every corner and crossing.
     - 392.08 MHz, at most 400.
