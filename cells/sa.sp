*-------------------------------------------------------------------------------
* sa.sp  Latch sense amplifier with gate-biased pass devices
*-------------------------------------------------------------------------------
.subckt sa DL DLB SAE VGL VGR DOUT VDD VSS

* pass devices, gates from the ladder
* They stay on and feed the latch from the data lines, so raising VGL or VGR weakens that
* side. W 1.0u L 0.2u: a 10 mV gate step moves the trip point by about 2 mV at ss_cold.
XMPL OUTL VGL DL  VDD sg13_lv_pmos w=1.0u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 0.2 um2: pair sigma 6.9 mV
XMPR OUTR VGR DLB VDD sg13_lv_pmos w=1.0u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* latch
* NMOS 1.2u x 0.35u and PMOS 0.6u x 0.3u, with the kit's 3.9 and 2.2 mV um, sized for about 7 mV of
* input sigma for the whole amplifier against the budget's 8 mV.
XMN1 OUTL OUTR TAIL VSS sg13_lv_nmos w=1.2u l=0.35u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMN2 OUTR OUTL TAIL VSS sg13_lv_nmos w=1.2u l=0.35u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMP1 OUTL OUTR VDD  VDD sg13_lv_pmos w=0.6u l=0.3u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP2 OUTR OUTL VDD  VDD sg13_lv_pmos w=0.6u l=0.3u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* footer
* 2.0u: regeneration time constant 32 ps at tt, 38 ps at ss_cold
XMNF TAIL SAE VSS VSS sg13_lv_nmos w=2.0u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* latch node buffers
* They keep the output stage off the latch nodes. Its own state otherwise loads OUTL and
* OUTR unequally after each decision and shifted the next trip point by more than 1 mV.
* N 1.2u P 0.6u: low threshold, so a common-mode dip of both nodes flips neither, and wide
* enough for about 8 fF of drawn wiring (P 0.2u left DOUT 2.6 ns late at ss_cold on the
* first drawn core).
XMNBL NL OUTL VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMPBL NL OUTL VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNBR NR OUTR VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMPBR NR OUTR VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* set and reset, only while SAE is high
* NMOS stacks 1.6u: SETN and RSTN carry about 9 fF of drawn wiring; at 0.8u the extracted core
* left DOUT 1.7 ns after SAE at ss_cold.
XMNS1 SETN NR   SETM VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMNS2 SETM SAE  VSS  VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMPS1 SETN NR   VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPS2 SETN SAE  VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNT1 RSTN NL   RSTM VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMNT2 RSTM SAE  VSS  VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMPT1 RSTN NL   VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPT2 RSTN SAE  VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* output SR latch, NAND pair, holds while SETN and RSTN are high
* Q and QB each carry about 17 fF of drawn wiring across the mirrored halves: NMOS stacks 1.6u
* and the set-side PMOS 1.2u; the feedback PMOS only holds the state and stays at 0.6u.
XMNQ1 Q   SETN QM  VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMNQ2 QM  QB   VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMPQ1 Q   SETN VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMPQ2 Q   QB   VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNB1 QB  RSTN QBM VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMNB2 QBM Q    VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMPB1 QB  RSTN VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMPB2 QB  Q    VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* output driver
* 1.0u/2.0u: DOUT pin, a register input and about 9 fF of drawn wiring
XMNO DOUT QB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPO DOUT QB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends sa
