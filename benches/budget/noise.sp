Latch input-referred noise at its trip point, an estimate from .noise
*-------------------------------------------------------------------------------
* noise.sp  Latch input noise estimate from .noise
*-------------------------------------------------------------------------------

.include corner.inc
.include passives.inc
.include ../../cells/sa.sp
.include ../../cells/ladder.sp
.option method=gear reltol=1e-3

*-------------------------------------------------------------------------------
* Latch held at its trip point
*-------------------------------------------------------------------------------
* SAE high with DL and DLB balanced at VDD and both gate codes at VSS. The ladder
* has its own supply, so its current gives the source resistance at the VF tap.
VDD    VDD    0  {vdd}
VLAD   VLAD   0  {vdd}
VSAE   SAES   0  {vdd}
RSAE   SAES   SAE    1k
VDL    DL     0  DC {vdd} AC 1
VDLB   DLB    0  DC {vdd}
VLOW   LOWS   0  0
RSL1   LOWS   SELL1  1k
RSL0   LOWS   SELL0  1k
RSR1   LOWS   SELR1  1k
RSR0   LOWS   SELR0  1k

XSA    DL DLB SAE VDD VGL VGR DOUT VDD 0  sa
XLAD   SELL1 SELL0 SELR1 SELR0 VGL VGR VLAD 0  ladder
.nodeset v(XSA.OUTL)={0.7*vdd} v(XSA.OUTR)={0.7*vdd}

* known answer: thermal noise of one rppd of the ladder's width at 1 uA
IRES   0      RES    DC 1u AC 1
XRES   RES    0  0  rppd w=0.5u l=6u

*-------------------------------------------------------------------------------
* Analyses
*-------------------------------------------------------------------------------
* The latch spectrum is written to latch_noise.txt for integration up to
* 1/(4 tau), which comes from the latch bench.
.control
set wr_singlescale
set wr_vecnames
op
let vdd_run = -1e30
let outl = -1e30
let outr = -1e30
let vf = -1e30
let ilad = -1e30
let r_res = -1e30
let vdd_run = v(VDD)
let outl = v(XSA.OUTL)
let outr = v(XSA.OUTR)
let vf = v(XLAD.VF)
let ilad = -i(VLAD)
let r_res = v(RES) / 1u
if vdd_run < 0 or r_res <= 0
  echo "operating point: measure failed"
  quit 1
end
if abs(outl - outr) > 1m or outl < 0.2 * vdd_run or outl > 0.9 * vdd_run
  echo "latch operating point is not at the trip point"
  quit 1
end
if ilad <= 0 or vf <= 0 or vf >= vdd_run
  echo "ladder operating point is off"
  quit 1
end
let r_vf = vf * (vdd_run - vf) / (vdd_run * ilad)
let kt = boltz * ($temp + 273.15)

* rppd noise at 10 MHz, alone and at the VF tap
* Every analysis opens a plot of its own, so the operating point is read from op1.
noise v(RES) IRES dec 10 1meg 100meg
setplot previous
let ratio = -1e30
let ratio = onoise_spectrum[10] / sqrt(4 * op1.kt * op1.r_res)
echo "rppd_noise_ratio = $&ratio"
if abs(ratio - 1) > 0.02
  echo "rppd thermal noise is missing or off in .noise"
  quit 1
end

noise v(XLAD.VF) VDL dec 10 1meg 100meg
setplot previous
let ratio = -1e30
let ratio = onoise_spectrum[10] / sqrt(4 * op1.kt * op1.r_vf)
echo "ladder_noise_ratio = $&ratio"
if abs(ratio - 1) > 0.05
  echo "ladder thermal noise at VF is missing or off in .noise"
  quit 1
end

* latch, input-referred to DL
noise v(XSA.OUTL, XSA.OUTR) VDL dec 20 1k 100g
setplot previous
let points = -1e30
let points = length(inoise_spectrum)
if points < 100
  echo "latch noise: analysis failed"
  quit 1
end
wrdata latch_noise.txt inoise_spectrum
echo "noise_points = $&points"
.endc
.end
