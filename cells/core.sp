*-------------------------------------------------------------------------------
* core.sp  Precharge, column mux, sense amplifier and ladder
*-------------------------------------------------------------------------------
.include precharge.sp
.include colmux.sp
.include sa.sp
.include ladder.sp

.subckt core BL3 BL2 BL1 BL0 BLB3 BLB2 BLB1 BLB0 DL DLB A0 A1 CSEL_EN PRE_N SAE
+ SELL1 SELL0 SELR1 SELR0 DOUT VDD VSS

* bitline precharge
XPC3 BL3 BLB3 PRE_N VDD precharge
XPC2 BL2 BLB2 PRE_N VDD precharge
XPC1 BL1 BLB1 PRE_N VDD precharge
XPC0 BL0 BLB0 PRE_N VDD precharge

* data lines
XPCD DL DLB PRE_N VDD precharge
XMUX BL3 BL2 BL1 BL0 BLB3 BLB2 BLB1 BLB0 DL DLB A0 A1 CSEL_EN VDD VSS colmux

* sense amplifier and its gate bias
XSA  DL DLB SAE PRE_N VGL VGR DOUT VDD VSS sa
XLAD SELL1 SELL0 SELR1 SELR0 VGL VGR VDD VSS ladder

.ends core
