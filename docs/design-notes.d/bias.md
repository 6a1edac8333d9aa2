## bias

- **Pump reference at half its current.** R_ref was drawn as five filter-resistor units with
  `mult=2`; icp_ref came out 9.9 uA. Cause: the kit's res_high_po model is a behavioural
  resistor inside a subcircuit and ngspice ignores `m`/`mult` on it. Fix: the parallel units are
  drawn as separate devices (RRna/RRnb). MIM capacitors do honour `MF`.
- **icp_ref 17 uA instead of 20 uA.** The first V/R cell forced vdd/3 across R_ref with an nfet
  follower fed from a pmos diode. Cause: pfet_01v8 needs about 1.15 V Vsg at 10-20 uA, so the
  diode left the follower's drain at 0.63 V (triode) and the pmos-input OTA's tail had 0.07 V.
  Fix: the OTA drives a pmos common-source device (MPA) into R_ref and MPRO copies it to the
  port; the OTA pair is pfet_01v8_lvt.
- **85 uA drawn in power-down.** Cause: the OTA pair's well was tied to the tail node; pulling
  og to vdd in pd forward-biased the drain-to-well junction and the current ran on through the
  other input device into the nmos mirror. Fix: the pair's well is on vdd, and the ladder's
  switch moved to the foot (nfet, gate pdb) so pd lets vref rise to vdd and turns the pair off.
  Power-down supply current is now 0.6 nA (tt, bias_dc.sp, with the pump attached).
