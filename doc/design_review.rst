Design review
=============

The plan was reviewed before any circuit existed, by reading it against the requirements and
working concrete cases through it. A second reading added DR-16 to DR-18. Each case below is
stated as it fails, with its severity, the fix taken into the plan (or the reason for none) and
the test or run that covers it. The status of each run is kept in ``docs/review.md``.

.. list-table::
   :header-rows: 1
   :widths: 8 38 8 26 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - At 798 MHz the count and the codes were taken one step apart, so one feedback edge in
       25.6 came 1.25 ns early and the loop could not hold lock.
     - High
     - Count M_k = floor(W_k) + c_k with the carry of the step's own phase; (m, ms) presented
       one reference cycle before the codes of the same step.
     - Logic testbench period check; loop run's period check over its last 16 cycles.
   * - DR-2
     - The tri-state slices invert, so fb followed the divided phases' falling edges and moved
       by a ring period whenever the high time of q changed with M.
     - High
     - An inverter after the summing node; q high for three ring cycles whatever M is.
     - Loop run at 798 MHz, where M alternates 15 and 16.
   * - DR-3
     - At the slow corner and 800 MHz the codes had half a ring period to settle before d0.
     - High
     - d0 is sampled one ring cycle later, which gives the codes 1.5 T.
     - div+creg+psel+pi settle bench stepping across i = 7 to 0.
   * - DR-4
     - Only d0 passed the tsel multiplexer and ph0 also clocked the counter, a skew of 10 to 16
       steps that the interpolator bench could not see.
     - High
     - An identical 2:1 multiplexer on every output, the counter on its own ph0 buffer, equal
       loads on all eight phases.
     - Divider bench spacing error; model edge table (not built yet).
   * - DR-5
     - A one-hot select cannot put d_i on ae and d_(i+1) on ao at once.
     - High
     - Two adjacent hot bits, even bits to the even multiplexer.
     - Decoder assertion over all 256 codes in the logic testbench.
   * - DR-6
     - A sustained UP drives the ring above the divider's range; a counter that drops counts
       keeps UP on and the loop locks up.
     - High
     - Divider and register work to the ring's highest frequency plus 10 %; vctrl preset to
       vmid before any reacquisition.
     - Divider fmax bench (tt only so far); oscillator bench and model case (not built yet).
   * - DR-7
     - Codes cross from the reference to q with no synchroniser; a torn M or select could
       reach a dead state or short a multiplexer.
     - Medium
     - m steady with a one-bit ms, load clamped to 7 to 16 with no dead state,
       break-before-make selector with keepers.
     - Counter bench loading every (m, ms) pattern; selector break-before-make bench.
   * - DR-8
     - Calibrated cold and warmed while locked, vctrl leaves the window.
     - High
     - Band nearest the target at vmid; cal_err unless the target lies inside the window by
       the measured drift plus 0.5 %.
     - Model case from cold to hot (not built yet).
   * - DR-9
     - The range rows could pass at 399 and 801 MHz while N = 8 with spread and 798 MHz near the
       window's top fail.
     - Medium
     - Design targets of 390 and 820 MHz at every corner, window defined by pump mismatch too.
     - Oscillator bench at every corner (not built yet).
   * - DR-10
     - Icp*R from a beta multiplier spreads by +47 % and -29 % over corners.
     - High
     - Pump reference as a voltage across a res_high_po matched to the filter resistor.
     - Bias bench (Icp*R at tt); pump bench at every corner (not built yet).
   * - DR-11
     - The loop budget left out sampling, path delay and count precision.
     - Medium
     - R 12 kOhm, C1 55 pF, C2 1.1 pF, Icp 42 uA; the model samples the pump.
     - Model bench over every band and corner (not built yet).
   * - DR-12
     - The loop bench's model fit and transistor loop in series did not fit the CI time.
     - Medium
     - The loop bench fits only what it needs; the tt loop run is timed first and the two-run
       form serves where one corner takes over 30 minutes.
     - Timed loop run, recorded in the README.
   * - DR-13
     - Locking near a window edge at the slow corner adds 30 to 60 ps of pump offset.
     - Medium
     - Lock points near vmid.
     - Loop run prints its lock vctrl; static phase error row.
   * - DR-14
     - The spread reduction had no margin line; 14 dB is out of reach with a triangle.
     - Low
     - Gaussian RBW in the spectrum script; stretch row left to a later profile.
     - Model bench (not built yet).
   * - DR-15
     - Disabling spread or writing RATIO mid-profile steps the ratio and loses lock.
     - Medium
     - Shadow registers applied where the spread offset is zero.
     - Logic bench scenario (not built yet).
   * - DR-16
     - With bands spaced at 80 % of their span, a target midway between two centres lies
       0.1 of a span from the window's edge, less than the allowed drift.
     - High
     - Budget overlap as at least twice the drift plus 1 % and extend the end bands by the
       drift plus 0.5 %; check both in the oscillator bench at every corner.
     - Transistor ring at tt: adjacent bands overlap by at least 39 % (centres about half a
       span apart), so the case does not arise there; at ss the top bands overlap by 3 %,
       so it holds there. Oscillator bench and drift run (not built yet).
   * - DR-17
     - Nothing can put vlo or vhi on the filter's preset input, so the trim counts at vlo and
       vhi read the same frequency and the Kvco measurement is meaningless.
     - High
     - A transistor 3:1 selector from vmid, vlo and vhi to vset, driven by the sequencer, with
       its settling simulated on the real filter.
     - Not built yet; the core wires vset to vmid.
   * - DR-18
     - A RATIO write while locked keeps the old band and skips the drift-margin check, so lock
       is lost later as the temperature moves.
     - Medium
     - Applying a changed RATIO clears lock and reruns band search, trim and the margin check,
       with spread held off until relock.
     - Logic bench scenarios for both ratio changes (not built yet).
