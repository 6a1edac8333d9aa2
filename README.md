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
from a model. Only `signoff run` signs a figure off; the table copies its last report.

RESULTS_TABLE

The rows of the specification that are not met yet, and the parts not built yet, are listed
with their reasons in `signoff/pending`, which CI prints.

## Set-up and runs

You need the SKY130 kit under `PDK_ROOT` (sky130A), ngspice 45 with its XSPICE code models and
d_cosim shims (`ivlng`), xschem, Icarus Verilog, Verilator, Python 3 with NumPy (and matplotlib
for the plots), and `signoff`, the project's sign-off tool. `make` stops with a message when
`PDK_ROOT`, ngspice, xschem, Verilator or Icarus is missing.

```
make            # netlist the ten schematics into build/ and build the logic for d_cosim
make test       # the logic's testbench, then signoff run on every configuration in signoff/
```

`make test` is what CI (`.ci/run`) runs after installing what is missing. `signoff run` prints a
verdict as its last line: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is listed in `signoff/pending`.

While designing, run one bench at one corner:

```
signoff sim signoff/huespan.toml loop --corner tt
python3 benches/loop/loop.py --corner tt --workdir build/loop     # the same run, outside signoff
```

## Loop run time and size (DR-12)

The core holds 2,134 kit devices (transistors, res_high_po and cap_mim_m3_1) in its blocks,
placed as in `spice/huespan_core.sp`, and the loop-run logic runs in Icarus beside it. On
transistors alone, one reference cycle takes about 2.4 minutes of one ngspice thread at tt on
this machine: the open-loop part of a full-form run, 6.6 reference cycles, took 16 minutes while
four other runs shared the machine. The specification's full run, 3 open and 40 closed cycles,
would therefore take about 100 minutes a corner (an estimate from that rate; the full-form run
was stopped there), over the 30 minutes that allow it. The loop bench therefore uses the specification's two-run form:

- The preset. Ring runs with the bias, pump, divider and buffer loads attached find the band
  whose frequency at vmid is nearest 798.05 MHz and the gain there; a short open-loop run of the
  whole core then moves vctrl to the core's own lock point.
- A settling run: bias, PFD, pump, filter and output buffer as transistors; the ring behavioural,
  fitted at that corner to the transistor ring's lock point and gain; the divider, code register,
  selector and interpolator behavioural (`benches/loop/standins.sp`). It starts with fb 1.5 ns
  late and runs 150 closed-loop cycles, long enough for the filter's R*C1 tail.
- A transistor run: every block as transistors, started in lock (the preset vctrl, and the
  settling run's final phase error plus 50 ps), 20 closed-loop cycles. It gives the count check,
  the sign of the correction (vctrl must step up in the cycles where fb is later than on
  average), the static phase error and the power.

At tt the whole bench took BENCH_TIME (TWO_RUN_DETAIL).

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | the ten leaf blocks, one schematic each, sizes explained beside the devices |
| `spice/huespan_core.sp` | the assembled analog core, hand-written SPICE above the blocks |
| `rtl/` | the loop-run logic: frequency word, phase accumulator, decoder, presets, d_cosim wrapper |
| `benches/loop/` | the loop bench, its behavioural stand-ins and the divider stand-in |
| `benches/dev/` | block benches used while designing (tt, one corner) |
| `tests/logic/` | the logic's self-checking testbench (Icarus) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `docs/` | design notes, the review table, block notes and plots |
| `scripts/` | plot scripts for the committed PNGs |
