# vco: ring oscillator, eight phases

The vco is a four-stage pseudo-differential current-starved ring on SKY130 with a
cross-coupled latch on each stage's two outputs, a 4-bit switched MIM band bank on every ring
node and eight identical phase buffers. Its starving current comes from the bias block as a mix
of a PTAT and a Vgs/R current, chosen so that the frequency at a fixed band and vctrl moves little
with temperature and neither share follows the supply. A low-pass filters its fixed part. The schematic is `xschem/vco.sch`, written by `scripts/schematics/gen_vco.py`;
`make build/vco.spice` netlists it.

```
.subckt vco vdd vss vctrl ibn band3 band2 band1 band0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
```

| port | use |
|---|---|
| vdd, vss | 1.8 V supply |
| vctrl | control voltage; frequency rises with it |
| ibn | about 23 uA sourced by the bias block, terminated in a degenerated NMOS diode here |
| band3..band0 | band code, full-swing logic; band 15 fastest, band 0 slowest |
| ph0..ph7 | full-swing clocks, ph_k rises k*T/8 after ph0; ph_(k+4) = not ph_k |

## How it works

- Starving current. ibn (about 23 uA) enters an NMOS diode (W 8, L 4) with a 13 kOhm
  res_high_po in its source, and six units of the same device and resistor copy it into vbp
  (about 140 uA, the floor, so the ring runs at any vctrl). Between the diode and the copies'
  gates sits a low-pass of about 150 kOhm res_high_po and 10 pF MIM (tau about 1.5 us, 100 kHz
  at tt), which keeps the bias block's noise and the diode's own flicker off the ring above the
  corner. The source resistors (gm Rs near 2) cut the copies' flicker current by about 9 in
  power. vctrl adds Iv through four NMOS units (W 12, L 1), each with an 11 kOhm res_high_po
  in its source. The sum feeds a PMOS diode (vbp) and, by a 2:1 copy, an NMOS diode (vbn). The
  diodes are four and eight units of the former single diodes at the same current density, so
  vbp and vbn, Kvco and the band ranges stay where they were, while each diode carries half a
  header's or a whole footer's current and its flicker voltage falls with its gate area. Each
  ring inverter has its own header and footer (W 32 and 16, L 0.5). PMOS current sources are
  pfet_01v8_lvt, because the standard pfet has |Vth| near 1 V at L 0.5. vbp and vbn are
  bypassed by 0.18 pF MIM capacitors.
- Start-up. The low-pass must settle before the first band count, since the count assumes the
  final floor current. The sequencer's bias wait (1,024 reference cycles, 20.48 us) must cover it
  at the largest RC, which is at ss_hot (res and cap high). The start-up run below puts pd low
  1 us into a transient of the bias block, an idle pump and the vco's current-setting path, and
  times the fixed starving current (the copies' drain current) to its final value. The ring's
  inverters, latches, band bank and phase buffers are left out of that run, so that it takes
  seconds instead of hours. Its headers and footers stay as the gate load on vbp and vbn, and the
  floor current does not pass through the ring. The preset wait of 81.92 us follows the bias
  wait before the first count.
- Temperature. The bias block's beta-multiplier current rises about 40 % from -40 to 125 C,
  while its Vgs/R current (the core's nmos Vgs, flat within 3 mV over temperature and supply,
  over res_high_po) falls about 8 %. ibn takes about a third of the first and two thirds of the
  second (bias devices MPOV and MPOVR), which leaves the ring's frequency at vmid within about
  2 % over temperature in the top band. The low bands, whose load is mostly the bank's MIM
  capacitance, still drift 4 to 8 % (see Figures).
- Supply. ibn takes no voltage from vdd, but its beta-multiplier core has no cascodes, so its
  currents still follow the supply: ibn moves about 10 %/V and the fixed starving current about
  11 %/V (see Supply below). A probed copy of the tt sweep puts the core's own current at 13 %/V,
  the core share of ibn at 16 %/V and the Vgs/R share at 7 %/V. Output pfets of a longer L or with
  cascodes would remove only the few %/V their own drain voltage adds, since the core sets the rest.
  The spur figure assumes a quiet supply (see the budget document), so the output pfets are kept.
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
- Device count. 255 kit devices (88 nfet, 100 pfet, 18 pfet_lvt, 35 MIM, 14 res_high_po) and
  18 `cw_` wire estimates.

## Figures (schematic, transistors)

All figures come from the osc bench (`benches/osc/osc.py`, bench `osc` in
`signoff/huespan.toml`), one run a corner with `signoff sim signoff/huespan.toml osc --corner C`
on the schematic netlists of commit f9e847b. The bench loads the ring as the core does: the bias
block feeds the ring and an idle pump, the divider's first two stages take every phase, and the
output buffer and its seven copies load ph0..ph7. The pump's window is measured in the same
bench on the pump's transistors with the bias block (trim 11): UP and DN each within 10 % of
their current at vdd/2 and within 5 % of each other. The table's frequencies were timed from 60 ns with a
20 ps largest step. The bench now times from 15 ns, which moves them by at most 0.02 %. The corners are tt (1.8 V, 27 C),
ss_hot (ss, 1.71 V, 125 C, res and cap high) and ff_cold (ff, 1.89 V, -40 C, res and cap low).
The right column of each pair is the ring before the bias was filtered and its V/R share taken
off vdd (the CI run in the README).

| figure | tt | before | ss_hot | before | ff_cold | before |
|---|---:|---:|---:|---:|---:|---:|
| pump window (V) | 0.215 to 1.479 | same | 0.251 to 1.383 | same | 0.197 to 1.564 | same |
| lowest frequency, band 0 at the window's low end (MHz) | 241.6 | 247.5 | 183.1 | 182.4 | 325.5 | 338.3 |
| highest frequency, band 15 at the window's high end (MHz) | 1252.1 | 1215.1 | 960.6 | 923.9 | 1617.0 | 1579.7 |
| band 15 at vctrl = vdd (MHz) | 1277.3 | | 978.4 | | 1654.9 | |
| least overlap of adjacent bands, of the narrower span (%) | 74.0 | 73.5 | 57.3 | 58.8 | 83.6 | 83.0 |
| least overlap of adjacent bands, of f (%) | 30.8 | | 17.8 | | 42.7 | |
| overlap that the drift needs, 2d + 1 % (%) | 9.3 | 9.2 | 14.2 | 16.1 | 5.5 | 8.3 |
| drift d at vmid, -40 to 125 C, worst of bands 0 and 15 (%) | 4.14 | 4.10 | 6.61 | 7.56 | 2.23 | 3.66 |
| least Kvco over vmid +/- 0.25 V, bands 0 and 15 (f per V) | 0.53 | 0.49 | 0.39 | 0.38 | 0.65 | 0.60 |
| supply pushing near 800 MHz, at the interpolated vctrl below (MHz/V) | 194 | 361 | 326 | 487 | 205 | 313 |

Over the pump's window the range budget holds at tt, ss_hot and ff_cold: the bands reach below
398 (1 - d - 0.5 %) and 390 MHz and above 800 (1 + d + 0.5 %) and 820 MHz, and adjacent bands
share more than 2d + 1 % of f. The calibration counts and checks each band only over its window
from the vlo tap to the vhi tap (10/36 and 23/36 of vdd), a narrower span. With the margin at
reset, the lowest target it takes is at most 392.1 MHz (ff, 125 C, 1.89 V) and the highest at
least 878.0 MHz (ss_hot), at the three corners and at every crossing of -40 and 125 C with 1.71
and 1.89 V (cal bench, schematic), and the model bench calibrates and locks every eighth of 8 to
16 at each corner.
At ss_hot band 15 reaches 960.6 MHz against the 856.9 MHz the rule needs. Counted over a 0.5 V
window, as the drift rule counts bands (bench figure `bands_needed`), the bank would need 5
bands at tt, 15 at ss_hot and 3 at ff_cold.

The floor current comes through degenerated mirrors with almost no channel-length modulation,
so the ring's frequency at a given vctrl no longer rises as vbp moves up at low vctrl: the band
ends at the window's low end read 2 to 4 % lower than before and those at the high end 2 to 4 %
higher, and Kvco over the taps is a little larger.

Drift at vmid, frequency in MHz at -40, 27 and 125 C:

| band | tt | ss_hot | ff_cold |
|---:|---|---|---|
| 0 | 312.6, 322.1, 326.0 | 212.3, 221.4, 227.0 | 460.6, 470.0, 470.4 |
| 15 | 1043.0, 1051.6, 1037.0 | 831.6, 847.5, 844.0 | 1306.2, 1306.9, 1277.7 |

Every band at the two ends of that corner's pump window, in MHz:

| band | tt low | tt high | ss_hot low | ss_hot high | ff_cold low | ff_cold high |
|---:|---:|---:|---:|---:|---:|---:|
| 0 | 241.6 | 397.6 | 183.1 | 266.8 | 325.5 | 595.0 |
| 1 | 252.8 | 409.5 | 191.4 | 273.8 | 339.6 | 613.3 |
| 2 | 266.6 | 434.6 | 202.9 | 292.0 | 356.7 | 646.9 |
| 3 | 280.5 | 450.4 | 213.6 | 301.5 | 373.7 | 670.2 |
| 4 | 299.1 | 488.9 | 229.6 | 332.5 | 396.3 | 719.5 |
| 5 | 316.6 | 510.5 | 243.6 | 346.4 | 417.4 | 749.9 |
| 6 | 338.1 | 548.0 | 261.6 | 375.1 | 443.1 | 798.3 |
| 7 | 360.7 | 577.3 | 280.2 | 394.9 | 469.7 | 837.6 |
| 8 | 393.1 | 639.0 | 308.9 | 447.3 | 507.5 | 913.4 |
| 9 | 424.1 | 681.2 | 335.6 | 478.5 | 542.6 | 967.1 |
| 10 | 462.1 | 743.4 | 368.8 | 528.5 | 585.9 | 1043.7 |
| 11 | 505.3 | 803.8 | 407.4 | 575.9 | 633.0 | 1116.5 |
| 12 | 565.6 | 904.2 | 462.9 | 662.3 | 698.8 | 1232.9 |
| 13 | 631.5 | 996.2 | 525.2 | 740.7 | 766.9 | 1337.4 |
| 14 | 712.8 | 1114.1 | 599.9 | 839.0 | 852.1 | 1471.8 |
| 15 | 817.0 | 1252.1 | 702.0 | 960.6 | 953.6 | 1617.0 |

- Near 800 MHz: at tt band 13 at 0.799 V, at ss_hot band 15 at 0.680 V, at ff_cold band 9 at
  1.026 V (interpolated between the window's ends). These are not lock points. The loop settles
  where the logic's band and trim put it, so the pushing the budget uses is measured again at the
  lock point (see Supply below).
- Pushing is measured with the whole supply moved by +/- 50 mV at that point, so it holds the
  bias's share (the starving current's own change with vdd) as well as the ring's. It is a DC
  figure.
- Ring power at tt: 1.76 mW from the vco's own supply (ring, its bias and the phase buffers)
  at 802.5 MHz, band 13, vctrl 0.93 V, in a deck of the ring alone (since removed), with the
  former bias. The quiet bias adds 0.53 mA at tt, 0.96 mW (25 uA in the bias block and 506 uA in
  the vco), from operating points of both blocks before and after with the ring at its
  operating point. The loop bench's transistor run at tt (798 MHz, buffer and 100 fF included)
  reads 5.71 mW for the whole IP, against 4.79 mW before.
- Band change 7 to 8 while running at ff_cold (`benches/osc/band_step.py`, one run with the
  former bias, vctrl at vmid, band bits driven by kit inverters with 100 ps edges): 666.7 MHz
  before, 716.1 MHz after; the period is within 0.2 % of its final value 7.3 ns after the step
  and holds there (715.7 to 716.2 MHz in 10 ns windows up to 105 ns after it), so the off
  plates do not creep.

## Supply and start-up (schematic)

The supply sweep is a DC run of the bias block, an idle pump at trim 11 and the vco's
current-setting path, with vdd swept from 1.71 to 1.89 V and vctrl held at the corner's vdd / 2.
Each figure is the least-squares slope over the sweep as a share of the value at the corner's
vdd. The osc bench prints these three figures at every corner (`ibn_supply_pct_per_v`,
`floor_supply_pct_per_v`, `starving_supply_pct_per_v`). The table comes from
`benches/osc/bias_path.py supply` at each corner on the netlists of commit 1ae392e, with a corner
header that the script writes line for line as sign-off does. The osc bench run at tt (outside
sign-off, two ring sessions) printed the same three figures.

| figure | tt | ss_hot | ff_cold |
|---|---:|---:|---:|
| ibn (uA) | 22.73 | 19.99 | 26.52 |
| ibn change with vdd (%/V) | 9.68 | 10.07 | 9.70 |
| fixed starving current, the copies' (uA) | 135.99 | 119.46 | 158.84 |
| its change with vdd (%/V) | 10.85 | 11.39 | 10.79 |
| whole starving current, the pmos diode's, at vdd / 2 (uA) | 203.88 | 176.67 | 242.77 |
| its change with vdd (%/V) | 7.85 | 8.28 | 7.70 |

At the 800 MHz lock point the model bench measures the pushing on the loaded ring, band and
vctrl as the logic left them, with vdd moved by +/- 50 mV (`pushing_lock_mhz_per_v`). Its run at
tt (`signoff sim signoff/huespan.toml model --corner tt`, netlists of commit 040d9bd, schematic)
locked in band 13 at vctrl 0.853 V and read 787.70 and 812.93 MHz at 1.75 and 1.85 V, which is
252 MHz/V. The same bench reads 301 MHz/V at band 13 and vmid (0.901 V), and the osc bench
194 MHz/V at 0.799 V, so the pushing rises with vctrl and must be taken where the loop settles.
If the frequency followed the starving current in proportion, its 7.85 %/V at tt would account
for about 60 MHz/V of that (an estimate, not a run); the rest is the ring's own.

The start-up run (`benches/osc/bias_path.py startup`, same netlists and headers) holds pd high
with the supply up, pulls it low at 1 us through 2 kOhm with a 100 ps edge, and records the
fixed starving current for 40 us with a 20 ns largest step. Its final value is the mean of the
last 4 us, which must hold within 0.01 %. The time constant is fitted to the tail between 2 %
and 0.1 % of error. The times count from pd falling. A run of the ss_hot deck with a 5 ns step
and reltol 1e-4 moved the 0.1 % time by 14 ns.

| figure | ss_hot | ff_cold |
|---|---:|---:|
| final fixed starving current (uA) | 119.46 | 158.84 |
| time constant of the tail (us) | 2.27 | 1.31 |
| within 0.2 % of the final value (us) | 15.56 | 9.07 |
| within 0.1 % of the final value (us) | 17.12 | 9.97 |
| 8 time constants (us) | 18.2 | 10.5 |

The bias wait of 20.48 us covers the slowest case (0.1 % at ss_hot) by 3.4 us. The run starts
from pd falling with vdd already up. A supply ramp was not simulated, and tt was not run.

![tuning curves](vco_tuning.png)

## Run it

```
make build/vco.spice build/bias.spice
signoff sim signoff/huespan.toml osc --corner tt        # also ss_hot, ff_cold
python3 tests/osc/test_measure.py
python3 scripts/vco_plot.py -o doc/vco_tuning.png tt.log ss_hot.log ff_cold.log
python3 benches/osc/band_step.py --header HEADER   # ff_cold band 7 to 8; HEADER as signoff writes it
python3 benches/osc/bias_path.py supply --corner tt    # the supply sweep alone, seconds
python3 benches/osc/bias_path.py startup --corner ss_hot   # also ff_cold, seconds
```

`vco_plot.py` reads the bench's printout (`command.log` in the run folder under
`build/signoff/`). The bench hands its points to three ngspice sessions in pipe mode, so each
reads the netlist once, and sizes the run of a slow point from the bands it has finished. The
ring runs take a 20 ps largest step: at 30 ps, -40 C cost Newton 12 to 15 iterations a time
point against 6, and the top bands read up to 0.5 % lower. One corner took 6.5 minutes at tt,
7.2 at ss_hot and 6.9 at ff_cold (11.2 to 12.5 core-minutes) beside other runs on 8 cores.

## Open points

- The drift d is above the 3 % target at tt and ss_hot: 4.1 % at tt, 6.6 % at ss_hot and
  2.2 % at ff_cold, set by band 0 at tt and ss_hot. The top bands hold about 2 %. The current mix can balance the low and high
  bands against each other but not hold both under 3 %, because the low bands follow the
  starving current alone while the top bands also carry the ring's own slowing at high
  temperature. A fixed MIM load on each node (so every band is capacitance-dominated), or a
  slow re-centering path, is the next step.
- Not run: mismatch, extraction. The phase noise is in the jitter budget (`doc/budget.md`). An extracted ring runs at 0.45
  to 0.8 of the schematic, so these ranges are schematic figures only.
