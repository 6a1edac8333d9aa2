# vco: ring oscillator, eight phases

Four-stage pseudo-differential current-starved ring on SKY130 with a cross-coupled latch
on each stage's two outputs, a 4-bit switched MIM band bank on every ring node and eight
identical phase buffers. Schematic `xschem/vco.sch`; netlist `make build/vco.spice`.

```
.subckt vco vdd vss vctrl ibn band3 band2 band1 band0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
```

| port | use |
|---|---|
| vdd, vss | 1.8 V supply |
| vctrl | control voltage, window 0.65 to 1.15 V; frequency rises with it |
| ibn | 20 uA sourced by the bias block, terminated in an NMOS diode here |
| band3..band0 | band code, full-swing logic; band 15 fastest, band 0 slowest |
| ph0..ph7 | full-swing clocks, ph_k rises k*T/8 after ph0; ph_(k+4) = not ph_k |

## How it works

- Starving current: ibn is mirrored at 2x (40 uA, the floor, so the ring runs at any vctrl);
  vctrl adds Iv through an NMOS (W 4, L 1) with a 15.9 kOhm res_high_po in its source
  (Iv about 10 uA at 0.9 V, 38 uA/V). The sum (about 50 uA) feeds a PMOS diode (vbp) and, by a
  1:1 copy, an NMOS diode (vbn). Each ring inverter has its own header and footer at 8x those
  diodes (L 0.5: flicker). PMOS current sources are pfet_01v8_lvt: the standard pfet has
  |Vth| near 1 V at L 0.5. vbp and vbn are bypassed by 0.18 pF MIM caps.
- Ring: a_k = not a_(k-1), b_k = not b_(k-1), closed by a1 = not b4, b1 = not a4. Main
  inverter Wp 4 / Wn 2 um (L 0.15); latch inverters and their starving pairs are 3/4 of that.
  Phases: ph0..ph7 = buffered a1, b2, a3, b4, b1, a2, b3, a4.
- Band bank on each of the 8 ring nodes: MIM units 1.2 x 1.2 um (about 2.7 fF) x1, x2, x4, x8,
  each with an NMOS switch to vss (0.5 um a unit). A switch is on when its band bit is 0.
- Phase buffers: two inverters, 0.5/1 um then 1/2 um, the same on all eight phases.
- Device count: 177 kit devices (88 nfet, 36 pfet, 18 pfet_lvt, 34 MIM, 1 res_high_po) and
  18 `cw_` wire estimates.

## Figures (schematic, transistors)

All from `benches/dev/vco_tune.sp` through `scripts/vco_sweep.py`: ibn from a kit PMOS mirror
of an ideal 20 uA (not yet the bias block), vctrl from a source through the loop filter's
impedance, each phase loaded by the divider's input (Wn 1 / Wp 2 um) and 5 fF, ph0 also by
the output buffer's first inverter. Frequency: ph0 over 10 cycles; power: the vco's vdd
(ring, bias, phase buffers; loads not counted). tt = 1.8 V, 27 C; ss = 1.71 V, 125 C;
ff = 1.89 V, -40 C.

Frequency in MHz, every band at the window's ends and middle:

| band | tt 0.65 V | tt 0.9 V | tt 1.15 V | ss 0.65 V | ss 0.9 V | ss 1.15 V | ff 0.65 V | ff 0.9 V | ff 1.15 V |
|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 0 | 331 | 366 | 399 | 306 | 324 | 341 | 328 | 380 | 436 |
| 1 | 345 | 382 | 416 | 318 | 338 | 356 | 343 | 397 | 456 |
| 2 | 361 | 399 | 435 | 333 | 353 | 371 | 359 | 416 | 477 |
| 3 | 378 | 418 | 455 | 348 | 369 | 388 | 377 | 436 | 500 |
| 4 | 398 | 439 | 478 | 365 | 387 | 407 | 397 | 459 | 526 |
| 5 | 419 | 462 | 503 | 383 | 406 | 427 | 419 | 484 | 554 |
| 6 | 442 | 488 | 530 | 404 | 428 | 450 | 443 | 512 | 586 |
| 7 | 469 | 517 | 561 | 427 | 452 | 475 | 471 | 543 | 622 |
| 8 | 499 | 550 | 597 | 454 | 480 | 505 | 503 | 580 | 663 |
| 9 | 532 | 586 | 636 | 482 | 510 | 536 | 538 | 620 | 709 |
| 10 | 571 | 628 | 681 | 516 | 545 | 572 | 580 | 668 | 762 |
| 11 | 615 | 676 | 732 | 553 | 584 | 613 | 627 | 722 | 822 |
| 12 | 668 | 733 | 793 | 598 | 631 | 662 | 684 | 787 | 895 |
| 13 | 729 | 799 | 863 | 648 | 683 | 716 | 751 | 862 | 979 |
| 14 | 803 | 878 | 947 | 709 | 747 | 782 | 834 | 956 | 1083 |
| 15 | 892 | 973 | 1047 | 780 | 820 | 858 | 935 | 1068 | 1206 |

| figure | tt | ss | ff |
|---|---:|---:|---:|
| lowest: band 0 at 0.65 V | 331 MHz | 306 MHz | 328 MHz |
| highest: band 15 at 1.15 V | 1047 MHz | 858 MHz | 1206 MHz |
| band 15 at vctrl = vdd | 1150 MHz | 903 MHz | 1438 MHz |
| Kvco/f, band 0 / 13 / 15 (over the window) | 0.37 / 0.34 / 0.32 /V | 0.22 / 0.20 / 0.19 /V | 0.57 / 0.53 / 0.51 /V |
| smallest overlap of adjacent bands (of the narrower span) | 39 % (14/15) | 3 % (14/15) | 59 % (14/15) |

- 798 MHz at tt: band 13, vctrl = 0.898 V (798.7 MHz at 0.900 V). Kvco there 284 MHz/V
  (0.36 f/V, from 784.2 MHz at 0.85 V and 812.6 MHz at 0.95 V). Band 13 from 0.75 to 1.05 V:
  755.0, 769.6, 784.2, 798.7, 812.6, 826.1, 838.9 MHz.
- Power at 798 MHz, tt: 1.74 mW (band 13, 0.9 V); 2.0 mW at tt's highest point, 2.5 mW at ff's.
- Phase spacing at 798 MHz, tt: ph0 to ph1 150.4 ps, ph0 to ph4 619.1 ps (T/8 = 156.5,
  T/2 = 626.1 ps). ph0 is 6 to 9 ps late at every corner and band: the output buffer's input
  on ph0 is the only unequal load.
- Start-up: the bench finds the operating point with ring node a1 forced low and b1 forced
  to vdd (`.ic v(xvco.a1)=0 v(xvco.b1)={vsup}`) and releases them at t = 0. Every band and
  vctrl point above started this way at all three corners (those sweeps forced b1 to 1.8 V;
  the vdd form was rerun at bands 0 and 15, vctrl 0.9 V, at all three corners); a1 alone and
  no .ic at all also started bands 0 and 15 at all three corners.
- Run times (one ngspice thread): one point about 11 s; 48-point band sweep 233 s (tt),
  184 s (ss), 220 s (ff); band 13 fine sweep 29 s.

## Run it

```
make build/vco.spice
cd benches/dev && ngspice -b vco_tune.sp          # one point: .param vc, bnd
python3 scripts/vco_sweep.py --corner tt bands > /tmp/tt.txt   # also ss, ff; fine B; top
python3 scripts/vco_plot.py -o doc/vco_tuning.png /tmp/tt.txt /tmp/ss.txt /tmp/ff.txt --fine /tmp/fine.txt
```

![tuning curves](vco_tuning.png)

## Not yet done, and open points

- Not run: phase noise (`.noise`, ISF), supply sensitivity, mismatch, the real bias block
  as the ibn source, extraction. An extracted ring runs at 0.45 to 0.8 of the schematic, so
  these ranges are schematic figures only.
- At ss the tuning range per band shrinks (Kvco/f 0.19 to 0.22 /V) and bands 13/14 and 14/15
  overlap by only 10 % and 3 %; at ff Kvco reaches 0.57 f/V. A wider V-to-I device with less
  degeneration (W 12 um, 13.8 kOhm) was tried: ss overlap 13 %, tt Kvco/f 0.35 /V, and every
  band about 4 % faster; not adopted in this cut.
- The off band capacitors' bottom plates float (switch off); their junctions clamp them on
  each swing. A pull-up when off would fix the level.
