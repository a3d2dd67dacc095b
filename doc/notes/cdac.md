# Cap DAC and level shifter notes

Each entry is a first cut that missed, with its cause and the fix that was kept.

## lsup kept y low after vdd was lost

The first lsup rested with y high when vdda rose with vdd absent, but it kept y low when vdd fell after the input had been low. Its latch is bistable once both pull-downs are off, and the wider load with the keeper on nb only decide a power-up. An off sg13_hv PMOS (4 um) was added from vdda to n. It outleaks the released pull-down, so y low is no DC state without vdd, and the operating point taken from the y-low state settles with y high at tt, ss_cold and ff_hot. Note that the node moves by leakage alone, so it takes microseconds when hot and far longer when cold. The static current stays below 2 nA.

## Top-plate switch charge pulled vcm down

With 24 um top-plate switches and 1.35 pF on vcm, each sample dumped about 0.1 pC on vcm and moved it by 70 mV. That charge returns through the divider at every conversion, so at 1 MS/s the top-plate common mode would settle tens of millivolts below vref/2. The switches were cut to 10 um, the divider to about 50 kohm a side (4 uA from vref) and the decoupling raised to 2.7 pF. The common mode now sits 10 to 13 mV below vref/2 after one sample.

## Input release delay too long

The first delay chain loaded each of its four long-channel stages with a 3 um by 3 um cap_cmim. The input switches then opened 3.5 ns after the top-plate switches, and the bottom plates reached the reference 5 ns after sample fell, against 3 ns planned for the sampling sequence. Without the capacitors the gap is 1.26 to 1.41 ns (top-plate gate below 10% to input gate below 90%) and the sequence takes 2.6 to 2.8 ns.
