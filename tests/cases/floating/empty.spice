* a cell with no element
.subckt caps outp cmfb
.ends caps
