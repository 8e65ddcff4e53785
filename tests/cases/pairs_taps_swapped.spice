* pairs_taps_swapped.spice  Pass-gate taps whose largest switching neighbours trade places
* Known answers: vgl to switching nets 0.9 fF (most SAE 0.6 fF), vgr to switching nets 0.7 fF
* (most xsa_set 0.4 fF), vgl to vgr 0.2 fF. Rails, the ladder taps and the other tap do not count.
.subckt core VDD VSS
Ct0 vgl SAE 0.6f
Ct1 vgl xsa_rst 0.3f
Ct2 vgr SAE 0.3f
Ct3 vgr xsa_set 0.4f
Ct4 vgl vgr 0.2f
Ct5 vgl VSS 8f
Ct6 vgr VDD 8f
Ct7 vgl xlad_vc 3f
Ct8 vgr xlad_vf 3f
.ends core
