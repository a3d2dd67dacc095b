* trip point at every trim code
.include @header@
.include @netlist@
@trimdac_walk@
