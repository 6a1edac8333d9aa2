## vco

**Ring held still with every a equal to its b.** Failing case: tt, band 15, vctrl 0.9 V, with
the latches at about half the main inverters (first unstarved and long, then with their own
starving pair at 1/2): started from a1 forced low, the ring settled into a static state with
a_k = b_k, since the eight inverters of the two rails form an even loop. Cause: a latch weaker
than the inverters driving its nodes cannot break that state. Fix: each latch inverter and its
starving pair at 3/4 of the main inverter; from the same start the ring now runs
(checked at tt, ss and ff). The bench still starts it with a1 low and b1 high.

**Standard PMOS current sources had no headroom.** Failing case: header and bias diode in
pfet_01v8 at L 0.5: the diode needed Vsg = 1.6 V at 50 uA (vbp = 0.2 V). Cause: the standard
pfet's |Vth| rises to about 1 V at L >= 0.25 (1.5 uA/um at Vsg = 1 V, L 0.3, against
30 uA/um at L 0.15). Fix: pfet_01v8_lvt at L 0.5 (23 uA/um at Vsg = 1 V) for the headers,
the bias diode and its copy.

**Degeneration resistor five times too small.** Failing case: res_high_po_0p35 L 6 gave 6.9 kOhm,
not the 35 kOhm planned, and Kvco came out near 0.6 f/V. Cause: res_high_po is about
320 Ohm/sq (2 kOhm/sq is res_xhigh_po). Fix: length from the measured 1.06 kOhm/um at
W 0.35; L 15 um gives 15.9 kOhm.

**Top band short at ss.** Failing case: band 15 at vctrl 1.15 V reached 788 MHz, then 816 MHz at
ss (1.71 V, 125 C), below the 820 MHz that DR-9 asks, while tt gave 931 to 975 MHz. Cause: at
band 15 the inverters' own delay, which slows at ss, is a large part of the stage delay, while
band 0 is set by the mirrored current into the bank (ibn held at 20 uA), so ss lowers the top
band by 16 % and the bottom by 6 %. Fix: starving pairs at 8x the bias diodes (from 5.5x) and a
larger band unit (1.2 um, from 1.05 um) to hold band 0 near 340 MHz; ss band 15 now reaches
about 857 MHz.

**Power average over measured edges not allowed.** Failing case: `.meas ... avg i(vdd)
from=t1 to=t2` with t1, t2 from earlier measures stops ngspice (undefined parameter). Fix: the
supply current is averaged over a fixed window (15 to 40 ns); the ring draws it evenly.
