Huespan loop logic in d_cosim: ten reference cycles at N = 15 + 246/256
* Run from the repository root: make cosim-smoke

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.option method=trap

* kit inverter, minimum length
.subckt inv in out vdd vss wn=0.65 wp=1.3
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=wp nf=1
+ ad='wp*0.29' as='wp*0.29' pd='2*(wp+0.29)' ps='2*(wp+0.29)'
xmn out in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=wn nf=1
+ ad='wn*0.29' as='wn*0.29' pd='2*(wn+0.29)' ps='2*(wn+0.29)'
.ends

* output load: a standard-cell driver's 2 kOhm and one flop input
.subckt logic_load in vdd vss
rdrv in gate 2k
xload gate out vdd vss inv wn=0.84 wp=1.26
* the load output node stub
cw_out out vss 1f
.ends

vdd vdd 0 1.8

* reference, 50 MHz with 100 ps edges, buffered by two kit inverters
vref ref_src 0 pulse(0 1.8 10n 100p 100p 9.9n 20n)
xref1 ref_src ref_b vdd 0 inv
xref2 ref_b ref vdd 0 inv wn=1.3 wp=2.6
* about 50 um of route to the logic block
cw_ref ref 0 5f

* reset released at 4 ns, loop opened until 60 ns; both through 1 kOhm
vrst rst_src 0 pwl(0 0 4n 0 4.1n 1.8)
rrst rst_src rst_n 1k
crst rst_n 0 5f
vopen open_src 0 pwl(0 1.8 60n 1.8 60.1n 0)
ropen open_src loop_open 1k
copen loop_open 0 5f

abridge_in [ref rst_n loop_open] [ref_d rst_d open_d] adc_in
.model adc_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=50p fall_delay=50p

* ratio 4086 (15 + 246/256), band 7, trim 11
ahi_r11 r11 tie_hi
ahi_r10 r10 tie_hi
ahi_r9 r9 tie_hi
ahi_r8 r8 tie_hi
ahi_r7 r7 tie_hi
ahi_r6 r6 tie_hi
ahi_r5 r5 tie_hi
ahi_r4 r4 tie_hi
ahi_r2 r2 tie_hi
ahi_r1 r1 tie_hi
ahi_b2 b2 tie_hi
ahi_b1 b1 tie_hi
ahi_b0 b0 tie_hi
ahi_t3 t3 tie_hi
ahi_t1 t1 tie_hi
ahi_t0 t0 tie_hi
alo_r12 r12 tie_lo
alo_r3 r3 tie_lo
alo_r0 r0 tie_lo
alo_b3 b3 tie_lo
alo_t4 t4 tie_lo
alo_t2 t2 tie_lo
alo_p7 p7 tie_lo
alo_p6 p6 tie_lo
alo_p5 p5 tie_lo
alo_p4 p4 tie_lo
alo_p3 p3 tie_lo
alo_p2 p2 tie_lo
alo_p1 p1 tie_lo
alo_p0 p0 tie_lo
.model tie_hi d_pullup load=0
.model tie_lo d_pulldown load=0

* logic: din = ref rst_n loop_open ratio[12:0] band_in[3:0] trim_in[4:0], then code_in[7:0]
acosim [ref_d rst_d open_d
+ r12 r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0 b3 b2 b1 b0 t4 t3 t2 t1 t0
+ p7 p6 p5 p4 p3 p2 p1 p0]
+ [
+ d_m4 d_m3 d_m2 d_m1 d_m0 d_ms d_sel7 d_sel6
+ d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0 d_tsel d_w31
+ d_w30 d_w29 d_w28 d_w27 d_w26 d_w25 d_w24 d_w23
+ d_w22 d_w21 d_w20 d_w19 d_w18 d_w17 d_w16 d_w15
+ d_w14 d_w13 d_w12 d_w11 d_w10 d_w9 d_w8 d_w7
+ d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0 d_band3
+ d_band2 d_band1 d_band0 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0
+ d_pfd_en d_lpf_set d_lpf_setb d_obuf_en d_bias_pd
+ ] huespan_logic
.model huespan_logic d_cosim simulation="ivlng" sim_args=["build/huespan_cosim.vvp"]
+ delay=150p

* outputs to 0/1.8 V, each loaded
abridge_out [
+ d_m4 d_m3 d_m2 d_m1 d_m0 d_ms d_sel7 d_sel6
+ d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0 d_tsel d_w31
+ d_w30 d_w29 d_w28 d_w27 d_w26 d_w25 d_w24 d_w23
+ d_w22 d_w21 d_w20 d_w19 d_w18 d_w17 d_w16 d_w15
+ d_w14 d_w13 d_w12 d_w11 d_w10 d_w9 d_w8 d_w7
+ d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0 d_band3
+ d_band2 d_band1 d_band0 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0
+ d_pfd_en d_lpf_set d_lpf_setb d_obuf_en d_bias_pd
+ ] [
+ m4 m3 m2 m1 m0 ms sel7 sel6
+ sel5 sel4 sel3 sel2 sel1 sel0 tsel w31
+ w30 w29 w28 w27 w26 w25 w24 w23
+ w22 w21 w20 w19 w18 w17 w16 w15
+ w14 w13 w12 w11 w10 w9 w8 w7
+ w6 w5 w4 w3 w2 w1 w0 band3
+ band2 band1 band0 trim4 trim3 trim2 trim1 trim0
+ pfd_en lpf_set lpf_setb obuf_en bias_pd
+ ] dac_out
.model dac_out dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=100p t_fall=100p
xl_m4 m4 vdd 0 logic_load
xl_m3 m3 vdd 0 logic_load
xl_m2 m2 vdd 0 logic_load
xl_m1 m1 vdd 0 logic_load
xl_m0 m0 vdd 0 logic_load
xl_ms ms vdd 0 logic_load
xl_sel7 sel7 vdd 0 logic_load
xl_sel6 sel6 vdd 0 logic_load
xl_sel5 sel5 vdd 0 logic_load
xl_sel4 sel4 vdd 0 logic_load
xl_sel3 sel3 vdd 0 logic_load
xl_sel2 sel2 vdd 0 logic_load
xl_sel1 sel1 vdd 0 logic_load
xl_sel0 sel0 vdd 0 logic_load
xl_tsel tsel vdd 0 logic_load
xl_w31 w31 vdd 0 logic_load
xl_w30 w30 vdd 0 logic_load
xl_w29 w29 vdd 0 logic_load
xl_w28 w28 vdd 0 logic_load
xl_w27 w27 vdd 0 logic_load
xl_w26 w26 vdd 0 logic_load
xl_w25 w25 vdd 0 logic_load
xl_w24 w24 vdd 0 logic_load
xl_w23 w23 vdd 0 logic_load
xl_w22 w22 vdd 0 logic_load
xl_w21 w21 vdd 0 logic_load
xl_w20 w20 vdd 0 logic_load
xl_w19 w19 vdd 0 logic_load
xl_w18 w18 vdd 0 logic_load
xl_w17 w17 vdd 0 logic_load
xl_w16 w16 vdd 0 logic_load
xl_w15 w15 vdd 0 logic_load
xl_w14 w14 vdd 0 logic_load
xl_w13 w13 vdd 0 logic_load
xl_w12 w12 vdd 0 logic_load
xl_w11 w11 vdd 0 logic_load
xl_w10 w10 vdd 0 logic_load
xl_w9 w9 vdd 0 logic_load
xl_w8 w8 vdd 0 logic_load
xl_w7 w7 vdd 0 logic_load
xl_w6 w6 vdd 0 logic_load
xl_w5 w5 vdd 0 logic_load
xl_w4 w4 vdd 0 logic_load
xl_w3 w3 vdd 0 logic_load
xl_w2 w2 vdd 0 logic_load
xl_w1 w1 vdd 0 logic_load
xl_w0 w0 vdd 0 logic_load
xl_band3 band3 vdd 0 logic_load
xl_band2 band2 vdd 0 logic_load
xl_band1 band1 vdd 0 logic_load
xl_band0 band0 vdd 0 logic_load
xl_trim4 trim4 vdd 0 logic_load
xl_trim3 trim3 vdd 0 logic_load
xl_trim2 trim2 vdd 0 logic_load
xl_trim1 trim1 vdd 0 logic_load
xl_trim0 trim0 vdd 0 logic_load
xl_pfd_en pfd_en vdd 0 logic_load
xl_lpf_set lpf_set vdd 0 logic_load
xl_lpf_setb lpf_setb vdd 0 logic_load
xl_obuf_en obuf_en vdd 0 logic_load
xl_bias_pd bias_pd vdd 0 logic_load

.control
set num_threads=1
* Cap the step at 100 ps: with longer steps the run stopped with 'timestep too small'
* at the first ref edge after the loop was closed mid-run.
tran 10p 205n 0 100p

* sample 10 ns after each ref rise; rise n is at 10 + 20 (n - 1) ns
let errors = 0
let n = 1
let phase = 0
repeat 10
  let t = 20n + 20n * (n - 1)
  let missing = 0
  let mval = 0
  let x = -1
  meas tran x find v(m4) at=$&t
  let missing = missing or (x lt 0)
  let mval = mval + 16 * (x gt 0.9)
  let x = -1
  meas tran x find v(m3) at=$&t
  let missing = missing or (x lt 0)
  let mval = mval + 8 * (x gt 0.9)
  let x = -1
  meas tran x find v(m2) at=$&t
  let missing = missing or (x lt 0)
  let mval = mval + 4 * (x gt 0.9)
  let x = -1
  meas tran x find v(m1) at=$&t
  let missing = missing or (x lt 0)
  let mval = mval + 2 * (x gt 0.9)
  let x = -1
  meas tran x find v(m0) at=$&t
  let missing = missing or (x lt 0)
  let mval = mval + 1 * (x gt 0.9)
  let x = -1
  meas tran x find v(ms) at=$&t
  let missing = missing or (x lt 0)
  let msval = x gt 0.9
  let index = -1
  let nsel = 0
  let s0 = -1
  meas tran s0 find v(sel0) at=$&t
  let missing = missing or (s0 lt 0)
  let s1 = -1
  meas tran s1 find v(sel1) at=$&t
  let missing = missing or (s1 lt 0)
  let s2 = -1
  meas tran s2 find v(sel2) at=$&t
  let missing = missing or (s2 lt 0)
  let s3 = -1
  meas tran s3 find v(sel3) at=$&t
  let missing = missing or (s3 lt 0)
  let s4 = -1
  meas tran s4 find v(sel4) at=$&t
  let missing = missing or (s4 lt 0)
  let s5 = -1
  meas tran s5 find v(sel5) at=$&t
  let missing = missing or (s5 lt 0)
  let s6 = -1
  meas tran s6 find v(sel6) at=$&t
  let missing = missing or (s6 lt 0)
  let s7 = -1
  meas tran s7 find v(sel7) at=$&t
  let missing = missing or (s7 lt 0)
  let nsel = nsel + (s0 gt 0.9)
  if (s0 gt 0.9) and (s1 gt 0.9)
    let index = 0
  end
  let nsel = nsel + (s1 gt 0.9)
  if (s1 gt 0.9) and (s2 gt 0.9)
    let index = 1
  end
  let nsel = nsel + (s2 gt 0.9)
  if (s2 gt 0.9) and (s3 gt 0.9)
    let index = 2
  end
  let nsel = nsel + (s3 gt 0.9)
  if (s3 gt 0.9) and (s4 gt 0.9)
    let index = 3
  end
  let nsel = nsel + (s4 gt 0.9)
  if (s4 gt 0.9) and (s5 gt 0.9)
    let index = 4
  end
  let nsel = nsel + (s5 gt 0.9)
  if (s5 gt 0.9) and (s6 gt 0.9)
    let index = 5
  end
  let nsel = nsel + (s6 gt 0.9)
  if (s6 gt 0.9) and (s7 gt 0.9)
    let index = 6
  end
  let nsel = nsel + (s7 gt 0.9)
  if (s7 gt 0.9) and (s0 gt 0.9)
    let index = 7
  end
  let x = -1
  meas tran x find v(tsel) at=$&t
  let missing = missing or (x lt 0)
  let tselval = x gt 0.9
  let count = 0
  let x = -1
  meas tran x find v(w0) at=$&t
  let missing = missing or (x lt 0)
  let count = count + (x gt 0.9)
  let x = -1
  meas tran x find v(w1) at=$&t
  let missing = missing or (x lt 0)
  let count = count + (x gt 0.9)
  let x = -1
  meas tran x find v(w2) at=$&t
  let missing = missing or (x lt 0)
  let count = count + (x gt 0.9)
  let x = -1
  meas tran x find v(w3) at=$&t
  let missing = missing or (x lt 0)
  let count = count + (x gt 0.9)
  let x = -1
  meas tran x find v(w4) at=$&t
  let missing = missing or (x lt 0)
  let count = count + (x gt 0.9)
  let x = -1
  meas tran x find v(w5) at=$&t
  let missing = missing or (x lt 0)
  let count = count + (x gt 0.9)
  let x = -1
  meas tran x find v(w6) at=$&t
  let missing = missing or (x lt 0)
  let count = count + (x gt 0.9)
  let x = -1
  meas tran x find v(w7) at=$&t
  let missing = missing or (x lt 0)
  let count = count + (x gt 0.9)
  let x = -1
  meas tran x find v(w8) at=$&t
  let missing = missing or (x lt 0)
  let count = count + (x gt 0.9)
  let x = -1
  meas tran x find v(w9) at=$&t
  let missing = missing or (x lt 0)
  let count = count + (x gt 0.9)
  let x = -1
  meas tran x find v(w10) at=$&t
  let missing = missing or (x lt 0)
  let count = count + (x gt 0.9)
  let x = -1
  meas tran x find v(w11) at=$&t
  let missing = missing or (x lt 0)
  let count = count + (x gt 0.9)
  let x = -1
  meas tran x find v(w12) at=$&t
  let missing = missing or (x lt 0)
  let count = count + (x gt 0.9)
  let x = -1
  meas tran x find v(w13) at=$&t
  let missing = missing or (x lt 0)
  let count = count + (x gt 0.9)
  let x = -1
  meas tran x find v(w14) at=$&t
  let missing = missing or (x lt 0)
  let count = count + (x gt 0.9)
  let x = -1
  meas tran x find v(w15) at=$&t
  let missing = missing or (x lt 0)
  let count = count + (x gt 0.9)
  let x = -1
  meas tran x find v(w16) at=$&t
  let missing = missing or (x lt 0)
  let count = count + (x gt 0.9)
  let x = -1
  meas tran x find v(w17) at=$&t
  let missing = missing or (x lt 0)
  let count = count + (x gt 0.9)
  let x = -1
  meas tran x find v(w18) at=$&t
  let missing = missing or (x lt 0)
  let count = count + (x gt 0.9)
  let x = -1
  meas tran x find v(w19) at=$&t
  let missing = missing or (x lt 0)
  let count = count + (x gt 0.9)
  let x = -1
  meas tran x find v(w20) at=$&t
  let missing = missing or (x lt 0)
  let count = count + (x gt 0.9)
  let x = -1
  meas tran x find v(w21) at=$&t
  let missing = missing or (x lt 0)
  let count = count + (x gt 0.9)
  let x = -1
  meas tran x find v(w22) at=$&t
  let missing = missing or (x lt 0)
  let count = count + (x gt 0.9)
  let x = -1
  meas tran x find v(w23) at=$&t
  let missing = missing or (x lt 0)
  let count = count + (x gt 0.9)
  let x = -1
  meas tran x find v(w24) at=$&t
  let missing = missing or (x lt 0)
  let count = count + (x gt 0.9)
  let x = -1
  meas tran x find v(w25) at=$&t
  let missing = missing or (x lt 0)
  let count = count + (x gt 0.9)
  let x = -1
  meas tran x find v(w26) at=$&t
  let missing = missing or (x lt 0)
  let count = count + (x gt 0.9)
  let x = -1
  meas tran x find v(w27) at=$&t
  let missing = missing or (x lt 0)
  let count = count + (x gt 0.9)
  let x = -1
  meas tran x find v(w28) at=$&t
  let missing = missing or (x lt 0)
  let count = count + (x gt 0.9)
  let x = -1
  meas tran x find v(w29) at=$&t
  let missing = missing or (x lt 0)
  let count = count + (x gt 0.9)
  let x = -1
  meas tran x find v(w30) at=$&t
  let missing = missing or (x lt 0)
  let count = count + (x gt 0.9)
  let x = -1
  meas tran x find v(w31) at=$&t
  let missing = missing or (x lt 0)
  let count = count + (x gt 0.9)
  if index - 2 * floor(index / 2) eq 0
    let step = count
  else
    let step = 32 - count
    if step eq 32
      let step = 0
    end
  end
  let code = 32 * index + step
  let x = -1
  meas tran x find v(lpf_set) at=$&t
  let missing = missing or (x lt 0)
  let setval = x gt 0.9
  let x = -1
  meas tran x find v(pfd_en) at=$&t
  let missing = missing or (x lt 0)
  let pfdval = x gt 0.9

  * expected: rise 1 still carries the reset word; from rise 2 the codes of step n - 2
  if n eq 1
    let mexp = 8
    let msexp = 0
    let codeexp = 0
  else
    let codeexp = phase
    let mexp = 15
    let msexp = (phase + 246) ge 256
    let phase = phase + 246 - 256 * msexp
  end
  let setexp = n lt 4
  let pfdexp = n gt 4
  let bad = (mval ne mexp) or (msval ne msexp) or (code ne codeexp) or (nsel ne 2)
  let bad = bad or (tselval ne (index eq 7)) or (setval ne setexp) or (pfdval ne pfdexp) or missing
  let errors = errors + bad
  echo cycle $&n: m = $&mval ms = $&msval code = $&code sel_index = $&index tsel = $&tselval w_count = $&count lpf_set = $&setval pfd_en = $&pfdval expected m = $&mexp ms = $&msexp code = $&codeexp
  let n = n + 1
end

* ref rise to a logic output at its load: adc_bridge, d_cosim delay and half a dac edge
let delay = -1
meas tran delay trig v(ref) val=0.9 rise=4 targ v(lpf_setb) val=0.9 rise=1
if delay lt 0
  let errors = errors + 1
end
echo ref_to_output_delay = $&delay
echo cosim_errors = $&errors
if errors gt 0
  quit 1
end
quit 0
.endc

.end
