*-------------------------------------------------------------------------------
* ctrl.sp  Clock phases, dummy wordline and SAE timing
*-------------------------------------------------------------------------------
.subckt ctrl CLK CE WE CAL PRE_N WLEN CSEL_EN WEN SAE VDD VSS

* clock buffer
XNCB     CLKB   CLK    VSS    VSS  sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XPCB     CLKB   CLK    VDD    VDD  sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XNCI     CLKI   CLKB   VSS    VSS  sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XPCI     CLKI   CLKB   VDD    VDD  sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ CLKI: two gates of the PREN NOR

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

* dummy wordline enable, a small copy of the WLEN gate, then the window delay
* DWLEN starts the dummy path and ends the read wordline, so a delay here moves the wordline's
* fall, CSEL_EN's fall and SAE together. The delay is four small inverters at 0.19 um, set for
* about 88 mV at SAE at the weakest corner of the march (sf_cold). It replaced a gate capacitor on DENN,
* which took about 20 fC a cycle and drove the DWLEN inverter with a slow edge.
XNDENA   DENN   ACT    DEN_M  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ as the WLEN NAND3, smaller
XNDENB   DEN_M  VDD    DEN_K  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNDENC   DEN_K  VDD    VSS    VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPDENA   DENN   ACT    VDD    VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNDD1    DEND1  DENN   VSS    VSS  sg13_lv_nmos w=0.3u l=0.19u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPDD1    DEND1  DENN   VDD    VDD  sg13_lv_pmos w=0.3u l=0.19u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNDD2    DEND2  DEND1  VSS    VSS  sg13_lv_nmos w=0.3u l=0.19u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPDD2    DEND2  DEND1  VDD    VDD  sg13_lv_pmos w=0.3u l=0.19u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNDD3    DEND3  DEND2  VSS    VSS  sg13_lv_nmos w=0.3u l=0.19u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPDD3    DEND3  DEND2  VDD    VDD  sg13_lv_pmos w=0.3u l=0.19u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNDD4    DEND4  DEND3  VSS    VSS  sg13_lv_nmos w=0.3u l=0.19u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPDD4    DEND4  DEND3  VDD    VDD  sg13_lv_pmos w=0.3u l=0.19u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNDEN    DWLEN  DEND4  VSS    VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPDEN    DWLEN  DEND4  VDD    VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ the WLEN driver at a quarter

* dummy predecoder, one rowdec predecoder and its inverter at a quarter, with a quarter of its line
XNDPDA   DPDN   DWLEN  DPD_M  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNDPDB   DPD_M  VDD    DPD_K  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNDPDC   DPD_K  VDD    VSS    VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPDPDA   DPDN   DWLEN  VDD    VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNDPD    DPRE   DPDN   VSS    VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPDPD    DPRE   DPDN   VDD    VDD  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XCDP     DPRE   VSS    cparasitic c=1f

* dummy row gate and wordline driver
* The row gate is wider than a quarter because DRWN also drives the CSEL_EN gate, and the
* driver is at half for the SAE and PREN gates on DWL.
XNDRWA   DRWN   DPRE   DRW_M  VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNDRWB   DRW_M  VDD    VSS    VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPDRWA   DRWN   DPRE   VDD    VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNDWL    DWL    DRWN   VSS    VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPDWL    DWL    DRWN   VDD    VDD  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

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

* wordline pulse end, reads only
XNSTPA   STOPB  DWLEN  STP_M  VSS  sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XNSTPB   STP_M  WEFB   VSS    VSS  sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XPSTPA   STOPB  DWLEN  VDD    VDD  sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XPSTPB   STOPB  WEFB   VDD    VDD  sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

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
XNCSE    CSEL_EN CSELN  VSS    VSS  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ the fall, before SAE
XPCSE    CSEL_EN CSELN  VDD    VDD  sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ four column NAND3s, rising long before the wordline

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
