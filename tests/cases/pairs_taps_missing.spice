* pairs_taps_missing.spice  A netlist in which the right pass-gate tap has no capacitance
* Known answer: the tap figures fail, naming vgr.
.subckt core VDD VSS
Ct0 vgl SAE 0.6f
Ct1 vgl VSS 8f
.ends core
