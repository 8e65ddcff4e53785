Sahrix core read: 60 mV at SAE, both polarities, every gate code
*-------------------------------------------------------------------------------
* core_read.sp  Core reads at the least differential
*-------------------------------------------------------------------------------
* column and write-driver loads, schematic, beside the extracted core
.include ../cells/bitcell.sp
.include ../cells/wdrv.sp
.param vdd=1.2
.param dv_source=72m
.csparam vdd={vdd}

*-------------------------------------------------------------------------------
* Supplies, ramped from zero
*-------------------------------------------------------------------------------
* The latch operating point fails to converge at ss_cold, so the run starts from zero
* (uic) with both supplies ramped over the first nanosecond, and cycle 0 only settles.
VDDC vdd_core 0 PWL(0 0 1n {vdd})
VDDB vddb     0 PWL(0 0 1n {vdd})

*-------------------------------------------------------------------------------
* Phases, 200 MHz, through kit buffers on the bench supply
*-------------------------------------------------------------------------------
* CLK rises at 2.5 ns + 5 ns k and PRE_N with it. CSEL_EN opens 0.1 ns later and closes just
* ahead of SAE, as in the slice, but the window is 1.4 ns, so that the data lines settle to the
* source at every corner and the differential at SAE is the source's. PRE_N stays high past CLK
* fall until SAE has fallen, 1.55 ns after it rose, because the drawn output stage takes about
* 1 ns from SAE to a set SR latch at ss_cold.
VCLK  clk_src  0 PULSE(0 {vdd} 2.475n 50p 50p 2.45n 5n)
VPRE  pre_src  0 PULSE(0 {vdd} 2.475n 50p 50p 3.15n 5n)
VCSEL csel_src 0 PULSE(0 {vdd} 2.575n 50p 50p 1.3n  5n)
VSAE  sae_src  0 PULSE(0 {vdd} 4.025n 50p 50p 1.5n  5n)
XBCK  clk     clk_src  vddb 0 sg13g2_buf_4
XBPRE pre_n   pre_src  vddb 0 sg13g2_buf_4
XBCS  csel_en csel_src vddb 0 sg13g2_buf_4
XBSAE sae     sae_src  vddb 0 sg13g2_buf_4

*-------------------------------------------------------------------------------
* Column 0 selected
*-------------------------------------------------------------------------------
VA  a_src 0 0
XBA0 a0 a_src vddb 0 sg13g2_buf_4
XBA1 a1 a_src vddb 0 sg13g2_buf_4

*-------------------------------------------------------------------------------
* Gate codes, changed 0.3 ns into each precharge
*-------------------------------------------------------------------------------
* Two reads a code (1 then 0): 00/00, VF left, VC left, VF right, VC right.
* Code bits: SEL1 SEL0 = 00 VSS, 01 VF, 10 VC.
VSL1 sell1_src 0 PWL(0 0 26n 0 26.05n {vdd} 36n {vdd} 36.05n 0)
VSL0 sell0_src 0 PWL(0 0 16n 0 16.05n {vdd} 26n {vdd} 26.05n 0)
VSR1 selr1_src 0 PWL(0 0 46n 0 46.05n {vdd})
VSR0 selr0_src 0 PWL(0 0 36n 0 36.05n {vdd} 46n {vdd} 46.05n 0)
XBL1 sell1 sell1_src vddb 0 sg13g2_buf_4
XBL0 sell0 sell0_src vddb 0 sg13g2_buf_4
XBR1 selr1 selr1_src vddb 0 sg13g2_buf_4
XBR0 selr0 selr0_src vddb 0 sg13g2_buf_4

*-------------------------------------------------------------------------------
* Bitline inputs through 3 kohm
*-------------------------------------------------------------------------------
* A read of 1 lowers BLB0 by dv_source and a read of 0 lowers BL0. Cycle 0 reads a 0.
VBLS  bls  0 PWL(0 {vdd-dv_source}
+ 6n {vdd-dv_source} 6.05n {vdd} 11n {vdd} 11.05n {vdd-dv_source}
+ 16n {vdd-dv_source} 16.05n {vdd} 21n {vdd} 21.05n {vdd-dv_source}
+ 26n {vdd-dv_source} 26.05n {vdd} 31n {vdd} 31.05n {vdd-dv_source}
+ 36n {vdd-dv_source} 36.05n {vdd} 41n {vdd} 41.05n {vdd-dv_source}
+ 46n {vdd-dv_source} 46.05n {vdd} 51n {vdd} 51.05n {vdd-dv_source})
VBLBS blbs 0 PWL(0 {vdd}
+ 6n {vdd} 6.05n {vdd-dv_source} 11n {vdd-dv_source} 11.05n {vdd}
+ 16n {vdd} 16.05n {vdd-dv_source} 21n {vdd-dv_source} 21.05n {vdd}
+ 26n {vdd} 26.05n {vdd-dv_source} 31n {vdd-dv_source} 31.05n {vdd}
+ 36n {vdd} 36.05n {vdd-dv_source} 41n {vdd-dv_source} 41.05n {vdd}
+ 46n {vdd} 46.05n {vdd-dv_source} 51n {vdd-dv_source} 51.05n {vdd})
RBL  bls  bl0  3k
RBLB blbs blb0 3k

*-------------------------------------------------------------------------------
* Core and its loads
*-------------------------------------------------------------------------------
XCORE bl3 bl2 bl1 bl0 blb3 blb2 blb1 blb0 dl dlb a0 a1 csel_en pre_n sae
+ sell1 sell0 selr1 selr0 dout vdd_core 0 core

* column 0 cells, wordlines low
XBC0  bl0 blb0 0 vdd_core 0 bitcell
XBC1  bl0 blb0 0 vdd_core 0 bitcell
XBC2  bl0 blb0 0 vdd_core 0 bitcell
XBC3  bl0 blb0 0 vdd_core 0 bitcell
XBC4  bl0 blb0 0 vdd_core 0 bitcell
XBC5  bl0 blb0 0 vdd_core 0 bitcell
XBC6  bl0 blb0 0 vdd_core 0 bitcell
XBC7  bl0 blb0 0 vdd_core 0 bitcell
XBC8  bl0 blb0 0 vdd_core 0 bitcell
XBC9  bl0 blb0 0 vdd_core 0 bitcell
XBC10 bl0 blb0 0 vdd_core 0 bitcell
XBC11 bl0 blb0 0 vdd_core 0 bitcell
XBC12 bl0 blb0 0 vdd_core 0 bitcell
XBC13 bl0 blb0 0 vdd_core 0 bitcell
XBC14 bl0 blb0 0 vdd_core 0 bitcell
XBC15 bl0 blb0 0 vdd_core 0 bitcell

* bitline wire, the array's estimate
XCW0  bl0  0 cparasitic c=8.96f
XCWB0 blb0 0 cparasitic c=8.96f
XCW1  bl1  0 cparasitic c=8.96f
XCWB1 blb1 0 cparasitic c=8.96f
XCW2  bl2  0 cparasitic c=8.96f
XCWB2 blb2 0 cparasitic c=8.96f
XCW3  bl3  0 cparasitic c=8.96f
XCWB3 blb3 0 cparasitic c=8.96f

* data-line wire to the write driver, the slice's estimate, and the idle write driver
XCDL  dl  0 cparasitic c=2f
XCDLB dlb 0 cparasitic c=2f
RDI  din 0 1k
RWE  we  0 1k
RWEN wen 0 1k
XWD  din we wen dl dlb vdd_core 0 wdrv

* DOUT into a kit flip-flop
XFDO q_dout clk dout vddb vddb 0 sg13g2_dfrbpq_1

.save v(dout) v(dl) v(dlb) v(sae)
.tran 10p 57.5n 0 10p uic

*-------------------------------------------------------------------------------
* Decisions
*-------------------------------------------------------------------------------
* Read k sits in cycle k + 1. DOUT is sampled 4.5 ns after its CLK edge, and the
* differential is taken where SAE crosses 10 % of VDD, before the latch kicks back.
.control
run
compose expect values 1 0 1 0 1 0 1 0 1 0
let v_sae = 0.1 * vdd
let v_high = 0.8 * vdd
let v_low = 0.2 * vdd
let dl_dlb = v(dl) - v(dlb)
let errors = 0
let failed = 0
let dv_min_mv = 1e30
let dv_max_mv = -1e30

let k = 0
while k < 10
  let t_clk = 7.5e-9 + 5e-9 * k
  let t_sample = t_clk + 4.5e-9
  let bit = expect[k]

  * sample, SAE edge and differential, each checked for a failed measure
  let dout_s = -1e30
  let t_sae = -1e30
  let dv_s = -1e30
  meas tran dout_s find v(dout) at=$&t_sample
  meas tran t_sae when v(sae)=$&v_sae rise=1 td=$&t_clk
  meas tran dv_s find dl_dlb when v(sae)=$&v_sae rise=1 td=$&t_clk
  let t_late = t_clk + 2.5e-9
  if t_sae > t_late
    echo "error: read $&k has no SAE edge in its cycle"
    let t_sae = -1e30
  end
  if dout_s < -1e29 or dv_s < -1e29 or t_sae < -1e29
    echo "error: read $&k measure failed"
    let failed = failed + 1
  else
    let decided = -1
    if dout_s > v_high
      let decided = 1
    end
    if dout_s < v_low
      let decided = 0
    end
    if decided ne bit
      let errors = errors + 1
    end
    let dv_signed = 1000 * dv_s * (2 * bit - 1)
    if dv_signed < dv_min_mv
      let dv_min_mv = dv_signed
    end
    if dv_signed > dv_max_mv
      let dv_max_mv = dv_signed
    end
    echo "read $&k: expected $&bit, DOUT $&dout_s V, dv at SAE $&dv_signed mV"
  end
  let k = k + 1
end

* a failed measure counts as a wrong decision
let errors = errors + failed
print errors dv_min_mv dv_max_mv
.endc

.end
