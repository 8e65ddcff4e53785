* pairs_taps_garbled.spice  A tap capacitor whose value cannot be read
* Known answer: reading fails at line 5.
.subckt core VDD VSS
Ct0 vgl SAE 0.6f
Ct1 vgr SAE 0.3x
.ends core
