// Quiet $finish

#include "verilated.h"

// End the run without the "Verilog $finish" line, so that stdout holds only the phase errors.
void vl_finish(const char* filename, int linenum, const char* hier) VL_MT_UNSAFE {
    (void)filename;
    (void)linenum;
    (void)hier;
    Verilated::threadContextp()->gotFinish(true);
}
