cal_ctrl gate side through the ladder and the sense amplifier at tt
*-------------------------------------------------------------------------------
* cosim_side.sp  Calibrated gate side against a known input differential
*-------------------------------------------------------------------------------

.include header.inc
.include cells.sp
.include $ROOT/rtl/cal_ctrl_cosim.sp

* One data line is lowered by 20 mV, which stands for a latch offset of known
* sign. The ladder's coarse step is well below it, so the winning side must end
* at VC and the other side at VSS.
.param dl_drop  = 0
.param dlb_drop = 0.02

*-------------------------------------------------------------------------------
* Supply, clock, reset and sense enable
*-------------------------------------------------------------------------------

* CLK falls at 5 ns + k 5 ns, SAE is high from 3.05 ns + k 5 ns for 1.2 ns, PRE_N from
* 2.75 ns + k 5 ns for 1.7 ns.
VDD    VDD   0 {vdd}
VCLK   CLK   0 PULSE(0 {vdd} 2.5n 20p 20p 2.48n 5n)
VRST_N RST_N 0 PWL(0 0  3.6n 0  3.62n {vdd})
VSAES  SAES  0 PULSE(0 {vdd} 3.0n 50p 50p 1.15n 5n)
RSAE   SAES  SAE 1k
VPRES  PRES  0 PULSE(0 {vdd} 2.7n 50p 50p 1.7n 5n)
RPRE   PRES  PRE_N 1k

*-------------------------------------------------------------------------------
* Data lines
*-------------------------------------------------------------------------------

VDLS   DLS   0 {vdd - dl_drop}
VDLBS  DLBS  0 {vdd - dlb_drop}
RDL    DLS   DL  3k
RDLB   DLBS  DLB 3k

*-------------------------------------------------------------------------------
* Sense amplifier, ladder and controller
*-------------------------------------------------------------------------------

XSA  DL DLB SAE PRE_N VGL VGR DOUT VDD 0 sa
XLAD SELL1 SELL0 SELR1 SELR0 VGL VGR VDD 0 ladder
XCAL CLK RST_N DOUT CAL SELL1 SELL0 SELR1 SELR0 CAL_DONE VDD 0 cal_ctrl_cosim

*-------------------------------------------------------------------------------
* Measures
*-------------------------------------------------------------------------------

* Calibration reads end on falls 4 to 6 (20, 25 and 30 ns), so every code is
* settled by 40 ns.
.tran 10p 42n 0 20p

.meas tran end_sell1 find v(sell1)    at=40n
.meas tran end_sell0 find v(sell0)    at=40n
.meas tran end_selr1 find v(selr1)    at=40n
.meas tran end_selr0 find v(selr0)    at=40n
.meas tran end_done  find v(cal_done) at=40n
.meas tran end_vgl   find v(vgl)      at=40n
.meas tran end_vgr   find v(vgr)      at=40n
.meas tran end_dout  find v(dout)     at=40n
.meas tran first_dout find v(dout)    at=19.9n

.end
