## cp

- **6 fC of net charge each reference cycle at zero phase** (0.31 uA mean, about 150 ps of
  static phase offset in closed loop; pump_lock.sp, tt). Causes: the UP steering switches were
  pfet_01v8, which turns on only with its gate near 0 V (|Vth| about 1 V at the source's
  1.1 V), so both UP switches were off through most of each edge and the UP source charged its
  drain node, which then emptied into vctrl; and upb lagged up by 30-50 ps (pfd.md). Fix:
  UP switches pfet_01v8_lvt 3/0.35, DN switches nfet 3/0.35 (same gate area, so the pfd
  outputs see equal loads), pfd outputs skewed for make-before-break. Now 0.5 fC a cycle
  (22 nA, about 12 ps at 42 uA).
- **pfet_01v8_lvt at L = 0.15 stops ngspice** ("incomplete or empty netlist"): the kit's lvt
  pfet starts at L = 0.35 um.
- **Open: the dummy-node OTA sources or sinks only its 20 uA tail.** With one source held on
  for a long time (DC bench, acquisition with large phase error) the other source pulls vd
  to a rail; in lock vd carries only the mismatch. The idle follower error is -8 mV at
  vctrl = 0.9 V and -21 mV at 1.2 V (cp_dc.sp). A class-AB output stage would fix both.
