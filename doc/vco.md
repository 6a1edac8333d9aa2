# vco: ring oscillator, eight phases

The vco is a four-stage pseudo-differential current-starved ring on SKY130 with a
cross-coupled latch on each stage's two outputs, a 4-bit switched MIM band bank on every ring
node and eight identical phase buffers. Its starving current comes from the bias block as a mix
of a PTAT and a V/R current, chosen so that the frequency at a fixed band and vctrl moves little
with temperature. The schematic is `xschem/vco.sch`, written by `scripts/schematics/gen_vco.py`;
`make build/vco.spice` netlists it.

```
.subckt vco vdd vss vctrl ibn band3 band2 band1 band0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
```

| port | use |
|---|---|
| vdd, vss | 1.8 V supply |
| vctrl | control voltage; frequency rises with it |
| ibn | about 21 uA sourced by the bias block, terminated in an NMOS diode here |
| band3..band0 | band code, full-swing logic; band 15 fastest, band 0 slowest |
| ph0..ph7 | full-swing clocks, ph_k rises k*T/8 after ph0; ph_(k+4) = not ph_k |

## How it works

- Starving current. ibn is mirrored at 1.5x (about 32 uA, the floor, so the ring runs at any
  vctrl). vctrl adds Iv through an NMOS (W 12, L 1) with an 11 kOhm res_high_po in its source.
  The sum feeds a PMOS diode (vbp) and, by a 1:1 copy, an NMOS diode (vbn). Each ring inverter
  has its own header and footer at 8x those diodes (L 0.5, for flicker). PMOS current sources
  are pfet_01v8_lvt, because the standard pfet has |Vth| near 1 V at L 0.5. vbp and vbn are
  bypassed by 0.18 pF MIM capacitors.
- Temperature. The bias block's beta-multiplier current rises about 50 % from -40 to 125 C,
  while its V/R current (vdd/3 over res_high_po) falls about 8 %. ibn takes a quarter of the
  first and three quarters of the second (bias devices MPOV and MPOVR), which leaves the
  ring's frequency at vmid within about 2 % over temperature in the top band. The low bands,
  whose load is mostly the bank's MIM capacitance, still drift 4 to 8 % (see Figures).
- Ring. a_k = not a_(k-1), b_k = not b_(k-1), closed by a1 = not b4, b1 = not a4. The main
  inverter is Wp 4 / Wn 2 um (L 0.15); latch inverters and their starving pairs are 3/4 of
  that. Phases ph0..ph7 are buffered a1, b2, a3, b4, b1, a2, b3, a4.
- Band bank. Each of the 8 ring nodes carries MIM units of 1.35 x 1.35 um (about 3.4 fF) x1,
  x2, x4 and x8, each with an NMOS switch to vss of W 0.42, 0.5, 1 and 2 um. A switch is on
  when its band bit is 0. The switches are narrow to keep the off-capacitance small. A standard
  pfet of 0.42/1 um with its gate on vbp (well under 1 uA) pulls each bottom plate towards vdd,
  so an off plate sits high, its switch junction stays reverse biased and the ring's swing
  cannot pump it. The pull-up is too weak to load the node at the ring's frequency.
- Phase buffers. Two inverters, 0.5/1 um then 1/2 um, the same on all eight phases.
- Device count. 209 kit devices (88 nfet, 68 pfet, 18 pfet_lvt, 34 MIM, 1 res_high_po) and
  18 `cw_` wire estimates.

## Figures (schematic, transistors)

All figures come from the osc bench (`benches/osc/osc.py`, bench `osc` in
`signoff/huespan.toml`), run with `signoff sim signoff/huespan.toml osc --corner C` on the
schematic netlists. The bench loads the ring as the core does: the bias block feeds the ring and
an idle pump, the divider takes every phase, and the output buffer and its seven copies load
ph0..ph7. The pump's window is measured in the same bench on the pump's transistors with the
bias block (trim 11): UP and DN each within 10 % of their current at vdd/2 and within 5 % of
each other. Frequencies are the mean of ph0's periods from 2 ns after the ring is started, so the
points at the window's low end read up to about 1 % high (the first periods are still settling
there). The corners are tt (1.8 V, 27 C), ss_hot (ss, 1.71 V, 125 C, res and cap high) and
ff_cold (ff, 1.89 V, -40 C, res and cap low).

| figure | tt | ss_hot | ff_cold |
|---|---:|---:|---:|
| pump window (V) | 0.215 to 1.479 | 0.251 to 1.383 | 0.197 to 1.564 |
| lowest frequency, band 0 at the window's low end (MHz) | 247.5 | 182.4 | 338.2 |
| highest frequency, band 15 at the window's high end (MHz) | 1211.4 | 922.9 | 1572.1 |
| band 15 at vctrl = vdd (MHz) | 1234.4 | 940.5 | 1606.1 |
| least overlap of adjacent bands, of the narrower span (%) | 73.4 | 58.6 | 83.3 |
| least overlap of adjacent bands, of f (%) | 28.5 | 17.7 | 39.4 |
| overlap that the drift needs, 2d + 1 % (%) | 9.2 | 16.1 | 8.7 |
| drift d at vmid, -40 to 125 C, worst of bands 0 and 15 (%) | 4.1 | 7.6 | 3.8 |
| least Kvco over vmid +/- 0.25 V, bands 0 and 15 (f per V) | 0.49 | 0.38 | 0.60 |
| supply pushing near 800 MHz (MHz/V) | 365 | 487 | 324 |

The range budget holds at every corner: the bands reach below 398 (1 - d - 0.5 %) and 390 MHz
and above 800 (1 + d + 0.5 %) and 820 MHz, and adjacent bands share more than 2d + 1 % of f.
The pump's window is far wider than the 0.5 V between the calibration taps (vmid +/- 0.25 V).
Over the taps alone the ends still hold, with little margin: band 0 at ff_cold reaches 376.0 MHz
against 380.8 MHz, and band 15 at ss_hot 877.1 MHz against 864.5 MHz. Counted over a 0.5 V
window, as the drift rule counts bands (bench figure `bands_needed`), the bank would need 5
bands at tt, 4 at ff_cold and 27 at ss_hot, where the drift is largest.

Drift at vmid, frequency in MHz at -40, 27 and 125 C:

| band | tt | ss_hot | ff_cold |
|---:|---|---|---|
| 0 | 314.8, 324.9, 328.1 | 210.0, 220.8, 226.7 | 468.3, 477.1, 475.3 |
| 15 | 1023.8, 1027.1, 1005.2 | 805.7, 819.0, 811.9 | 1296.2, 1284.2, 1247.0 |

Every band at the two ends of that corner's pump window, in MHz:

| band | tt low | tt high | ss_hot low | ss_hot high | ff_cold low | ff_cold high |
|---:|---:|---:|---:|---:|---:|---:|
| 0 | 247.5 | 398.0 | 182.4 | 266.5 | 338.2 | 596.6 |
| 1 | 259.3 | 416.0 | 191.6 | 279.4 | 352.9 | 621.4 |
| 2 | 273.0 | 437.2 | 202.3 | 294.6 | 370.3 | 650.9 |
| 3 | 287.2 | 458.9 | 213.7 | 310.3 | 387.9 | 680.3 |
| 4 | 305.8 | 488.1 | 228.4 | 331.7 | 411.4 | 719.8 |
| 5 | 323.8 | 515.1 | 242.9 | 351.8 | 432.9 | 755.3 |
| 6 | 345.0 | 547.4 | 259.9 | 375.6 | 458.9 | 797.7 |
| 7 | 367.7 | 581.6 | 278.7 | 401.3 | 485.7 | 840.0 |
| 8 | 401.8 | 634.4 | 306.9 | 442.9 | 526.6 | 905.6 |
| 9 | 432.8 | 680.5 | 333.4 | 479.2 | 562.5 | 963.0 |
| 10 | 470.3 | 736.1 | 365.0 | 522.3 | 606.6 | 1033.8 |
| 11 | 512.5 | 798.1 | 402.6 | 572.5 | 654.4 | 1109.2 |
| 12 | 573.7 | 888.4 | 457.6 | 647.5 | 723.5 | 1217.4 |
| 13 | 637.3 | 977.1 | 516.4 | 724.6 | 789.3 | 1322.6 |
| 14 | 715.6 | 1083.7 | 586.2 | 810.8 | 870.2 | 1439.8 |
| 15 | 813.5 | 1211.4 | 679.3 | 922.9 | 965.4 | 1572.1 |

- Near 798 MHz: at tt band 13 gives 777.9 MHz at 0.820 V (mean of the two pushing runs), so
  the lock point lies near 0.87 V; at ss_hot band 15 gives 797.0 MHz at 0.812 V; at ff_cold band 9 gives 800.0 MHz at 1.008 V.
- Pushing is measured with the whole supply moved by +/- 50 mV at that point. About a third of
  it comes from the V/R share of ibn, which follows vdd.
- Ring power at tt: 1.76 mW from the vco's own supply (ring, its bias and the phase buffers)
  at 802.5 MHz, band 13, vctrl 0.93 V, in a deck of the ring alone (since removed), where ibn is 20 uA from a
  kit PMOS mirror and each phase drives a divider-sized inverter. ph0 to ph1 is 149.7 ps and
  ph0 to ph4 618.0 ps there (T/8 = 155.8 ps).
- Band change 7 to 8 while running at ff_cold (`benches/osc/band_step.py`, one run, vctrl at
  vmid, band bits driven by kit inverters with 100 ps edges): 666.7 MHz before, 716.1 MHz
  after; the period is within 0.2 % of its final value 7.3 ns after the step and holds there
  (715.7 to 716.2 MHz in 10 ns windows up to 105 ns after it), so the off plates do not creep.

![tuning curves](vco_tuning.png)

## Run it

```
make build/vco.spice build/bias.spice
signoff sim signoff/huespan.toml osc --corner tt        # also ss_hot, ff_cold
python3 tests/osc/test_measure.py
python3 scripts/vco_plot.py -o doc/vco_tuning.png tt.log ss_hot.log ff_cold.log
python3 benches/osc/band_step.py --header HEADER   # ff_cold band 7 to 8; HEADER as signoff writes it
```

`vco_plot.py` reads the bench's printout (`command.log` in the run folder under
`build/signoff/`). The bench hands its points to three ngspice sessions in pipe mode, so each
reads the netlist once, and sizes the run of a slow point from the bands it has finished. The
ring runs take a 20 ps largest step: at 30 ps, -40 C cost Newton 12 to 15 iterations a time
point against 6, and the top bands read up to 0.5 % lower. One corner takes about 6 minutes at
tt, 7 at ss_hot and 11 at ff_cold beside other runs on 8 cores. The figures above were taken at
30 ps; the CI run's figures in the README are at 20 ps.

## Open points

- The drift d is above the 3 % target: 4.1 % at tt, 7.6 % at ss_hot and 3.8 % at ff_cold,
  set by band 0. The top bands hold about 2 %. The current mix can balance the low and high
  bands against each other but not hold both under 3 %, because the low bands follow the
  starving current alone while the top bands also carry the ring's own slowing at high
  temperature. A fixed MIM load on each node (so every band is capacitance-dominated), or a
  slow re-centering path, is the next step.
- Not run: phase noise (`.noise`, ISF), mismatch, extraction. An extracted ring runs at 0.45
  to 0.8 of the schematic, so these ranges are schematic figures only.
