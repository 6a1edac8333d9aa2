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
