Sahrix core read: 60 mV at SAE, both polarities, every gate code, every column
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
* Columns, one a gate code, changed with the codes
*-------------------------------------------------------------------------------
* Reads 0 and 1 column 0, 2 and 3 column 1, 4 and 5 column 2, 6 and 7 column 3, 8 and 9
* column 0 again, so that each column reads both polarities.
VA0 a0_src 0 PWL(0 0 16n 0 16.05n {vdd} 26n {vdd} 26.05n 0 36n 0 36.05n {vdd} 46n {vdd} 46.05n 0)
VA1 a1_src 0 PWL(0 0 26n 0 26.05n {vdd} 46n {vdd} 46.05n 0)
XBA0 a0 a0_src vddb 0 sg13g2_buf_4
XBA1 a1 a1_src vddb 0 sg13g2_buf_4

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
* A read of 1 lowers every BLB by dv_source and a read of 0 every BL. Cycle 0 reads a 0.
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
RBL0  bls  bl0  3k
RBLB0 blbs blb0 3k
RBL1  bls  bl1  3k
RBLB1 blbs blb1 3k
RBL2  bls  bl2  3k
RBLB2 blbs blb2 3k
RBL3  bls  bl3  3k
RBLB3 blbs blb3 3k

*-------------------------------------------------------------------------------
* Core and its loads
*-------------------------------------------------------------------------------
XCORE bl3 bl2 bl1 bl0 blb3 blb2 blb1 blb0 dl dlb a0 a1 csel_en pre_n sae
+ sell1 sell0 selr1 selr0 dout vdd_core 0 core

* cells of every column, wordlines low
XB0C0  bl0 blb0 0 vdd_core 0 bitcell
XB0C1  bl0 blb0 0 vdd_core 0 bitcell
XB0C2  bl0 blb0 0 vdd_core 0 bitcell
XB0C3  bl0 blb0 0 vdd_core 0 bitcell
XB0C4  bl0 blb0 0 vdd_core 0 bitcell
XB0C5  bl0 blb0 0 vdd_core 0 bitcell
XB0C6  bl0 blb0 0 vdd_core 0 bitcell
XB0C7  bl0 blb0 0 vdd_core 0 bitcell
XB0C8  bl0 blb0 0 vdd_core 0 bitcell
XB0C9  bl0 blb0 0 vdd_core 0 bitcell
XB0C10 bl0 blb0 0 vdd_core 0 bitcell
XB0C11 bl0 blb0 0 vdd_core 0 bitcell
XB0C12 bl0 blb0 0 vdd_core 0 bitcell
XB0C13 bl0 blb0 0 vdd_core 0 bitcell
XB0C14 bl0 blb0 0 vdd_core 0 bitcell
XB0C15 bl0 blb0 0 vdd_core 0 bitcell

XB1C0  bl1 blb1 0 vdd_core 0 bitcell
XB1C1  bl1 blb1 0 vdd_core 0 bitcell
XB1C2  bl1 blb1 0 vdd_core 0 bitcell
XB1C3  bl1 blb1 0 vdd_core 0 bitcell
XB1C4  bl1 blb1 0 vdd_core 0 bitcell
XB1C5  bl1 blb1 0 vdd_core 0 bitcell
XB1C6  bl1 blb1 0 vdd_core 0 bitcell
XB1C7  bl1 blb1 0 vdd_core 0 bitcell
XB1C8  bl1 blb1 0 vdd_core 0 bitcell
XB1C9  bl1 blb1 0 vdd_core 0 bitcell
XB1C10 bl1 blb1 0 vdd_core 0 bitcell
XB1C11 bl1 blb1 0 vdd_core 0 bitcell
XB1C12 bl1 blb1 0 vdd_core 0 bitcell
XB1C13 bl1 blb1 0 vdd_core 0 bitcell
XB1C14 bl1 blb1 0 vdd_core 0 bitcell
XB1C15 bl1 blb1 0 vdd_core 0 bitcell

XB2C0  bl2 blb2 0 vdd_core 0 bitcell
XB2C1  bl2 blb2 0 vdd_core 0 bitcell
XB2C2  bl2 blb2 0 vdd_core 0 bitcell
XB2C3  bl2 blb2 0 vdd_core 0 bitcell
XB2C4  bl2 blb2 0 vdd_core 0 bitcell
XB2C5  bl2 blb2 0 vdd_core 0 bitcell
XB2C6  bl2 blb2 0 vdd_core 0 bitcell
XB2C7  bl2 blb2 0 vdd_core 0 bitcell
XB2C8  bl2 blb2 0 vdd_core 0 bitcell
XB2C9  bl2 blb2 0 vdd_core 0 bitcell
XB2C10 bl2 blb2 0 vdd_core 0 bitcell
XB2C11 bl2 blb2 0 vdd_core 0 bitcell
XB2C12 bl2 blb2 0 vdd_core 0 bitcell
XB2C13 bl2 blb2 0 vdd_core 0 bitcell
XB2C14 bl2 blb2 0 vdd_core 0 bitcell
XB2C15 bl2 blb2 0 vdd_core 0 bitcell

XB3C0  bl3 blb3 0 vdd_core 0 bitcell
XB3C1  bl3 blb3 0 vdd_core 0 bitcell
XB3C2  bl3 blb3 0 vdd_core 0 bitcell
XB3C3  bl3 blb3 0 vdd_core 0 bitcell
XB3C4  bl3 blb3 0 vdd_core 0 bitcell
XB3C5  bl3 blb3 0 vdd_core 0 bitcell
XB3C6  bl3 blb3 0 vdd_core 0 bitcell
XB3C7  bl3 blb3 0 vdd_core 0 bitcell
XB3C8  bl3 blb3 0 vdd_core 0 bitcell
XB3C9  bl3 blb3 0 vdd_core 0 bitcell
XB3C10 bl3 blb3 0 vdd_core 0 bitcell
XB3C11 bl3 blb3 0 vdd_core 0 bitcell
XB3C12 bl3 blb3 0 vdd_core 0 bitcell
XB3C13 bl3 blb3 0 vdd_core 0 bitcell
XB3C14 bl3 blb3 0 vdd_core 0 bitcell
XB3C15 bl3 blb3 0 vdd_core 0 bitcell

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

.save v(dout) v(dl) v(dlb) v(sae) v(a0) v(a1)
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
let v_mid = 0.5 * vdd
let reads0 = 0
let reads1 = 0
let reads2 = 0
let reads3 = 0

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
  let a0_s = -1e30
  let a1_s = -1e30
  meas tran a0_s find v(a0) when v(sae)=$&v_sae rise=1 td=$&t_clk
  meas tran a1_s find v(a1) when v(sae)=$&v_sae rise=1 td=$&t_clk
  let t_late = t_clk + 2.5e-9
  if t_sae > t_late
    echo "error: read $&k has no SAE edge in its cycle"
    let t_sae = -1e30
  end
  if dout_s < -1e29 or dv_s < -1e29 or t_sae < -1e29 or a0_s < -1e29 or a1_s < -1e29
    echo "error: read $&k measure failed"
    let failed = failed + 1
  else
    let column = 0
    if a0_s > v_mid
      let column = column + 1
    end
    if a1_s > v_mid
      let column = column + 2
    end
    if column eq 0
      let reads0 = reads0 + 1
    end
    if column eq 1
      let reads1 = reads1 + 1
    end
    if column eq 2
      let reads2 = reads2 + 1
    end
    if column eq 3
      let reads3 = reads3 + 1
    end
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
    echo "read $&k: column $&column, expected $&bit, DOUT $&dout_s V, dv at SAE $&dv_signed mV"
  end
  let k = k + 1
end

* a failed measure counts as a wrong decision, and so does a column that no read selected
let columns_read = 0
if reads0 > 0
  let columns_read = columns_read + 1
end
if reads1 > 0
  let columns_read = columns_read + 1
end
if reads2 > 0
  let columns_read = columns_read + 1
end
if reads3 > 0
  let columns_read = columns_read + 1
end
if columns_read < 4
  echo "error: only $&columns_read of 4 columns read"
end
let errors = errors + failed + 4 - columns_read
print errors dv_min_mv dv_max_mv columns_read
* CPU time of the run, for char/bench_time.py
shell python3 $ROOT/sahrix/cpu_time.py
.endc

.end
