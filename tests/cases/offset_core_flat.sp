* offset_core_flat.sp  A drawn core's extraction, its latch nets named
.subckt core BL3 BL2 BL1 BL0 BLB3 BLB2 BLB1 BLB0 DL DLB A0 A1 CSEL_EN PRE_N SAE SELL1 SELL0 SELR1 SELR0 DOUT VDD VSS
X0 xsa_setn xsa_nr xsa_setm VSS sg13_lv_nmos w=1.6u l=0.13u
X1 xsa_rstn xsa_nl xsa_rstm VSS sg13_lv_nmos w=1.6u l=0.13u
X2 xsa_outl xsa_outr xsa_tail VSS sg13_lv_nmos w=1.2u l=0.35u
.ends core
