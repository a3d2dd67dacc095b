* cdac unit capacitances
.include @header@
.include @netlist@

* Leave the cdac unconnected and step once from zero, which sets up every
* capacitor with its mismatch draw without an operating point.
xcdac vinp vinn vref topp topn sample cal d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 vdda 0 cdac

.control
set num_threads=1
tran 1f 2f uic
@prints@
.endc
.end
