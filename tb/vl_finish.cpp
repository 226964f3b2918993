// A quiet $finish for the Verilator logic bench (built with -DVL_USER_FINISH): the default one
// prints a line after the bench's figures, which must stay its last lines.
#include "verilated.h"

void vl_finish(const char* filename, int linenum, const char* hier) VL_MT_UNSAFE {
    (void)filename;
    (void)linenum;
    (void)hier;
    Verilated::threadContextp()->gotFinish(true);
}
