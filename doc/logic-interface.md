# Loop-run logic interface

The loop-run logic (`rtl/huespan_loop_logic.sv`) is clocked by the reference on `ref_clk` and
reset by the active-low asynchronous `rst_n`. It turns the ratio N (UQ5.8, clamped to 8..16)
into the frequency word W = N << 16 (UQ5.24), accumulates frac(W) into the 24-bit phase, and
decodes its top eight bits into the selector and interpolator codes. At every ref rise the
outputs hold the codes of step k beside the count (m, ms) of step k + 1, because the divider
takes (m, ms) at the reload that starts a count and creg takes the codes when that count ends.

| module | file | role |
|---|---|---|
| `huespan_fword` | `rtl/huespan_fword.sv` | registered frequency word, one per reference cycle |
| `huespan_accum` | `rtl/huespan_accum.sv` | 24-bit phase, m = floor(W), ms = carry, W clamped to 7..16 |
| `huespan_decoder` | `rtl/huespan_decoder.sv` | p = phi[23:16] to sel (two adjacent hot bits), tsel, w |
| `huespan_preset` | `rtl/huespan_preset.sv` | band, trim, preset switch, PFD enable, output enable |
| `huespan_loop_logic` | `rtl/huespan_loop_logic.sv` | top of the above, codes registered |
| `huespan_cosim` | `rtl/huespan_cosim.sv` | wrapper for ngspice's d_cosim |

## Reset and preset values

| output | in reset | after reset |
|---|---|---|
| m, ms | 8, 0 | 8, 0 at the first ref rise, then floor(W), carry |
| phase | 0 | `code_in` in its top eight bits at the first ref rise, then the accumulated phase |
| sel, tsel, w | 00000011, 0, 0 (code 0) | decoded codes |
| band, trim | 0, 11 | `band_in`, `trim_in` registered on ref rise |
| lpf_set, lpf_setb | 1, 0 | `loop_open` and its complement, registered on ref rise |
| pfd_en | 0 | not `lpf_set`, registered on ref fall |
| obuf_en | 0 | 1 from the first ref rise |
| bias_pd | 0 | 0 |

The preset code lets a run place its steps: at N = 15 + 246/256 the code falls by ten steps a
cycle, and the count of 15, the wrap from index 0 to index 7 and the codes with tsel set all come
in the cycle after the code passes below 10. The loop bench presets 125 so that they fall among
the cycles it judges.

When the loop is closed, the preset switch opens at a ref rise and the PFD is enabled at the
next ref fall, between a feedback edge and the next reference edge.

## Co-simulation bit order

The wrapper runs in ngspice's d_cosim under Icarus Verilog (`simulation="ivlng"`). Build it
with `make cosim`, which writes `build/huespan_cosim.vvp`. List the d_cosim nodes in the order
below, most significant bit first, and `code_in[7:0]` after din. The outputs leave on two ports (`dout_hi` = dout[60:32],
`dout_lo` = dout[31:0]) because the Icarus shim carries at most 32 bits a port; the node list
is the same as for one 61-bit vector.

| din bits | signal | | dout bits | signal |
|---|---|---|---|---|
| 24 | ref | | 60:56 | m[4:0] |
| 23 | rst_n | | 55 | ms |
| 22 | loop_open | | 54:47 | sel[7:0] |
| 21:9 | ratio[12:0] | | 46 | tsel |
| 8:5 | band_in[3:0] | | 45:14 | w[31:0] |
| 4:0 | trim_in[4:0] | | 13:10 | band[3:0] |
| | | | 9:5 | trim[4:0] |
| | | | 4 | pfd_en |
| | | | 3 | lpf_set |
| | | | 2 | lpf_setb |
| | | | 1 | obuf_en |
| | | | 0 | bias_pd |

The instance and model cards used by `tests/logic/cosim_smoke.sp` (`make cosim-smoke`) are:

```
abridge_in [ref rst_n loop_open] [ref_d rst_d open_d] adc_in
.model adc_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=50p fall_delay=50p

acosim [ref_d rst_d open_d r12 ... r0 b3 ... b0 t4 ... t0 p7 ... p0]
+ [d_m4 ... d_m0 d_ms d_sel7 ... d_sel0 d_tsel d_w31 ... d_w0 d_band3 ... d_band0
+  d_trim4 ... d_trim0 d_pfd_en d_lpf_set d_lpf_setb d_obuf_en d_bias_pd] huespan_logic
.model huespan_logic d_cosim simulation="ivlng" sim_args=["build/huespan_cosim.vvp"]
+ delay=150p

abridge_out [d_m4 ... d_bias_pd] [m4 ... bias_pd] dac_out
.model dac_out dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=100p t_fall=100p
```

Limit the transient step to 100 ps (`tran 10p 205n 0 100p`). A missing `.vvp` file only gives
a warning about mismatched port counts, so a bench must check the outputs it reads.

## Verification

`make test-logic` runs the Icarus testbench `tests/logic/tb_loop_logic.sv`. It checks the
decoder for all 256 codes, closes an ideal divider path (q_(k+1) = q_k + M T, fb = q + p T/256,
(m, ms) taken one reference cycle before the codes) and requires every fb period to be W T
within one step of T/256 at N = 8, 8 + 1/256, 10 + 37/256, 12.5, 13 + 85/256, 15 + 246/256,
15 + 255/256 and 16 and at two clamped ratios, and fails on any unknown output in and after
reset. `make cosim-smoke` runs ten reference cycles of the wrapper inside ngspice at
N = 15 + 246/256 (tt, 27 C, 1.8 V) and compares m, ms, the code, tsel, lpf_set and pfd_en with
the accumulator's expected values each cycle.

## Control logic ports

The control logic (`rtl/huespan_logic.sv`, module `huespan_logic`) is the top of the digital
part. It holds the start-up sequencer, the band search and trim, lock detection, the spread
ramp, the register block and the loop-run datapath above. Every output except `pfd_en` changes
on the ref rise; `pfd_en` changes on the ref fall. Every output to the analog core is a flop
output, `lock` is the AND of two flops, and none is unknown in or after reset. `prdata` and `pslverr` are decoded from the bus
inputs in the access phase.

| port | dir | width | meaning |
|---|---|---|---|
| `ref_clk` | in | 1 | 50 MHz reference; clocks everything except the feedback counter, and is the register port's pclk |
| `rst_n` | in | 1 | asynchronous reset, active low |
| `paddr` | in | 8 | register byte address (word aligned) |
| `psel`, `penable`, `pwrite` | in | 1 each | APB control |
| `pwdata` | in | 32 | write data |
| `prdata` | out | 32 | read data |
| `pready` | out | 1 | always 1 (no wait states) |
| `pslverr` | out | 1 | refused write or unknown address |
| `fb` | in | 1 | feedback clock; clocks a small Gray counter that is read across on ref |
| `band` | out | 4 | ring band code, 15 fastest |
| `trim` | out | 5 | pump trim, Icp = 2 uA x (10 + trim) |
| `pre_mid`, `pre_lo`, `pre_hi` | out | 1 each | filter preset selector (vmid, vlo, vhi), one-hot or all off |
| `pfd_en` | out | 1 | PFD enable, set on a ref fall after the preset has opened |
| `obuf_en` | out | 1 | output buffer enable, set at the first lock and held until power-down or reset |
| `bias_pd` | out | 1 | bias power-down |
| `m`, `ms` | out | 5, 1 | count of step k + 1 (floor(W) and carry), as in the loop-run logic |
| `sel`, `tsel`, `w` | out | 8, 1, 32 | selector and interpolator codes of step k, as in the loop-run logic |
| `lock` | out | 1 | loop locked and calibration valid |

The files below make up the control logic, together with `huespan_accum` and
`huespan_decoder` from the loop-run logic.

| module | file | role |
|---|---|---|
| `huespan_logic` | `rtl/huespan_logic.sv` | top, code registers, PFD enable on ref fall |
| `huespan_regs` | `rtl/huespan_regs.sv` | APB registers, write checks, shadow values, spread step divider |
| `huespan_sequencer` | `rtl/huespan_sequencer.sv` | start-up, band search, trim, window check, lock and loss of lock |
| `huespan_spread` | `rtl/huespan_spread.sv` | shadow apply at delta = 0 and the triangular frequency word |
| `huespan_fbcount` | `rtl/huespan_fbcount.sv` | 8-bit Gray counter on fb, read on ref fall through two flops |

## Parameters

Every wait and count length is a parameter of `huespan_logic`. The defaults are the product
values, and a testbench can shorten them. Waits must stay below 2^20 cycles and `CountLength`
at or below 8192, so that the counts fit their 16-bit registers.

| parameter | default | meaning |
|---|---|---|
| `BiasWait` | 1024 | ref cycles (20.5 us) from reset or power-up before the first preset; at least 8 time constants of the ring bias low-pass at its largest RC (below) |
| `PresetWait` | 4096 | ref cycles (82 us) for vctrl to settle on a preset tap; the taps settle to 1 mV in 24 to 47 us on the filter (lpf bench, schematic) |
| `BandWait` | 32 | ref cycles after each band change before counting |
| `CountLength` | 1024 | ref cycles in each frequency count |
| `LockCycles` | 1024 | ref cycles without a cycle slip before lock is claimed |
| `AcquireLimit` | 65536 | ref cycles allowed for lock after closing before a new calibration |
| `TrimProduct` | 4750 | target (10 + trim) x count span, for a 1024-cycle count |
| `RatioReset` | 4086 | RATIO after reset (15 + 246/256) |
| `DepthReset`, `HalfReset` | 327, 794 | SSC depth and half-period after reset |
| `DriftReset` | 123 | DRIFT after reset (3.0 %) |
| `RampShift` | 16 | a closed loop's W moves to a new ratio by 2^-`RampShift` of itself a ref cycle |

The ring's fixed starving current reaches its mirror copies through a low-pass in the vco
(three 0.35 x 46 um res_high_po in series and eight 25 x 25 um MIM units). Its time constant is
largest with res and cap high at 125 C. There the kit's corner models give 1.86 us for the
resistors and capacitor alone, and the model bench's measurement of the pole, which includes the
diode's source path, gives 2.27 us at ss_hot (1.73 us at tt, 1.31 us at ff_cold; its deck run
alone at each corner outside sign-off, schematic, res and cap as the corner table gives). Eight
time constants are 18.2 us (910 cycles), inside the 1,024 cycles of `BiasWait`. The vmid preset
follows before the first count, so the first count begins 5,152 cycles after power-up, about 45
time constants at ss_hot.

`TrimProduct` sets the loop gain the trim aims at, for a count span taken between vlo and vhi.
With 4750 the model bench's 65 lock points a corner span 1.636 to 2.267 MHz of bandwidth at tt,
1.597 to 2.307 at ss_hot and 1.884 to 2.488 at ff_cold, where 43 sit at trim 0 and 22 at 1
(`signoff sim` of each corner, schematic blocks and the model fitted to them). Set it again when
the measured oscillator gain or the taps change.

## Start-up and calibration

The bias block's ladder puts the preset taps vlo, vmid and vhi at 10/36, 1/2 and 23/36 of vdd
(0.50, 0.90 and 1.15 V at 1.8 V). vlo lies lower below vmid than vhi lies above it, so that band 0
on vlo stays under 400 MHz with the margin below at the fastest crossing of process, temperature
and supply (ff, 125 C, 1.89 V).

After reset the sequencer runs these steps, each on its own ref cycles:

1. Bias wait: the bias is on, the PFD is off and no preset is selected.
2. Preset: `pre_mid` puts vmid on vctrl for `PresetWait` cycles.
3. Band search: for each band from 0 to 15 it waits `BandWait` cycles and counts fb rises over
   `CountLength` cycles. The band whose count at vmid is nearest `CountLength` x N / N_count
   is kept.
4. Gain count: with that band, `pre_lo` and then `pre_hi` are held for `PresetWait` cycles
   each and fb is counted at vlo and at vhi.
5. vmid count again: vmid is put back for `PresetWait` cycles and fb is counted over
   `CountLength` cycles once more. If this count differs from the band search's count of the
   same band by more than one edge and by more than 0.1 %, the ring has moved between them
   (as it does while the bias low-pass settles), and the sequence starts again at step 2.
6. Check: the window check below is made.
7. Neighbour band: if the band misses the window on one side only, the next band on that
   side is counted at vlo, at vhi and again at vmid (compared with its own count in the band
   search), and the check is made again, once (see Window check and cal_err).
8. Trim: the window check of the band that is kept sets or clears cal_err, and the trim is
   computed from that band's counts.
9. Close: the preset opens at a ref rise and `pfd_en` rises at the next ref fall.
10. Lock detection, then the spread if it is enabled.

Two counts of a steady ring can differ by one edge, and near 1,024 counts that edge is 0.1 %, so
the repeated count cannot resolve a smaller move.

The count is taken on fb with the loop open and the PFD off, while the divider runs at the
integer ratio N_count, which is N rounded to the nearest integer and held inside 8 to 16
(N = 11.68 is counted at 12, N = 8.48 at 8). The fraction is zero and the spread is off, so
every fb period is exactly N_count ring periods, and a ring on target gives
`CountLength` x N / N_count rises. The sequencer compares count x N_count with
`CountLength` x N, which compares the ring with the target directly. The ring itself is too
fast for logic on ref.

The divider is not left at N during the counts, because it takes one (m, ms) a fb cycle while
the accumulator steps once a ref cycle. With the loop open and fb away from ref, a fractional
word then does not divide by N on average. In the real-number model at the slow corner the
mean modulus over a vlo count was 9.979 at N = 9.875, and the count was 1.0 % low.

Each count is exact to one edge at each end of its window (0.1 % at 1024 cycles), and the gain
count (vhi minus vlo) to two edges, which is 0.6 % for band 13 at tt and N = 16 (about 360
counts) and 1.3 % for the smallest span, band 0 at ss_hot and N = 8 (about 160 counts). Around the real-number model
(model bench testbench, every eighth of 8 to 16) the counts at vlo, vmid and vhi of the band
kept differ from the ring's curve by at most 0.07 % with the slow-corner parameters and 0.09 %
with the typical ones.

Around the real-number model with the parameters fitted at tt, lock is claimed 38,442 ref
cycles (769 us) after reset: the bias wait, four presets of `PresetWait`, a band search of
16 x 1,056 cycles, the counts at vlo, vhi and vmid, and `LockCycles`. A calibration that counts
the neighbour band takes about 15,370 cycles (307 us) longer, for three more presets and three
more counts. A restart of the counts adds the whole sequence again from the vmid preset.

The trim sets Icp x Kvco / N to its typical value. The pump current is 2 uA x (10 + trim), and
Kvco / N is proportional to the count span, so the sequencer picks the trim from 0 to 31 that
brings (10 + trim) x span x N_count nearest `TrimProduct` x (`CountLength` / 1024) x N, where
N_count is the integer ratio at which the counts were taken and N the ratio in use. With `manual trim`
set in CTRL the written trim is used instead, and with `manual band` the band search is
skipped and the written band is used. That band is counted once at vmid in place of the search,
so that the repeated vmid count has a count to compare with. The counts at vlo, vhi and vmid are
taken in both cases.

## Window check and cal_err

The target lies inside the chosen band's window by a margin m = d + 0.5 %, where d is the
ring's drift over -40 to 125 C at fixed band and vctrl, written to DRIFT in units of 2^-12
(123 is 3.0 %; the 0.5 % is added as 21 units). With C_lo and C_hi the counts at vlo and vhi,
taken at the integer ratio N_count, and N the ratio in use, the check passes when

    C_lo x N_count x (1 + m)  <=  CountLength x N  <=  C_hi x N_count x (1 - m).

The band search compares the bands at vmid only, but a band's window need not be centred
on vmid. At the slow corner the curves bend, so vmid lies 8 to 9 % below the top of a band's
window and 10 to 12 % above its bottom (model bench testbench with the slow-corner
parameters). A target between the vmid points of two bands can then lie nearer the lower
band at vmid and still be held only by the upper one.

When the searched band fails only the upper bound (CountLength x N above
C_hi x N_count x (1 - m)), the sequencer therefore counts band + 1 at vlo and vhi, and when it
fails only the lower bound, band - 1. It checks that band once and computes the trim from its
counts. If it passes, it is kept and cal_err is cleared. No neighbour is tried in these cases:

- with `manual band` set in CTRL,
- when the band fails both bounds, because the margin is then wider than its window, and the
  windows of its neighbours are about as wide (18 to 20 % of vmid at the slow corner),
- when there is no band on that side (band 15 and a target above it, band 0 and one below),
- when a new ratio is checked against the stored counts of the present band (see Ratio
  changes).

If the neighbour fails as well, cal_err is set and the loop is closed in the neighbour band.
Its counts are the ones held, so the trim, COUNTS and the check of any later ratio all belong
to the band in use, whereas going back to the searched band would need its counts stored
twice or counted again.

cal_err is set when the check fails during a calibration. It is cleared by the next
calibration that passes, and by a ratio recheck that passes (see Ratio changes). The loop is
still closed, but the sequencer never enters its locked state while cal_err is set, so `lock`
stays low and the spread stays off. A calibration that fails only on the margin therefore
leaves a loop that follows the reference with `lock` low until the acquisition limit, when the
loop is opened and the calibration is run again. Write RATIO to a value inside the band's
window to clear cal_err without a new calibration. Lock then rises within 2,048 ref cycles of
the write (66 cycles around the real-number model, most of them for the shadow apply and the
check), because the loop has already followed the reference for `LockCycles` without a slip.

## Lock and loss of lock

The fb counter is read on the ref fall. At lock every fb rise lies within a few hundred ps of
a ref rise, half a cycle away from the sample, so a locked loop gives exactly one fb rise a
ref cycle. Any other count (none, or two) is a cycle slip.

- Lock is claimed after `LockCycles` consecutive cycles of exactly one fb rise, and only while
  cal_err is clear. A slip restarts the count.
- Loss of lock is a slip while locked. Lock falls, STATUS.lost is set and stays set until it
  is written with a one, the PFD turns off at the next ref fall, and `pre_mid` puts vmid on
  vctrl one ref rise later. The whole calibration is then run again from the preset.
- If lock is not reached within `AcquireLimit` cycles of closing, the loop is opened and the
  calibration is run again in the same way. STATUS.lost is not set.

A phase error under half a reference period (10 ns) never changes the count, so the rule
relies on the loop to remove it. A hit to the feedback phase must clear lock or be brought
back under 250 ps within 100 ref cycles (2 us). Around the real-number model at 798 MHz and
the typical parameters, the results are:

| phase hit | result |
|---|---|
| 0.25 periods (5 ns) | lock held, under 250 ps after 57 cycles |
| 0.5 periods (10 ns) | lock held, under 250 ps after 75 cycles (either outcome is allowed) |
| 1.0 periods | lock cleared 5 cycles later, STATUS.lost set |
| 1.5 periods | lock cleared 5 cycles later, STATUS.lost set |

## Spread

The frequency word is W_k = N x (1 - delta_k) in UQ5.24. The logic holds the product
A = N x D (D in units of 2^-16, so A is in units of 2^-24) and a position t that steps from 0
to H and back to 0, one step a ref cycle, where H is the half-period. W_k = N - floor(A t / H)
exactly, from a quotient and remainder of A / H that are computed when SSC or RATIO is written.
The profile turns at t = H, where delta = D exactly, and one period is 2H cycles (1,588 at the
default H of 794, 31.49 kHz).

Writes to RATIO and SSC go to shadow registers. The shadow values are applied at a ref rise
where delta is zero, once their step is computed (about 24 cycles after the write). With the
spread off, delta is always zero and a write takes effect after those cycles. Disabling the spread
therefore finishes the running profile, and a new depth or half-period starts with the next
profile. The spread runs only while `lock` is high and W is not ramping to a new ratio.

Because N is at least 8 and D at most 327 / 65536 (0.499 %), W never falls below 7.960. The
accumulator still clamps every W to 7..16.

## Ratio changes

A new ratio applied while the loop is closed is checked against the stored counts of the
present band with the window check above. From the apply until the check is done, the divider
keeps the ratio in use and the spread is held at delta = 0, so a ratio that fails the check
never reaches the closed loop. The stored counts belong to the N_count of the calibration
that took them, and the check and the trim of every later ratio use that N_count, not the
new ratio rounded.

- If the new ratio passes, the band is kept, the trim is recomputed for the new ratio, and
  cal_err is cleared. W then ramps to the new ratio by 2^-16 of itself each ref cycle
  (0.0015 %), and lock is kept. The spread is held at delta = 0 until the ramp ends and then
  resumes.
- If it fails, lock is cleared, the loop is opened with the PFD off before the vmid preset,
  and band search, trim and the window check are run again. The spread stays off until lock
  is claimed again.

The ramp is needed because the phase error after a step of W peaks near 93 ns x dW/W.
Without it a 6 % step moved fb by 6 ns in the real-number model, past the code capture's 2 ns
margin. A 9 % change takes about 5,650 cycles (113 us) to ramp. The table gives
the largest phase error and the least capture gap (q rise to the next ref rise) that the
real-number model shows with the typical parameters. The capture gap at lock is 4.8 ns at
798 MHz in the model.

| change | band | largest phase error | least capture gap |
|---|---|---|---|
| 4085 to 4086 (1/256) | 13 | 22 ps | 4.80 ns |
| 4086 to 3840 (6 %) | 13 | 93 ps | 4.82 ns |
| 2048 to 2050, spread on | 2 | 56 ps | 6.65 ns |
| 2126 to 2317 (+9 %) | 4 | 43 ps | 6.19 ns |
| 2317 to 2126 (-9 %) | 4 | 97 ps | 6.31 ns |

A ratio applied during a calibration restarts it from the vmid preset. Writing the ratio that
is already in use changes nothing.

## Registers

Addresses are byte addresses. A field that is not listed reads as zero and ignores writes.

| address | name | bits | field | access | reset |
|---|---|---|---|---|---|
| 0x00 | RATIO | 12:0 | N, UQ5.8, 2048 to 4096 | RW | 4086 |
| 0x04 | SSC | 0 | spread enable | RW | 0 |
| | | 13:4 | depth D, units of 2^-16, at most 327 | RW | 327 |
| | | 26:16 | half-period H, ref cycles, 1 to 2047 | RW | 794 |
| 0x08 | CTRL | 3:0 | band for manual band | RW | 0 |
| | | 8:4 | trim for manual trim | RW | 11 |
| | | 9 | manual band | RW | 0 |
| | | 10 | manual trim | RW | 0 |
| | | 11 | loop open: hold vmid with the PFD off and count fb every `CountLength` cycles | RW | 0 |
| | | 12 | relock: write 1 to open the loop and calibrate again | W, reads 0 | 0 |
| | | 13 | power-down: bias off, loop open, output off | RW | 0 |
| 0x0C | STATUS | 0 | lock | R | 0 |
| | | 1 | loss of lock, sticky | R, W1C | 0 |
| | | 2 | cal_err | R | 0 |
| | | 3 | RATIO write refused | R, W1C | 0 |
| | | 4 | SSC depth clamped | R, W1C | 0 |
| | | 5 | SSC write refused | R, W1C | 0 |
| | | 6 | unknown address or write to a read-only register | R, W1C | 0 |
| | | 10:7 | band | R | 0 |
| | | 15:11 | trim | R | 11 |
| | | 16 | calibrating (loop open in the sequence) | R | 0 |
| | | 17 | spread running | R | 0 |
| | | 31:20 | last fb count, saturated at 4095 | R | 0 |
| 0x10 | DRIFT | 9:0 | ring drift d, units of 2^-12 | RW | 123 |
| 0x14 | COUNTS | 15:0 | count at vlo of the present band | R | 0 |
| | | 31:16 | count at vhi of the present band | R | 0 |

The register port has no wait states. A write is checked as a whole:

| write | response | STATUS flag |
|---|---|---|
| RATIO outside 8 to 16, or any bit above bit 12 set | refused, `pslverr` high, shadow kept | bit 3 |
| SSC with depth above 327 | taken with depth 327, `pslverr` low | bit 4 |
| SSC with half-period 0 | refused as a whole, `pslverr` high, shadow kept | bit 5 |
| unknown or unaligned address, write to COUNTS | ignored, `pslverr` high (reads return 0) | bit 6 |

None of these can take the loop outside 7 to 16.

## Clock crossing

The fb counter is the only logic not on ref. It is reset by `rst_n` asynchronously, and only
differences of its value are used, so the value it holds when reset is released does not
matter. Only one bit of its Gray code changes on each fb edge, so the ref fall reads the
value before or after that edge. The codes and (m, ms) reach the divider and creg, which are
clocked by the counter output, without a synchroniser. That is safe because every value they
can catch while the loop is not locked is harmless, and at lock the counter output rises at
least 2 ns before ref.

## Control logic verification

Three Icarus testbenches close the logic around a behavioural stand-in for the analog core
(`tests/logic/analog_standin.sv`): a ring that follows the typical-corner band table of the
oscillator bench between vlo, vmid and vhi (the sequencer testbench narrows some bands'
windows for the neighbour band cases), a filter that sits on the selected preset tap or, with
the PFD on, slews vctrl to where the ring is on W x 50 MHz, and an ideal divider. Each
testbench prints its checks and ends with "N passed, 0 failed". All run with the product
parameters.

| testbench | checks |
|---|---|
| `tests/logic/tb_logic_sequencer.sv` | no unknown output in or after reset with unknown inputs; bias wait, preset order, PFD after the preset; band nearest the target at 400, 424, 584, 750 and 798 MHz; counts at vlo and vhi against the ring at N_count (424 MHz counted at N = 8, 584 MHz at 12); the divider on N_count with no carry in every vlo and vhi cycle; trim from the counts and within one of the ideal, and its rise for a ring of half the gain; cal_err with a 25 % drift (loop follows, no lock, no spread) and with a ring too slow for N = 16, then a new vmid preset at the acquisition limit; loss of lock and recovery with vmid preset before the PFD returns; a 1/256 ratio change that keeps lock, band and preset; 4086 to 3900 inside band 13's window, with lock and band kept and W falling by at most 2^-16 of itself a cycle; 15 to 16 and 8 to 16 with the spread on, recalibrated, spread off until relock; neighbour band with narrowed windows: band 12 missing 750 MHz above and band 13 counted and locked, band 12 missing 718.75 MHz below and band 11 locked, each with the bands counted in order, counts at N_count, trim and no cal_err, then a 1/256 change checked against band 13's counts; band 13 failing too (cal_err in band 13, loop following); manual band 12 (no neighbour counted, cal_err); no neighbour when the 25 % drift fails both bounds; the ring moved by 0.05 % and by 1 % during the vhi count (no restart, then one restart of the counts from the vmid preset, each followed by lock in band 13) |
| `tests/logic/tb_logic_spread.sv` | every word on N - floor(A t / H) over whole periods; turning at delta = D every 1,588 cycles; depth 0.499 %; W at least 7.96 at N = 8, locked without cal_err; depth, half-period, ratio and disable written in mid-profile and applied only where delta is zero; lock held throughout |
| `tests/logic/tb_logic_registers.sv` | reset values; every bad write refused or clamped, flagged and answered with `pslverr` as in the table above; depth 1023 at N = 8 keeps W at 7.96 or above; loop open, manual band and trim, power-down and relock |

The same logic is closed around the real-number model in Verilator by `tests/model/tb_cold.sv`,
which `make logic-figures` runs for the logic bench. It counts a scenario only once its own
checks have run, and checks throughout that every count stays inside 7 to 16, that W is at
least 7.96, that W is N_count while the loop is open, that delta never exceeds D, that new
ratio and spread values are applied only where delta is zero, that neither `lock` nor the
sequencer's locked state is ever high while cal_err is set, and, while lock is high, that
every fb period is W T within 1.1 steps and every phase error within 250 ps. During each
ratio change it also records the least capture gap and the largest phase error until the loop
opens, and a change that keeps lock fails below a 2 ns gap. Its scenarios run with the parameter file given by `+params`
(in `make logic-figures`, the one fitted at tt from the schematics in the same run). Where a
scenario expects a band, it expects the one the calibration picks on the model's own curves:
the nearest at vmid, or its neighbour when the nearest misses the window on one side. Where it
expects cal_err, no band may hold the target by the margin. The temperature moves only while
the loop is open or by a ramp, and every scenario ends at the corner's temperature. Each cold
start is a power-up, from which the ring's fixed current settles with the file's `tau_bias`.
The figures below come from `make logic-figures` on the RTL and model of commit 2fe05d8, around its tt fit (model, schematic blocks): 0 failures in 15 scenarios.

| scenario | what happens |
|---|---|
| cold start | from power-up with vctrl at 0 to lock at 798.05 MHz in band 13 at cycle 38,442; the first count must begin with the fixed current within 0.2 % of its final value (59.6 time constants after power-up at tt), the counts must not restart, and the counts at vlo and vhi must lie within 0.2 % of the settled curve |
| spread | four modulation periods at N = 15 + 246/256, least W at N (1 - D) |
| mid-profile rewrites | depth, half-period, RATIO and disable written in mid-profile, applied only at delta = 0, lock held |
| bad writes | every refused or clamped write of the register table while locked with the spread on, flagged, lock held |
| ratio changes | 1/256 and 3/256 at N near 16, 4086 to 3840 and 2/256 at N = 8 with spread (ramped, lock kept, capture gap at least 2 ns); 15 to 16 keeps lock where the band calibrated at 15 holds 16 by the margin and calibrates again otherwise (kept in band 12 at tt); 16 to 8 and 8 to 16 calibrate again, spread off until relock |
| N = 8 with spread | band 4 without cal_err, least W 7.96008 |
| loss of lock | the ring's phase moved by three reference periods, and vctrl kicked to vdd: lock falls, PFD off, vmid preset, fresh lock, STATUS.lost held until cleared |
| start at the rails | reset with vctrl at vdd, and the loop closed with vctrl at vdd (+27.6 %) and at 0 (-20.9 %): lock without reopening |
| +-20 % acquisition | the loop closed with the ring at 957.7 and 638.4 MHz: lock 1,087 cycles later in both |
| calibration that cannot succeed | DRIFT 1023, and band 0 forced at 798 MHz: cal_err, no lock, no spread; the acquisition limit reopens the loop; a normal calibration then clears cal_err |
| drift while locked | -40 C set with the loop open, calibrated there and warmed to 125 C over 40,000 cycles with the parameter file's drift (vctrl 0.854 to 0.843 V at tt), then brought back to the corner's temperature at the same rate: lock held throughout |
| neighbour band | the first ratio and DRIFT (from 123 up) on the model's curves where the band nearest at vmid misses the window on one side and the next band holds the target, each 0.3 % clear of its bound, or a report that none exists: both bands counted, lock in the next band without cal_err, counts within 0.2 % of its curve, trim from them (at tt N = 14.0547, DRIFT 214, bands 11 and 12) |
| recheck | the first ratio and DRIFT found in the same way where the next band misses too and no band holds the target: cal_err in the next band with the loop following; a RATIO in the middle of that band's window then clears cal_err and brings lock within 2,048 cycles, with the loop kept closed in the same band (at tt N = 13.5039, DRIFT 366, cal_err in band 12, RATIO 3659, lock 66 cycles after the write) |
| phase hits | the feedback phase moved by 0.25, 0.5, 1.0 and 1.5 reference periods while locked at 798 MHz: lock held for 0.25 and cleared with STATUS.lost for 1.0 and 1.5, either for 0.5; within 100 cycles lock is low or the phase error under 250 ps |
| 9 % inside a window | the lowest ratio that a band holds together with 1.09 times it, with 0.5 % to spare (band 7, RATIO 2108 and 2298 at tt), calibrated with manual band, then changed up and back down: lock kept, capture gap at least 2 ns |
| second corner | only with `+second=FILE`: the second file is loaded and, at every eighth of 8 to 16 where its nearest band misses the window at DRIFT 123, a cold start must count that band and its neighbour, then lock in the neighbour without cal_err, or set cal_err there when the neighbour misses too |

The model bench passes its own fit as the second file at ss_hot. Around that fit (`signoff sim`
at ss_hot, passives high) the scenarios found 0 failures in 16, and calibration took every
eighth of 8 to 16 without cal_err.

The model's pump stops at 0 V and at vdd, so a band that cannot reach its target leaves vctrl
at a rail instead of beyond it.

Every testbench also requires every count m + ms to stay inside 7 to 16 and no output to be
unknown after the first reset. The stand-in has no loop dynamics, pump or noise, so these
testbenches check the logic's decisions and sequences, not the loop's settling.
