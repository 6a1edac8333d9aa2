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

The instance and model cards used by `benches/dev/cosim_smoke.sp` (run from the repository
root) are:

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

## Rules for the logic still to be built

The start-up sequencer, band search, trim, lock detection, spread ramp and register block are
not built yet (they are listed in `signoff/pending`). Two rules from the design review bind them:

- Applying a changed RATIO clears lock and reruns band search, trim and the drift-margin check
  (cal_err), with spread held off until the loop has locked again (DR-18). The logic bench
  will carry a ratio change from 15 to 16 and one from 8 to 16.
- The trim counts at vlo and vhi need those voltages on the filter's preset input. The core
  now wires vset to vmid; a transistor 3:1 selector from vmid, vlo and vhi to vset, with
  select lines from the sequencer, comes with the sequencer, and its settling is simulated on
  the real filter at all three voltages (DR-17).
