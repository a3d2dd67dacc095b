# Engine design notes

Each note below is a first cut of the engine, its testbench or its ngspice harness that missed, with the cause and the fix.

## Flops clocked by valid stayed unknown after reset

The first RTL reset every flop asynchronously from rst_n and en. With rst_n held low from time zero, Icarus sees no falling edge, so no reset took place. The clk-domain flops recovered at the first clk edge, but the flops clocked by valid (code, ready) have no clock before the first decision and stayed unknown. The fix is a flop named alive, which is cleared at once by rst_n or en and at every clk edge while either is low, and which leaves reset on a clk edge. code and ready are reset from alive, and the bit loop from the synchronised ok. A bench must therefore give clk at least one rising edge while en or rst_n is low.

## Reset check failed with every output known

In Icarus 13, `$isunknown` applied to a concatenation returned 1 although every bit was 0 or 1, so the testbench reported unknown outputs in reset. The testbench now compares the reduction XOR of the outputs with 1'bx.

## Stand-in bias read ok high at the operating point

In the development deck, ok was high at time zero because the stand-in bias followed pd, and every output of the engine is 0 V at the operating point (pd included) until d_cosim posts its first event. The stand-in bias now starts from `.ic v(bias)=0`. The same holds for the adc bench: at the operating point pd is low, and it rises within the first few hundred picoseconds.

## ready stayed high with an old code after ok fell

The self-checking logic bench (`benches/logic.py`) counted two failures in its cases that drop ok during a conversion and while ready is high. ready was cleared only by alive, so after ok fell it stayed high with the last code through the hold and the whole new calibration, and a reader that takes code at every clk edge while ready is high took the same code again at each edge. Clearing ready straight from the synchronised ok was not enough, because ready would then fall at the clk edge that reads the last code, and the bench's 45 ns hold check catches that. The engine now samples the synchronised ok on the falling edge of clk (ok_held), and ready and finish are cleared by alive and ok_held together. ready therefore falls half a clk period after ok_sync falls. The bench then counted no failure, and the Icarus engine test and the reset test still pass.

## Delay cells left off the supply grid by the flow

The first flow marked the three capture delay cells dont_touch before the floorplan, so that the resizer would keep them. OpenROAD's global_connect skips a cell with that mark (ODB-0383), so after the power grid was built the three cells had VDD and VSS unconnected, and nothing in the flow's own reports said so. flow/supply.tcl now lifts the mark after the grid, connects the supplies and sets the mark again, and flow/flow.py fails unless OpenSTA's session lists VDD and VSS of each delay cell on the supply nets.

## Engine power above its allowance

The adc bench adds the engine's power, which the event-driven engine does not draw in ngspice, to the simulated power. The plan allowed 20 uW. The flow's report_power at the typical corner gives 70.5 uW at 1 MS/s (vectorless, with the comparator rails toggling 11 times a microsecond), mostly the clock pins of the flops clocked by valid, so the adc bench now adds 71 uW.
