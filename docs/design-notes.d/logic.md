## Loop-run logic and its co-simulation

- The reset test first failed on known outputs. Icarus 13 returns 1 from `$isunknown` applied
  to a concatenation even when every bit is known. The testbench now gathers the outputs in
  one vector with a continuous assignment and tests that.
- A d_cosim wrapper with one 61-bit output port hung ngspice (no progress in 300 s). The
  Icarus shim keeps one 32-bit word a port. The outputs now leave on two ports of 29 and 32
  bits, which keeps the node order of one vector. Verilator's shim has the same limit
  (`1 << i` on an int), so a Verilator build would need the same split.
- The smoke deck stopped with "timestep too small" at the first ref rise after the loop was
  closed mid-run, whatever the d_cosim delay. It ran only when the step was capped. The
  deck now uses a 100 ps maximum step (200 ps also passed).
- `ref` is a SystemVerilog keyword, so the clock port is named `ref_clk`.
