## div: reload glitch after the 1 -> 16 reload limited the counter to 1.1-1.4 GHz

- Failure: `benches/dev/div_fmax.sp` at 1.4 GHz (tt, 27 C, 1.8 V, schematic with wire
  estimates): for m = 16 the count came out 18 with q high for 5 cycles; the counter went
  1 -> 16 -> 0 -> 16 instead of 1 -> 16 -> 15.
- Cause: the reload term for states above 16, c4 & (c0 | c1 | c2 | c3), took the OR from
  the decrement's zero-detect chain (flop output inverter, NAND3, NOR2: four levels). On the
  1 -> 16 reload c4 rises before that OR falls, so rl pulses high, and at 714 ps it had not
  settled before the next ck edge: the counter loaded again and took 16 -> 0 as a count step.
- Fix: the OR is made from the flop nodes in two levels (NOR2 pairs, NAND2), and the
  decrement's z4 is its inverse. The same bench then passes at 1.1 and 1.3 GHz and fails at
  1.5 GHz with the same signature: rl (reload detect, then rl/rlb, then the AOI before each
  flop) is still the critical path.
