Sahrix write-weak cells: each written both ways by the slice
*-------------------------------------------------------------------------------
* write_weak.sp  Slice writes of four write-weak cells
*-------------------------------------------------------------------------------
.include ../cells/slice.sp
.include write_weak_stim.inc
.include slice_ic.inc
.param vdd=1.2

*-------------------------------------------------------------------------------
* Write-weak cell
*-------------------------------------------------------------------------------
* The kit's mismatch model (sg13g2_moslv_mismatch.lib, sg13g2_moslv_mod_mismatch.lib) gives
* one sigma of delvto as A/sqrt(W L) and of factuo as B/sqrt(W L), W and L in um: A 3.9 mV um
* and B 0.5 % um for lv NMOS, A 2.2 mV um and B 0.33 % um for lv PMOS. The pass gate
* (0.28u x 0.13u) then has 20.4 mV and 2.62 %, the pull-up (0.15u x 0.13u) 15.8 mV and 2.36 %.
* Both terms are taken at 5 sigma at once. At tt that moves the pass gate's current by -31 % and
* the pull-up's by +28 %, beyond 5 sigma of each one's whole spread with the kit's width and
* length terms (4 nm and 2 nm) included, 25.5 % and 24 %. A positive delvto weakens either
* kind, so the pull-up's is negative.
.param weak_pass_dvt = {5 * 3.9e-3 / sqrt(0.28 * 0.13)}
.param weak_pass_beta = {1 - 5 * 5e-3 / sqrt(0.28 * 0.13)}
.param weak_pull_dvt = {-5 * 2.2e-3 / sqrt(0.15 * 0.13)}
.param weak_pull_beta = {1 + 5 * 3.3e-3 / sqrt(0.15 * 0.13)}
.csparam weak_pass_dvt = {weak_pass_dvt}
.csparam weak_pass_beta = {weak_pass_beta}
.csparam weak_pull_dvt = {weak_pull_dvt}
.csparam weak_pull_beta = {weak_pull_beta}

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

.save v(clk) v(rst_n) v(cal_done) v(xdut.xctl.dwl)
+ v(xdut.wl0) v(xdut.wl5) v(xdut.wl10) v(xdut.wl15)
+ v(xdut.xarr.xcell_r0_c0.q) v(xdut.xarr.xcell_r0_c0.qb) v(xdut.xarr.xcell_r5_c1.q) v(xdut.xarr.xcell_r5_c1.qb)
+ v(xdut.xarr.xcell_r10_c2.q) v(xdut.xarr.xcell_r10_c2.qb) v(xdut.xarr.xcell_r15_c3.q) v(xdut.xarr.xcell_r15_c3.qb)
.tran 10p {tstop} 0 100p

.control
set wr_singlescale
set wr_vecnames

* weak cells, the four of benches/write_weak.pattern
foreach cell xcell_r0_c0 xcell_r5_c1 xcell_r10_c2 xcell_r15_c3
  foreach side l r
    alter @n.xdut.xarr.{$cell}.xpg{$side}.nsg13_lv_nmos[delvto] = $&weak_pass_dvt
    alter @n.xdut.xarr.{$cell}.xpg{$side}.nsg13_lv_nmos[factuo] = $&weak_pass_beta
    alter @n.xdut.xarr.{$cell}.xpu{$side}.nsg13_lv_pmos[delvto] = $&weak_pull_dvt
    alter @n.xdut.xarr.{$cell}.xpu{$side}.nsg13_lv_pmos[factuo] = $&weak_pull_beta
  end
end
show n.xdut.xarr.xcell_r0_c0.xpgl.nsg13_lv_nmos n.xdut.xarr.xcell_r15_c3.xpur.nsg13_lv_pmos : delvto factuo

run
let dwl = v(xdut.xctl.dwl)
let wl0 = v(xdut.wl0)
let wl5 = v(xdut.wl5)
let wl10 = v(xdut.wl10)
let wl15 = v(xdut.wl15)
let q_r0_c0 = v(xdut.xarr.xcell_r0_c0.q)
let qb_r0_c0 = v(xdut.xarr.xcell_r0_c0.qb)
let q_r5_c1 = v(xdut.xarr.xcell_r5_c1.q)
let qb_r5_c1 = v(xdut.xarr.xcell_r5_c1.qb)
let q_r10_c2 = v(xdut.xarr.xcell_r10_c2.q)
let qb_r10_c2 = v(xdut.xarr.xcell_r10_c2.qb)
let q_r15_c3 = v(xdut.xarr.xcell_r15_c3.q)
let qb_r15_c3 = v(xdut.xarr.xcell_r15_c3.qb)
wrdata write_weak.wave clk rst_n cal_done dwl wl0 wl5 wl10 wl15 q_r0_c0 qb_r0_c0 q_r5_c1 qb_r5_c1 q_r10_c2 qb_r10_c2 q_r15_c3 qb_r15_c3
.endc

.end
