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
