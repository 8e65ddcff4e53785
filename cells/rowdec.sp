*-------------------------------------------------------------------------------
* rowdec.sp  Predecoded 4-to-16 row decoder with wordline drivers
*-------------------------------------------------------------------------------

.subckt rowdec A2 A3 A4 A5 WLEN WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0 VDD VSS

*-------------------------------------------------------------------------------
* Address complements
*-------------------------------------------------------------------------------
* P 0.6u N 0.3u: two NAND3 inputs, settled during precharge before WLEN rises
XPA2  A2_N  A2    VDD   VDD  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNA2  A2_N  A2    VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPA3  A3_N  A3    VDD   VDD  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNA3  A3_N  A3    VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPA4  A4_N  A4    VDD   VDD  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNA4  A4_N  A4    VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPA5  A5_N  A5    VDD   VDD  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNA5  A5_N  A5    VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

*-------------------------------------------------------------------------------
* Low predecoder, PL(2 A3 + A2)
*-------------------------------------------------------------------------------
* WLEN arrives last, so it switches the NMOS next to the output.
* NAND3 N 1.2u, P 0.5u (WLEN 1.2u): the wide WLEN PMOS and the inverter's 2u NMOS skew the
* predecoder for a fast reset, because the dummy path ends the wordline pulse through it
* inverter P 2.4u N 2u: 9 fF of line and four NAND2 inputs
XPL0A PL_N0 WLEN  VDD   VDD  sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XPL0B PL_N0 A3_N  VDD   VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPL0C PL_N0 A2_N  VDD   VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNL0A PL_N0 WLEN  L0M1  VSS  sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XNL0B L0M1  A3_N  L0M2  VSS  sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XNL0C L0M2  A2_N  VSS   VSS  sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

XPL1A PL_N1 WLEN  VDD   VDD  sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XPL1B PL_N1 A3_N  VDD   VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPL1C PL_N1 A2    VDD   VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNL1A PL_N1 WLEN  L1M1  VSS  sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XNL1B L1M1  A3_N  L1M2  VSS  sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XNL1C L1M2  A2    VSS   VSS  sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

XPL2A PL_N2 WLEN  VDD   VDD  sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XPL2B PL_N2 A3    VDD   VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPL2C PL_N2 A2_N  VDD   VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNL2A PL_N2 WLEN  L2M1  VSS  sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XNL2B L2M1  A3    L2M2  VSS  sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XNL2C L2M2  A2_N  VSS   VSS  sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

XPL3A PL_N3 WLEN  VDD   VDD  sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XPL3B PL_N3 A3    VDD   VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPL3C PL_N3 A2    VDD   VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNL3A PL_N3 WLEN  L3M1  VSS  sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XNL3B L3M1  A3    L3M2  VSS  sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XNL3C L3M2  A2    VSS   VSS  sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

XPLI0 PL0   PL_N0 VDD   VDD  sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XNLI0 PL0   PL_N0 VSS   VSS  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPLI1 PL1   PL_N1 VDD   VDD  sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XNLI1 PL1   PL_N1 VSS   VSS  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPLI2 PL2   PL_N2 VDD   VDD  sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XNLI2 PL2   PL_N2 VSS   VSS  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPLI3 PL3   PL_N3 VDD   VDD  sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XNLI3 PL3   PL_N3 VSS   VSS  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

*-------------------------------------------------------------------------------
* High predecoder, PH(2 A5 + A4)
*-------------------------------------------------------------------------------
* NAND2 of the address alone, without WLEN. The high lines then stay put through the cycle and
* switch only when A5 or A4 changes, while the WLEN-gated low lines time the wordline. This halves
* WLEN's load and saves a line swing in every cycle.
XPH0B PH_N0 A5_N  VDD   VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPH0C PH_N0 A4_N  VDD   VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNH0B PH_N0 A5_N  H0M2  VSS  sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XNH0C H0M2  A4_N  VSS   VSS  sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

XPH1B PH_N1 A5_N  VDD   VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPH1C PH_N1 A4    VDD   VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNH1B PH_N1 A5_N  H1M2  VSS  sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XNH1C H1M2  A4    VSS   VSS  sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

XPH2B PH_N2 A5    VDD   VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPH2C PH_N2 A4_N  VDD   VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNH2B PH_N2 A5    H2M2  VSS  sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XNH2C H2M2  A4_N  VSS   VSS  sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

XPH3B PH_N3 A5    VDD   VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPH3C PH_N3 A4    VDD   VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNH3B PH_N3 A5    H3M2  VSS  sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XNH3C H3M2  A4    VSS   VSS  sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

XPHI0 PH0   PH_N0 VDD   VDD  sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XNHI0 PH0   PH_N0 VSS   VSS  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPHI1 PH1   PH_N1 VDD   VDD  sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XNHI1 PH1   PH_N1 VSS   VSS  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPHI2 PH2   PH_N2 VDD   VDD  sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XNHI2 PH2   PH_N2 VSS   VSS  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPHI3 PH3   PH_N3 VDD   VDD  sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XNHI3 PH3   PH_N3 VSS   VSS  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

*-------------------------------------------------------------------------------
* Predecode lines along the 16 rows, 32 um at 0.28 fF/um
*-------------------------------------------------------------------------------
XCPL0 PL0   VSS cparasitic c=9f
XCPL1 PL1   VSS cparasitic c=9f
XCPL2 PL2   VSS cparasitic c=9f
XCPL3 PL3   VSS cparasitic c=9f
XCPH0 PH0   VSS cparasitic c=9f
XCPH1 PH1   VSS cparasitic c=9f
XCPH2 PH2   VSS cparasitic c=9f
XCPH3 PH3   VSS cparasitic c=9f

*-------------------------------------------------------------------------------
* Row NAND2, WL(r) from PL(r mod 4) and PH(r div 4)
*-------------------------------------------------------------------------------
* N 0.8u P 1.0u: the wordline inverter; the wide PMOS for the fast reset
XPR0A  WL_N0  PL0 VDD   VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPR0B  WL_N0  PH0 VDD   VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNR0A  WL_N0  PL0 R0M   VSS  sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XNR0B  R0M    PH0 VSS   VSS  sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

XPR1A  WL_N1  PL1 VDD   VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPR1B  WL_N1  PH0 VDD   VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNR1A  WL_N1  PL1 R1M   VSS  sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XNR1B  R1M    PH0 VSS   VSS  sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

XPR2A  WL_N2  PL2 VDD   VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPR2B  WL_N2  PH0 VDD   VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNR2A  WL_N2  PL2 R2M   VSS  sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XNR2B  R2M    PH0 VSS   VSS  sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

XPR3A  WL_N3  PL3 VDD   VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPR3B  WL_N3  PH0 VDD   VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNR3A  WL_N3  PL3 R3M   VSS  sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XNR3B  R3M    PH0 VSS   VSS  sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

XPR4A  WL_N4  PL0 VDD   VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPR4B  WL_N4  PH1 VDD   VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNR4A  WL_N4  PL0 R4M   VSS  sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XNR4B  R4M    PH1 VSS   VSS  sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

XPR5A  WL_N5  PL1 VDD   VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPR5B  WL_N5  PH1 VDD   VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNR5A  WL_N5  PL1 R5M   VSS  sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XNR5B  R5M    PH1 VSS   VSS  sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

XPR6A  WL_N6  PL2 VDD   VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPR6B  WL_N6  PH1 VDD   VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNR6A  WL_N6  PL2 R6M   VSS  sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XNR6B  R6M    PH1 VSS   VSS  sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

XPR7A  WL_N7  PL3 VDD   VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPR7B  WL_N7  PH1 VDD   VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNR7A  WL_N7  PL3 R7M   VSS  sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XNR7B  R7M    PH1 VSS   VSS  sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

XPR8A  WL_N8  PL0 VDD   VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPR8B  WL_N8  PH2 VDD   VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNR8A  WL_N8  PL0 R8M   VSS  sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XNR8B  R8M    PH2 VSS   VSS  sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

XPR9A  WL_N9  PL1 VDD   VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPR9B  WL_N9  PH2 VDD   VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNR9A  WL_N9  PL1 R9M   VSS  sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XNR9B  R9M    PH2 VSS   VSS  sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

XPR10A WL_N10 PL2 VDD   VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPR10B WL_N10 PH2 VDD   VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNR10A WL_N10 PL2 R10M  VSS  sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XNR10B R10M   PH2 VSS   VSS  sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

XPR11A WL_N11 PL3 VDD   VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPR11B WL_N11 PH2 VDD   VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNR11A WL_N11 PL3 R11M  VSS  sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XNR11B R11M   PH2 VSS   VSS  sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

XPR12A WL_N12 PL0 VDD   VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPR12B WL_N12 PH3 VDD   VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNR12A WL_N12 PL0 R12M  VSS  sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XNR12B R12M   PH3 VSS   VSS  sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

XPR13A WL_N13 PL1 VDD   VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPR13B WL_N13 PH3 VDD   VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNR13A WL_N13 PL1 R13M  VSS  sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XNR13B R13M   PH3 VSS   VSS  sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

XPR14A WL_N14 PL2 VDD   VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPR14B WL_N14 PH3 VDD   VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNR14A WL_N14 PL2 R14M  VSS  sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XNR14B R14M   PH3 VSS   VSS  sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

XPR15A WL_N15 PL3 VDD   VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPR15B WL_N15 PH3 VDD   VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNR15A WL_N15 PL3 R15M  VSS  sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XNR15B R15M   PH3 VSS   VSS  sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

*-------------------------------------------------------------------------------
* Wordline drivers
*-------------------------------------------------------------------------------
* P 1.2u N 1.0u: 8 pass gates and 2.9 fF of Metal1. WLEN to WL 0.40 ns rising and
* 0.20 ns falling at ss_cold (schematic read bench), so the wordline falls at about SAE.
XPW0   WL0    WL_N0  VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XNW0   WL0    WL_N0  VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPW1   WL1    WL_N1  VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XNW1   WL1    WL_N1  VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPW2   WL2    WL_N2  VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XNW2   WL2    WL_N2  VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPW3   WL3    WL_N3  VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XNW3   WL3    WL_N3  VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPW4   WL4    WL_N4  VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XNW4   WL4    WL_N4  VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPW5   WL5    WL_N5  VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XNW5   WL5    WL_N5  VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPW6   WL6    WL_N6  VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XNW6   WL6    WL_N6  VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPW7   WL7    WL_N7  VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XNW7   WL7    WL_N7  VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPW8   WL8    WL_N8  VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XNW8   WL8    WL_N8  VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPW9   WL9    WL_N9  VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XNW9   WL9    WL_N9  VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPW10  WL10   WL_N10 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XNW10  WL10   WL_N10 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPW11  WL11   WL_N11 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XNW11  WL11   WL_N11 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPW12  WL12   WL_N12 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XNW12  WL12   WL_N12 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPW13  WL13   WL_N13 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XNW13  WL13   WL_N13 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPW14  WL14   WL_N14 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XNW14  WL14   WL_N14 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPW15  WL15   WL_N15 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XNW15  WL15   WL_N15 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends rowdec
