Sahrix power: alternating writes and reads at 200 MHz
*-------------------------------------------------------------------------------
* power.sp  Slice supply current, alternating writes and reads
*-------------------------------------------------------------------------------
.include ../cells/slice.sp
.include power_stim.inc
.include slice_ic.inc
.param vdd=1.2

*-------------------------------------------------------------------------------
* Supplies
*-------------------------------------------------------------------------------
VDDS vdd_slice 0 {vdd}
VDDB vddb      0 {vdd}
VPOR por       0 PWL(0 0 1n 0 1.05n {vdd})

*-------------------------------------------------------------------------------
* Clock, 200 MHz through a kit buffer on the bench supply
*-------------------------------------------------------------------------------
VCLK clk_src 0 PULSE(0 {vdd} {clk_first-25p} 50p 50p {clk_period/2-50p} {clk_period})
XCKB clk clk_src vddb 0 sg13g2_buf_4
XCKN clkn clk_src vddb 0 sg13g2_inv_2

*-------------------------------------------------------------------------------
* Input registers, falling edge, on the bench supply
*-------------------------------------------------------------------------------
XFRS rst_n clkn d_rst_n por vddb 0 sg13g2_dfrbpq_1
XFCE ce    clkn d_ce    por vddb 0 sg13g2_dfrbpq_1
XFWE we    clkn d_we    por vddb 0 sg13g2_dfrbpq_1
XFDI din   clkn d_din   por vddb 0 sg13g2_dfrbpq_1
XFA5 a5    clkn d_a5    por vddb 0 sg13g2_dfrbpq_1
XFA4 a4    clkn d_a4    por vddb 0 sg13g2_dfrbpq_1
XFA3 a3    clkn d_a3    por vddb 0 sg13g2_dfrbpq_1
XFA2 a2    clkn d_a2    por vddb 0 sg13g2_dfrbpq_1
XFA1 a1    clkn d_a1    por vddb 0 sg13g2_dfrbpq_1
XFA0 a0    clkn d_a0    por vddb 0 sg13g2_dfrbpq_1

*-------------------------------------------------------------------------------
* Slice, DOUT loaded by a register input
*-------------------------------------------------------------------------------
XDUT clk rst_n ce we a5 a4 a3 a2 a1 a0 din dout cal_done vdd_slice 0 slice
XFDO q_dout clkn dout por vddb 0 sg13g2_dfrbpq_1

.save v(clk) v(rst_n) v(dout) v(xdut.dl) v(xdut.dlb) v(xdut.sae) v(cal_done)
+ v(xdut.bl0) v(xdut.blb0) v(xdut.bl1) v(xdut.blb1) v(xdut.bl2) v(xdut.blb2) v(xdut.bl3) v(xdut.blb3) i(vdds)
.tran 10p {tstop} 0 100p

.control
set wr_singlescale
set wr_vecnames
run
let dl = v(xdut.dl)
let dlb = v(xdut.dlb)
let sae = v(xdut.sae)
let bl0 = v(xdut.bl0)
let blb0 = v(xdut.blb0)
let bl1 = v(xdut.bl1)
let blb1 = v(xdut.blb1)
let bl2 = v(xdut.bl2)
let blb2 = v(xdut.blb2)
let bl3 = v(xdut.bl3)
let blb3 = v(xdut.blb3)
let i_vdd = -i(vdds)
wrdata power.wave clk rst_n dout dl dlb sae cal_done bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 i_vdd
* CPU time of the run, for char/bench_time.py
shell python3 $ROOT/sahrix/cpu_time.py
.endc

.end
