# Real-number model of the analog core

The model in `model/` stands in for the analog core of the PLL (`spice/huespan_core.sp`) so that the
logic can be run for hundreds of microseconds in Verilator, where the transistor loop manages a few
microseconds in ngspice. Each block is one SystemVerilog module that reads like its equation, and
`huespan_analog_model` joins them with the same ports that the logic drives.

| module | file | equation |
|---|---|---|
| `huespan_pfd_model` | `huespan_pfd_model.sv` | ref sets up, fb sets dn, both clear `t_reset` after the later one; held clear while `pfd_en` is low |
| `huespan_cp_model` | `huespan_cp_model.sv` | I = Icp (1 + mismatch/2) s_up(vctrl) up − Icp (1 − mismatch/2) s_dn(vctrl) dn − `i_leak`, Icp = `icp_unit` (10 + trim), s_up and s_dn the pump's shares of its vmid current at that trim (1 where the file gives none) |
| `huespan_lpf_model` | `huespan_lpf_model.sv` | R, C1 and C2 solved exactly for a constant current; with a preset switch on, vctrl and C1 settle to its tap with `tau_preset` |
| `huespan_vco_model` | `huespan_vco_model.sv` | f = g[band](vctrl) (1 + tc[band] (T − 27)) + `vco_push` (vdd − `vdd_nominal`), g the band's measured curve taken straight between its points (or f0 + kv x + k2 x², x = vctrl − `vco_vref`, where the file gives no curve), less the fixed current's shortfall after power-up; an edge of one of the eight phases every 1/8 of the phase integral |
| `huespan_div_model` | `huespan_div_model.sv` | M = clamp(m, 7, 16) + ms (16 for m ≥ 16), taken at the reload; q on the ph0 edge that ends a count; d_j on the ring edge 1.5 + j/8 cycles after it |
| `huespan_pi_model` | `huespan_pi_model.sv` | creg takes sel, tsel and w on q; fb = (1 − n/32) t_ae + (n/32) t_ao + `edge_error`[p] T/256 + `path_delay`, n the slices on ao |
| `huespan_analog_model` | `huespan_analog_model.sv` | event scheduler, reference clock |
| `huespan_model_pkg` | `huespan_model_pkg.sv` | parameters and their file reader |

With a steady ring these give fb_k − fb_(k−1) = M_k T + (p_k − p_(k−1)) T/256 = W_k T, as the
architecture describes under Fractional division.

## Time

The model keeps time as a real number of seconds and moves from one event to the next. An event is
a reference edge, an edge of one of the ring's eight phases, the end of a PFD reset or an fb edge.
Between events the pump current is constant, so the filter's voltages and the integral of vctrl
have a closed form. The ring's phase is its frequency at vctrl's mean over the interval times the
interval, which is exact for a straight line and, for the square term, wrong by k2 times vctrl's
variance over one interval between ring edges, far below a femtosecond.
The next ring edge is found by Newton's method on that integral, bracketed so that it cannot
escape the interval. Simulation time is advanced to each event with a delay, so the logic sees ref
and fb as ordinary clocks, and the divider and creg take m, ms and the codes as the logic holds
them at that instant, also before lock when the capture is asynchronous.

Events were chosen over a fixed time step because a step fine enough for 1/256 of an 800 MHz period
(4.9 ps) would cost about 4,000 steps a reference cycle. Each reference cycle costs about 140
events here: a cold start to lock with four modulation periods of spread (about 44,000 reference
cycles in all) runs in about 4 s, and the 150-cycle step in 0.02 s. Each testbench takes 20 to 55 s to build
with `-j 2`.

The reference source is part of the assembled model, so that the scheduler knows every reference
edge in advance. The output buffer is not modelled (`obuf_en` is accepted and unused), and
`bias_pd` stops the ring and the pump.

## Parameters

The testbench reads one parameter file a corner, in `name = value` lines, where `#` starts a
comment. An unknown name, a value that is not a number or a missing file stops the run, and so
does a curve with a missing point or one whose frequency does not rise with vctrl. The model and
logic benches write their own files from the blocks they simulate. The hand-written
`tests/cases/model_handwritten.params` and `model_curves.params` serve the model's own tests and
no figure.

| name | meaning | unit |
|---|---|---|
| `f_ref`, `vdd`, `vdd_nominal`, `temp` | corner | Hz, V, V, °C |
| `tap_mid`, `tap_lo`, `tap_hi` | preset taps, shares of vdd | |
| `t_reset` | PFD reset pulse | s |
| `icp_unit` or `pump_gain` | pump current per trim unit, or the pump's gain at the file's trim (charge a cycle per second of phase offset) | A |
| `mismatch`, `i_leak` | (Iup − Idn)/Icp, leakage out of vctrl | , A |
| `r`, `c1`, `c2`, `tau_preset` | filter, preset time constant | Ω, F, F, s |
| `tau_bias` | time constant of the ring bias low-pass (0: settled from the start) | s |
| `vco_vref`, `vco_f0_B`, `vco_kv_B`, `vco_k2_B` | curve of band B about `vco_vref` | V, Hz, Hz/V, Hz/V² |
| `vco_points`, `vco_v_K`, `vco_f_B_K` | measured curves: point K of every band at vctrl `vco_v_K`, frequency of band B there, referred to 27 °C | , V, Hz |
| `vco_points_B`, `vco_v_B_K` | band B's own curve points, which replace the common `vco_v_K` for that band; `vco_f_B_K` is then the frequency at `vco_v_B_K` | , V |
| `drift_points`, `drift_t_K`, `vco_drift_B_K` | drift curve: band B's frequency at temperature `drift_t_K` as a share of its frequency at 27 °C, straight between temperatures and held beyond the outer ones | , °C, |
| `vco_tc`, `vco_tc_B`, `vco_push` | drift line, used when the file gives no drift curve (every band, or band B, signed, as a share of f), pushing with vdd | 1/°C, 1/°C, Hz/V |
| `cp_points`, `cp_trims`, `cp_v_K`, `cp_trim_J`, `cp_up_J_K`, `cp_dn_J_K` | UP and DN at vctrl `cp_v_K` and trim `cp_trim_J`, as shares of their current at vmid; straight between points and between trims | , , V, , , |
| `f_lock`, `kvco`, `v_lock` | lock point of `band`; they replace that band's line, and `v_start` is `v_lock` unless given | Hz, Hz/V, V |
| `path_delay` | fb behind the ring edge, less (1.5 + p/256) T | s |
| `band`, `trim`, `ratio` | preset band and trim, N in steps of 1/256 | |
| `step`, `v_start`, `cycles`, `open_cycles`, `code_preset` | step run: fb offset at the first PFD edge, vctrl and C1 at the start, closed-loop cycles, open cycles, the logic's preset code | s, V |

The edge table is a separate file of 256 lines, each a code and its error in steps of T/256, given
with `+table=FILE`; without it every code sits on its ideal step. The model bench simulates it in
its own run at its corner, at 800 MHz without mismatch: every code through div's output stage, psel
and pi with the interpolator bench's decks, plus the spacing error of div's register driven by the
ring's eight phases, each phase's error weighted into the codes that interpolate toward it. The
bench prints the sha256 of the div, psel and pi netlists the table came from. The model keeps the table's share of each fb edge (`fb_error`), so that a
testbench can check a period against the logic's W without counting the interpolator's INL,
which its own rows judge.

The hand-written test case holds figures recorded earlier, not a fresh bench run: band 13 with the ring
deck's gain of 287.42 MHz/V through 798.05 MHz at the calibrated lock point of 0.9231 V, the
transistor path delay of 2.90 ns and trim 11 from the loop bench at tt, the pump's gain of
42.5 µA from C1's step of 0.773 µV per ps in the same run, and a mismatch of 8.8 % with the 0.24 ns
reset pulse, which puts the pump's balance at the −22 ps that run measured. The other bands come
from the ring bench at tt (0.9 V, with the gain taken across 0.65 to 1.15 V), and `vco_tc` from the
15 % drift over −40 to 125 °C measured on the first ring. Leakage and pushing are not measured yet
and are zero.

## Running

Build and run every test with the commands of the `test-model` target. Each testbench is built by
Verilator with `--binary --timing`. Pass `+verilator+quiet` so that only the testbench's own lines
are printed.

| testbench | what it checks |
|---|---|
| `tests/model/tb_blocks.sv` | each block against a known answer: the filter against its impedance's step response, the ring's frequency and phase at a known vctrl, the pump's charge for fb late and early, Icp over trim, M for all 64 (m, ms) against the counter's load gates, fb for all 256 codes through the RTL decoder, the edge table and torn codes |
| `tests/model/tb_model.sv`, `+mode=step` | the loop-run logic with fb `step` late at the first PFD edge; prints e_model(k) in seconds, one a line; with `+check`, every error of the last 16 cycles within 5 % of the step |
| `tests/model/tb_model.sv`, `+mode=lock` | the loop-run logic, vctrl preset to vmid with the loop open, then closed at whatever phase; the last 16 errors within 100 ps |
| `tests/model/tb_cold.sv` | the control logic from reset with its registers at their reset values: band search, trim, lock at 798.05 MHz, 512 cycles in lock, then the spread switched on over the register port and four modulation periods, each fb period checked against the W that the logic's accumulator took for that step, with δ ≤ D and W ≥ 7.96 |

In every closed-loop run, once 17 phase errors in a row have stayed within 250 ps (or the logic
has asserted `lock`), every later fb period must be W T within one step of T/256, with T the
ring's mean period over it, and W must be at least 7.96. The phase error of a cycle is the fb
edge less the nearest reference edge. With the spread on, one step is allowed 0.1 step more:
the code keeps 8 of the phase's 24 bits, so a period can miss W T by up to one step with no
fault, and while the loop tracks the profile its own correction moves the period by a few
hundredths of a step. A count taken one reference cycle apart from its code misses by 256 steps.

The loop bench gets e_model(k) for its comparison with

```
build/model/tb_model/tb_model +params=FILE +mode=step +verilator+quiet
```

which prints `cycles` lines (150 in the typical file) and nothing else on stdout.

## Model bench

The `model` bench (`benches/model/model.py`, run by signoff at tt, ss_hot and ff_cold) fits the
model at the corner from the schematic blocks in the same run and then runs it around the
control logic. It measures:

| parameter | run |
|---|---|
| `tap_mid`, `tap_lo`, `tap_hi` | operating point of the bias block |
| `vco_v_B_K`, `vco_f_B_K` | every band at vlo, halfway from vlo to vmid, vmid and vhi in the osc bench's ring decks (bias, idle pump, divider and buffer loads); the bands that the calibration picks at the reset ratio (N = 15 + 246/256) and at N = 16 also at 0 V, vlo/2, (vhi + vdd)/2 and vdd |
| `drift_t_K`, `vco_drift_B_K` | every band at vmid at −40, 27 and 125 °C with the corner's process and supply, each as a share of the frequency at 27 °C |
| `vco_push` | band 13 at vmid with vdd 50 mV either side |
| `cp_up_J_K`, `cp_dn_J_K` | UP alone and DN alone into vctrl swept from 0 V to vdd in 10 mV steps, with the bias block, at trims 0, 8, 16, 24 and 31 |
| `icp_unit`, `mismatch`, `t_reset` | the loop bench's phase-offset sweep of PFD and pump at trim 11, vctrl held at vmid |
| `r`, `c1`, `c2` | the filter's impedance at 1 MHz and 1 GHz with the idle pump |
| `path_delay` | the whole core open at count 8 and code 16, vctrl held at vmid, band 13, less code 16's table error |
| `tau_bias` | bias block and ring at vmid, band 13: an AC current into ibn, and the -3 dB point of the low-pass node (gf) against it |

The bench first runs every band at the three taps, halfway from vlo to vmid and at vmid at the
other two temperatures, 98 ring points with the two for the pushing. The calibration's counts read
the taps alone, and every lock point lies between vlo and vhi, where the curve is the same with or
without the outer points. The loop budget's gain at a lock point is the slope of the parabola
through the three curve points nearest it, which near a tap can include an outer point (vlo/2 or
(vhi + vdd)/2). The ring's curve bends between vlo and vmid, where it leaves the floor that its
fixed starving current sets, and the point halfway between them follows the bend. In bands 0, 4,
9, 13 and 15 swept in steps of vdd/36 at tt, ss_hot, ff_cold and ff at 125 C and 1.89 V (the osc
bench's ring decks, schematic, outside sign-off), that gain lies within 4 % of the ring's slope
from 16/36 to 21/36 of vdd, and up to 19 % below it at 14/36 and 15/36. From the taps the
bench predicts each lock point's band and vctrl and adds those outer points as well. Only the
scenarios take vctrl toward a rail: the cold start, the starts at vdd and 0 V, and the
acquisitions from 20 % fast and slow run at the reset ratio, and the spread and jitter at N = 16.
From the taps the bench finds the band that a calibration with exact counts picks at those two
ratios (the nearest band at vmid, or its neighbour when the target misses the window on one side
by the margin of DRIFT at reset) and adds that band's four outer points to the same run. That
makes 102 ring points when both ratios pick the same band and no lock point's gain needs an outer
point, against 162 for the whole curve of every band. A band without outer points is held at its vlo and vhi frequencies beyond the
taps.

The curves are measured at the corner's temperature and written referred to 27 °C through each
band's drift curve, so the model at the corner's temperature gives the measured curve. A band's
drift can turn within the range, so the model takes it as a curve through the three temperatures
rather than a line. At tt, band 13 at vmid rose 1.4 % from −40 to 27 °C and fell 0.6 % from 27 to
125 °C (model bench at tt, schematic), where the line from −40 to 125 °C put −40 °C only 0.3 %
below 27 °C.
The temperature scenario sets DRIFT from the worst band's span between its highest and lowest
point over −40 to 125 °C. Leakage is zero in
the fitted file, and `tau_preset` is the lpf bench's typical figure. The testbench
`benches/model/tb_bench.sv` then runs the logic and the model from reset at every eighth of the
ratio range (8 to 16, 65 runs), writing RATIO after reset, and prints the band and trim the logic
chose, whether it locked or raised cal_err, and vctrl in lock. Every run is judged: a ratio that
neither locks cleanly nor raises a cal_err that the pending list names for that corner fails the
bench, and the count judged is printed. For each clean lock point, `budget/loop.py` takes the
slope at that vctrl of the parabola through the band's three curve points nearest it (the three
taps for a band without outer points), the pump
current of that trim, the filter and the path delay, and gives the closed-loop bandwidth and
peaking; the bench prints the least and greatest bandwidth and the greatest peaking. Beside the
lock runs, `tests/model/tb_cold.sv` runs the logic's scenarios around the same fit (at ss_hot also
the neighbour band at every ratio where the nearest misses), and the bench prints
`scenarios_run` and `scenario_failures`. It then locks at N = 16 (800 MHz), records the
output edges over four modulation periods with the spread on and off, and prints
`budget/spectrum.py`'s reduction of the fundamental beside the ideal triangle's. At tt it also
runs the jitter budget's `.noise` and charge-kick decks and shapes them by the loop at the
800 MHz lock point; that figure is an estimate.

These runs of the bench were made with `signoff sim`, one a corner, on a machine shared with the
loop bench's three corners (load 6 to 15), every figure from the model fitted to the schematic
blocks in the same run. Every one of the 65 lock points locked at every corner.

| corner | ring points | bandwidth | peaking | emi reduction | cal_err | scenarios, failures | minutes, core-minutes |
|---|---|---|---|---|---|---|---|
| tt | 102 | 1.636 to 2.267 MHz | 1.142 dB | 13.84 dB | none | 15, 0 | 26.9, 45.4 |
| ss_hot | 102 | 1.597 to 2.307 MHz | 0.930 dB | 13.86 dB | none | 16, 0 | 13.2, 38.7 |
| ff_cold | 102 | 1.884 to 2.488 MHz | 1.298 dB | 13.81 dB | none | 15, 0 | 14.6, 46.7 |

The jitter estimate at tt was 9.18 ps.

## Results at tt

From the hand-written `tests/cases/model_handwritten.params` (recorded figures, model):

| run | result |
|---|---|
| step, fb 1.5 ns late, 150 cycles | e(0) 1500 ps; the last 16 within −24.5 ± 0.7 ps; worst fb period 0.28 steps from W T |
| lock from vmid, 400 cycles | last 16 at −22.1 ps; worst fb period 0.18 steps |
| cold start | lock at reference cycle 37,418 (748 µs), band 13, trim 10; 512 cycles in lock within 22.1 ps and 0.008 steps |
| spread, four periods of 1,588 cycles | least W 15.88130 (δ 0.4990 %), phase error within 51.1 ps, worst fb period 1.009 steps from W T |

Against the loop bench's settling run at tt (transistor pump, PFD, filter and bias, behavioural
ring and divider path), the model falls faster over the first cycles (1035 ps against 1142 ps at
k = 2), and the peak |e_tr(k) − e_model(k)| / |e(0)| over 150 cycles is 21.5 %. The peak lies at
k = 77, where the settling run's error jumps to −372 ps for a few cycles while the model's is
−47 ps; over the first 60 cycles the peak is 14.9 %.

## Bias start-up

The ring's fixed current reaches its mirror copies through the vco's low-pass, so after power-up
it rises as 1 − exp(−t / `tau_bias`). Below the starving devices' threshold the ring runs on that
current alone, so the model takes the band's frequency at 0 V as the fixed current's part of the
frequency at any vctrl and subtracts exp(−t / `tau_bias`) of it. The shortfall is taken at every
event and held over the interval that follows, which is at most half a reference period. Power-up
is the start of the run, every release of `bias_pd`, and each cold start of the scenario testbench.
The bench measures the pole as the transimpedance from ibn to the copies' gate, which is
Zd / (1 + s C (R + Zd)) with Zd the diode's impedance, so it includes the diode's source path.

## Not modelled yet

Drift with temperature is taken at vmid alone and applied as one share over the whole curve of
the band. For a band without outer points, the bias start-up takes the frequency at vlo as the
fixed current's part, which is about 9 to 10 % above the frequency at 0 V (model bench, tt,
schematic); the counts start after the bias wait, when the shortfall is below 0.1 %. The output
buffer, supply noise and the reference's own jitter are not modelled. The edge table is the schematic's at tt and 800 MHz at every corner.
