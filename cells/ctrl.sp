*-------------------------------------------------------------------------------
* ctrl.sp  Clock phases, dummy wordline and SAE timing
*-------------------------------------------------------------------------------
.subckt ctrl CLK CE WE CAL PRE_N WLEN CSEL_EN WEN SAE VDD VSS

* clock buffer
XNCB     CLKB   CLK    VSS    VSS  sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XPCB     CLKB   CLK    VDD    VDD  sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XNCI     CLKI   CLKB   VSS    VSS  sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XPCI     CLKI   CLKB   VDD    VDD  sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u  $ CLKI: three gates

* cycle active: CLK high with CE, never in calibration
* A calibration read runs no dummy path, wordline, column select or write enable. The NMOS
* pair is 0.6u because a 0.3u stack let ACT's rising edge kick ENB and delayed ACT by 4 ps.
XNENA    ENB    CE     EN_M   VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNENB    EN_M   CALB   VSS    VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPENA    ENB    CE     VDD    VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPENB    ENB    CALB   VDD    VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNACTA   ACT    CLKB   VSS    VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNACTB   ACT    ENB    VSS    VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPACTA   ACT_M  CLKB   VDD    VDD  sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ ACT: four enable gates
XPACTB   ACT    ENB    ACT_M  VDD  sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* write qualifier, WE ignored while CAL is high
XNCAL    CALB   CAL    VSS    VSS  sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XPCAL    CALB   CAL    VDD    VDD  sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XNWE     WEB    WE     VSS    VSS  sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XPWE     WEB    WE     VDD    VDD  sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XNWEFA   WEF    WEB    VSS    VSS  sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XNWEFB   WEF    CAL    VSS    VSS  sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XPWEFA   WEF_M  WEB    VDD    VDD  sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XPWEFB   WEF    CAL    WEF_M  VDD  sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XNWFI    WEFB   WEF    VSS    VSS  sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XPWFI    WEFB   WEF    VDD    VDD  sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

* dummy wordline enable, a scaled copy of the WLEN gate and its load, then the window trim
* The copy drives half of WLEN's load with half of its driver, to save supply current.
* DWLEN starts the dummy path and ends the wordline pulse, so a delay here moves the wordline's
* fall, CSEL_EN's fall and SAE together. On the extracted core the bare copy left a 0.1 ns
* wordline pulse at tt and about 30 mV at SAE. The gate capacitor on DENN slows its fall and is
* the trim of the window, set for 70 to 90 mV at the weakest corner of the march. A MOS gate
* rather than a wire estimate, so that it tracks the oxide.
XNDENA   DENN   ACT    DEN_M  VSS  sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ as the WLEN NAND3
XNDENB   DEN_M  VDD    DEN_K  VSS  sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XNDENC   DEN_K  VDD    VSS    VSS  sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XPDENA   DENN   ACT    VDD    VDD  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPDENB   DENN   VDD    VDD    VDD  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPDENC   DENN   VDD    VDD    VDD  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNDCT    VSS    DENN   VSS    VSS  sg13_lv_nmos w=2u l=0.8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ window trim
XNDEN    DWLEN  DENN   VSS    VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPDEN    DWLEN  DENN   VDD    VDD  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ the WLEN driver at half
XNDENL   VSS    DWLEN  VSS    VSS  sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ one more predecoder NAND3 input
XPDENL   VDD    DWLEN  VDD    VDD  sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* dummy predecoder, a copy of one rowdec predecoder, its inverter and line at half
XNDPDA   DPDN   DWLEN  DPD_M  VSS  sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ as the rowdec predecoder NAND3
XNDPDB   DPD_M  VDD    DPD_K  VSS  sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XNDPDC   DPD_K  VDD    VSS    VSS  sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XPDPDA   DPDN   DWLEN  VDD    VDD  sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XPDPDB   DPDN   VDD    VDD    VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPDPDC   DPDN   VDD    VDD    VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNDPD    DPRE   DPDN   VSS    VSS  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPDPD    DPRE   DPDN   VDD    VDD  sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ the predecoder inverter at half
XNDPDL   VSS    DPRE   VSS    VSS  sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ one more row NAND2 input
XPDPDL   VDD    DPRE   VDD    VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCDP     DPRE   VSS    cparasitic c=2f  $ dummy predecoder line

* dummy row gate and wordline driver
XNDRWA   DRWN   DPRE   DRW_M  VSS  sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ as the row NAND2
XNDRWB   DRW_M  VDD    VSS    VSS  sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XPDRWA   DRWN   DPRE   VDD    VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPDRWB   DRWN   VDD    VDD    VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNDWL    DWL    DRWN   VSS    VSS  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPDWL    DWL    DRWN   VDD    VDD  sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ as the wordline driver

* dummy wordline load: six pass-gate gates and wire
* Two gates fewer than a real row, and 4 fF on the dummy predecoder line against the real
* line's 9 fF. The development window itself is set by the trim on DENN.
XDL0     VSS    DWL    VSS    VSS  sg13_lv_nmos w=0.28u l=0.13u ng=1 as=0.0952p ad=0.0952p ps=1.24u pd=1.24u
XDL1     VSS    DWL    VSS    VSS  sg13_lv_nmos w=0.28u l=0.13u ng=1 as=0.0952p ad=0.0952p ps=1.24u pd=1.24u
XDL2     VSS    DWL    VSS    VSS  sg13_lv_nmos w=0.28u l=0.13u ng=1 as=0.0952p ad=0.0952p ps=1.24u pd=1.24u
XDL3     VSS    DWL    VSS    VSS  sg13_lv_nmos w=0.28u l=0.13u ng=1 as=0.0952p ad=0.0952p ps=1.24u pd=1.24u
XDL4     VSS    DWL    VSS    VSS  sg13_lv_nmos w=0.28u l=0.13u ng=1 as=0.0952p ad=0.0952p ps=1.24u pd=1.24u
XDL5     VSS    DWL    VSS    VSS  sg13_lv_nmos w=0.28u l=0.13u ng=1 as=0.0952p ad=0.0952p ps=1.24u pd=1.24u
XCDW     DWL    VSS    cparasitic c=2.91f

* read enable, CLK high in a read or a calibration read
XNRDA    RDEN   WEF    VSS    VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNRDB    RDEN   CLKB   VSS    VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPRDA    RDE_M  WEF    VDD    VDD  sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XPRDB    RDEN   CLKB   RDE_M  VDD  sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* SAE from the dummy wordline, ends with CLK
* NAND2 rather than NAND3, and the wide SAE driver: the dummy wordline to SAE is the
* whole bitline development window, set for 70 to 90 mV at the weakest corner.
XNSAEA   SAEN   DWL    SAE_M  VSS  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNSAEB   SAE_M  RDEN   VSS    VSS  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPSAEA   SAEN   DWL    VDD    VDD  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPSAEB   SAEN   RDEN   VDD    VDD  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* SAE driver, also raised by the calibration window
* A NAND of SAEN and CALWN, so that nothing is added to SAEN in a read. CALWN is high
* through a read, and XNSAEW twice the width of XNSAE keeps SAE's fall close to what it was.
* XPSAEW matches XPSAE because the latch's trip point follows SAE's edge: at 1.5u the
* calibration reads' trip point lay 1.8 mV away from that with a read's edge (ss_cold).
XNSAE    SAE    SAEN   SAE_N  VSS  sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XNSAEW   SAE_N  CALWN  VSS    VSS  sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XPSAE    SAE    SAEN   VDD    VDD  sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ footer 2u and the output gating
XPSAEW   SAE    CALWN  VDD    VDD  sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ the read's SAE edge
XNSBI    SAEB   SAE    VSS    VSS  sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XPSBI    SAEB   SAE    VDD    VDD  sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

* write pulse end, the dummy wordline delayed in writes only
* The delay sits in two long-channel NMOS that pull down the edges of DWL's rise, so that it
* grows at the slow-NMOS corners, where the cell's pass gate writes slowly against its pull-up.
* Their length is the trim: at sf_cold the weak cell of benches/write_weak.sp flips 0.81 ns
* after its wordline rises, DWL rises 0.22 ns after the wordline, and WSTOP takes 0.45 ns more
* to the wordline's fall. Minimum widths elsewhere keep the delay to about 15 fC a write at tt,
* half of what six 0.3u/0.8u stages with a gate capacitor drew for the same delay. The NAND
* adds 0.5 fF to DWL's 12 fF and switches only in writes.
XNWPA    WPN    DWL    WP_M   VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNWPB    WP_M   WEF    VSS    VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPWPA    WPN    DWL    VDD    VDD  sg13_lv_pmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XPWPB    WPN    WEF    VDD    VDD  sg13_lv_pmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XNWP2    WP2    WPN    VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPWP2    WP2    WPN    VDD    VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNWP3    WP3N   WP2    VSS    VSS  sg13_lv_nmos w=0.15u l=0.75u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ pulse trim
XPWP3    WP3N   WP2    VDD    VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNWP4    WP4    WP3N   VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPWP4    WP4    WP3N   VDD    VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNWP5    WP5N   WP4    VSS    VSS  sg13_lv_nmos w=0.15u l=0.75u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ pulse trim
XPWP5    WP5N   WP4    VDD    VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNWP6    WSTOP  WP5N   VSS    VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPWP6    WSTOP  WP5N   VDD    VDD  sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u  $ the STOPB pair

* wordline pulse end, at DWLEN in a read and at WSTOP in a write
XNSTPA   STOPB  DWLEN  STP_M  VSS  sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XNSTPB   STP_M  WEFB   VSS    VSS  sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XNSTPW   STP_M  WSTOP  VSS    VSS  sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XPSTPA   STOPB  DWLEN  VDD    VDD  sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XPSTPB   STOPB  WEFB   STP_P  VDD  sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XPSTPW   STP_P  WSTOP  VDD    VDD  sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

* wordline enable, off in calibration
XNWLEA   WLENN  ACT    WLE_M  VSS  sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XNWLEB   WLE_M  CALB   WLE_K  VSS  sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XNWLEC   WLE_K  STOPB  VSS    VSS  sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XPWLEA   WLENN  ACT    VDD    VDD  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPWLEB   WLENN  CALB   VDD    VDD  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPWLEC   WLENN  STOPB  VDD    VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNWLE    WLEN   WLENN  VSS    VSS  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPWLE    WLEN   WLENN  VDD    VDD  sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ WLEN: four low predecoder NAND3s, 14 fF

* column select enable, off with SAE in a read
* Taken from the dummy row gate, one stage ahead of the dummy wordline, so the mux is
* off as the latch fires and the latch never pulls the selected bitline.
XNRDI    RDB    RDEN   VSS    VSS  sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XPRDI    RDB    RDEN   VDD    VDD  sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XNCSEA   CSELN  ACT    CSE_M  VSS  sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XNCSEB   CSE_M  DRWN   VSS    VSS  sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XNCSEC   CSE_M  RDB    VSS    VSS  sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XPCSEA   CSELN  ACT    VDD    VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPCSEB   CSELN  DRWN   CSE_P  VDD  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPCSEC   CSE_P  RDB    VDD    VDD  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNCSE    CSEL_EN CSELN  VSS    VSS  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPCSE    CSEL_EN CSELN  VDD    VDD  sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u  $ four column NAND3s

* write enable
XNWENA   WENN   ACT    WEN_M  VSS  sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XNWENB   WEN_M  WEF    VSS    VSS  sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XPWENA   WENN   ACT    VDD    VDD  sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XPWENB   WENN   WEF    VDD    VDD  sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XNWEN    WEN    WENN   VSS    VSS  sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XPWEN    WEN    WENN   VDD    VDD  sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* precharge off from CLK rise until the dummy wordline is low
XNPREA   PREN   CLKI   VSS    VSS  sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XNPREB   PREN   DWL    VSS    VSS  sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XPPREA   PRE_M  CLKI   VDD    VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPPREB   PREN   DWL    PRE_M  VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNPRE    PRE_N  PREN   VSS    VSS  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPPRE    PRE_N  PREN   VDD    VDD  sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u  $ five precharge cells, 25 fF, and ten latches

*-------------------------------------------------------------------------------
* Calibration window
*-------------------------------------------------------------------------------
* PRE_N is gated with CAL first, so none of this switches in a read. The window opens once
* PRE_N is up and the precharge is off, and closes about 0.4 ns before CLK falls at ss_cold.
XNCWA    CWN    PRE_N  CW_M   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ CWN falls as PRE_N passes 90 % (ss_cold)
XNCWB    CW_M   CAL    VSS    VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPCWA    CWN    PRE_N  VDD    VDD  sg13_lv_pmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u  $ little load on PRE_N
XPCWB    CWN    CAL    VDD    VDD  sg13_lv_pmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XNCWS    CWS    CWN    VSS    VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ drives the 2u window stack
XPCWS    CWS    CWN    VDD    VDD  sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* end, four slow stages and two inverters
* A weak device drives each stage's slow edge into a MOS gate, and a wide one resets it once
* PRE_N falls. The weak devices keep minimum length: with 0.7u channels the end came 0.4 ns
* later at ss 85 C than at ss_cold. With minimum devices (0.15u) in two stages one mismatch
* sample ended the window 0.2 ns late at ss_cold; 0.45u devices have a third of that variance
* and four stages average it. The inverters square the slow edge.
XNCE1    CWE1   CWN    VSS    VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPCE1    CWE1   CWN    VDD    VDD  sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XCCE1    VSS    CWE1   VSS    VSS  sg13_lv_nmos w=2.2u l=0.8u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u  $ 0.23 ns at ss_cold
XNCE2    CWE2   CWE1   VSS    VSS  sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XPCE2    CWE2   CWE1   VDD    VDD  sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XCCE2    VDD    CWE2   VDD    VDD  sg13_lv_pmos w=1.3u l=0.8u ng=1 as=0.442p ad=0.442p ps=3.28u pd=3.28u  $ 0.26 ns at ss_cold; the four set the window's end
XNCE3    CWE3   CWE2   VSS    VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPCE3    CWE3   CWE2   VDD    VDD  sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XCCE3    VSS    CWE3   VSS    VSS  sg13_lv_nmos w=2.2u l=0.8u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u
XNCE4    CWE4   CWE3   VSS    VSS  sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XPCE4    CWE4   CWE3   VDD    VDD  sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XCCE4    VDD    CWE4   VDD    VDD  sg13_lv_pmos w=1.3u l=0.8u ng=1 as=0.442p ad=0.442p ps=3.28u pd=3.28u
XNCE5    CWE5   CWE4   VSS    VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPCE5    CWE5   CWE4   VDD    VDD  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNCE6    CWE6   CWE5   VSS    VSS  sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XPCE6    CWE6   CWE5   VDD    VDD  sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* window, from the start until the end
XNCWL    CALWN  CWS    CW_L   VSS  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ as the SAEN stack, for the read's SAE edge
XNCWM    CW_L   CWE6   VSS    VSS  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPCWL    CALWN  CWS    VDD    VDD  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPCWM    CALWN  CWE6   VDD    VDD  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ the end edge, into SAE's calibration pair

.ends ctrl
