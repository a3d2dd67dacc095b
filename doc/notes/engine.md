# Engine design notes

Each note below is a first cut of the engine, its testbench or its ngspice harness that missed, with the cause and the fix.

## Flops clocked by valid stayed unknown after reset

The first RTL reset every flop asynchronously from rst_n and en. With rst_n held low from time zero, Icarus sees no falling edge, so no reset took place. The clk-domain flops recovered at the first clk edge, but the flops clocked by valid (code, ready) have no clock before the first decision and stayed unknown. The fix is a flop named alive, which is cleared at once by rst_n or en and at every clk edge while either is low, and which leaves reset on a clk edge. code and ready are reset from alive, and the bit loop from the synchronised ok. A bench must therefore give clk at least one rising edge while en or rst_n is low.

## Reset check failed with every output known

In Icarus 13, `$isunknown` applied to a concatenation returned 1 although every bit was 0 or 1, so the testbench reported unknown outputs in reset. The testbench now compares the reduction XOR of the outputs with 1'bx.

## Stand-in bias read ok high at the operating point

In the development deck, ok was high at time zero because the stand-in bias followed pd, and every output of the engine is 0 V at the operating point (pd included) until d_cosim posts its first event. The stand-in bias now starts from `.ic v(bias)=0`. The same holds for the adc bench: at the operating point pd is low, and it rises within the first few hundred picoseconds.
