# Review table

Each finding of the design review (DR-1 to DR-15) is listed with the test or run that shows it
handled and that run's latest result. "Not built yet" means that the part or the run that would
show it does not exist yet; such parts are listed in `signoff/pending`.

| finding | test or run that shows it handled | latest result |
|---|---|---|
| DR-1 count and code one step apart | `make test-logic`: the ideal divider path closed around the logic, every fb period W*T within one step at ten ratios; the loop bench's period check over its last 16 cycles | logic: worst error 0 steps; loop: ss_hot transistor run 2.47 steps over its last 16 cycles; tt not measured yet (the tt bench ran past its time limit) |
| DR-2 fb polarity | the loop bench at N = 15 + 246/256, where M alternates 15 and 16, passing its period check | ss_hot transistor run: 2.47 steps (M alternating 15 and 16); tt not measured yet |
| DR-3 codes had half a ring period | `benches/dev/dr3_settle.sp` (div+creg+psel+pi, 800 MHz, codes stepping across i = 7 to 0 and back, tsel flips) | tt: least settle margin 713 ps, worst fb period error 1.01 steps, 0 failures; ss_hot not run yet |
| DR-4 divided phases on unequal paths | `benches/dev/div_phases.sp` (spacing error of d0..d8); equal phase loads in the core (buffer copies on ph1..ph7) | tt: worst spacing error 3.15 ps at 800 MHz (0.6 step), d8 4.45 ps (0.9 step); other corners and the model's edge table not built yet |
| DR-5 one-hot select | decoder assertion over all 256 codes in `make test-logic` | 256 codes, 0 wrong |
| DR-6 divider overrun | `benches/dev/div_fmax.sp`; oscillator bench and model case | tt: counts right to 1.3 GHz (ring's highest at tt: 1.15 GHz at vctrl = vdd); ss and the osc bench not built yet |
| DR-7 codes cross without a synchroniser | `benches/dev/div_count.sp` loads every (m, ms) pattern; `benches/dev/psel_bbm.sp` | tt: 64 patterns, 0 wrong, counts within 7..16; break-before-make margin 529 ps |
| DR-8 calibration margin for drift | model case from cold to hot | not built yet |
| DR-9 range at both ends | oscillator bench at every corner | not built yet (ring bench at tt: 331 to 1047 MHz over the window) |
| DR-10 Icp*R spread | `benches/dev/bias_dc.sp` prints Icp*R | tt: 0.5014 V (target 0.504); other corners not run yet |
| DR-11 loop budget | model bench over every band and corner | not built yet |
| DR-12 CI time | the loop bench, timed, with its device count | 2,134 kit devices; about 2.4 min a reference cycle on transistors at tt (estimate from a 6.6-cycle open-loop run), so the two-run form serves; last CI bench time 85.5 min at ss_hot, tt past 90 min |
| DR-13 static phase error at the window's edge | the loop bench prints its lock vctrl and phase error | ss_hot: lock vctrl 0.814 V, phase error -515 ps (the transistor run's preset left the ring 0.2 % fast); settling runs -39 to -42 ps at all corners |
| DR-14 spread margin | model bench | not built yet |
| DR-15 spread or ratio changes mid-profile | logic bench scenario | not built yet |
