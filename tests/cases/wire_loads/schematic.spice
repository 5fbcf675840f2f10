* two blocks joined by the top: a and b carry its wiring
.include blk.spice
.subckt integrator in out vss
Xone in a b vss blk
Xtwo a b out vss blk
.ends integrator
