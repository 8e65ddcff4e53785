*-------------------------------------------------------------------------------
* ladder.sp  Pass-gate bias ladder and tap selectors
*-------------------------------------------------------------------------------
.subckt ladder SELL1 SELL0 SELR1 SELR0 VGL VGR VDD VSS

* divider, 294 kOhm
* About 4 uA at 1.2 V. The taps are fixed fractions of VDD (VF = VDD/45, VC = 2 VDD/45).
* On the schematic the budget's block benches gave 4.7 mV of trip-point shift at ss_cold for VF
* and 9.9 mV for VC. On the extracted core VC moves the differential at SAE by 6.0 mV at ss_cold
* and 6.9 mV at tt, about a sigma of the untrimmed latch, and VF by 3.7 mV at tt (offset bench of
* the clean-clone CI run of commit cf62cf4). Every unit is doubled
* against the first cut's 147 kOhm, which drew 8 uA of the supply current, so the taps now settle
* with a time constant of about 3.6 ns after power-up.
XRB1 NF  VSS VSS rppd w=0.5u l=6u
XRB2 VF  NF  VSS rppd w=0.5u l=6u
XRM1 NC  VF  VSS rppd w=0.5u l=6u
XRM2 VC  NC  VSS rppd w=0.5u l=6u
XRT1  N1  VC  VSS rppd w=0.5u l=33.5u
XRT2  N2  N1  VSS rppd w=0.5u l=33.5u
XRT3  N3  N2  VSS rppd w=0.5u l=33.5u
XRT4  N4  N3  VSS rppd w=0.5u l=33.5u
XRT5  N5  N4  VSS rppd w=0.5u l=33.5u
XRT6  N6  N5  VSS rppd w=0.5u l=33.5u
XRT7  N7  N6  VSS rppd w=0.5u l=33.5u
XRT8  N8  N7  VSS rppd w=0.5u l=33.5u
XRT9  N9  N8  VSS rppd w=0.5u l=33.5u
XRT10 N10 N9  VSS rppd w=0.5u l=33.5u
XRT11 N11 N10 VSS rppd w=0.5u l=33.5u
XRT12 N12 N11 VSS rppd w=0.5u l=33.5u
XRT13 N13 N12 VSS rppd w=0.5u l=33.5u
XRT14 N14 N13 VSS rppd w=0.5u l=33.5u
XRT15 N15 N14 VSS rppd w=0.5u l=33.5u
XRT16 VDD N15 VSS rppd w=0.5u l=33.5u
* tap decoupling
XCF VF  VSS cap_cmim w=6u l=6u
XCC VC  VSS cap_cmim w=6u l=6u

* left selector: 00 VSS, 01 VF, 10 VC
XNL1 GLS SELL1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNL0 GLS SELL0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPL1 GLI SELL1 VDD VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPL0 GLS SELL0 GLI VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSLS VGL GLS   VSS VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSLF VGL SELL0 VF  VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSLC VGL SELL1 VC  VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* right selector
XNR1 GRS SELR1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNR0 GRS SELR0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPR1 GRI SELR1 VDD VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPR0 GRS SELR0 GRI VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSRS VGR GRS   VSS VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSRF VGR SELR0 VF  VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSRC VGR SELR1 VC  VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* gate decoupling
* Holds VGL/VGR against the latch's kick through the pass devices' gate overlap.
XCGL VGL VSS cap_cmim w=4u l=4u
XCGR VGR VSS cap_cmim w=4u l=4u

.ends ladder
