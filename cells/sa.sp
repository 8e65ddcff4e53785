*-------------------------------------------------------------------------------
* sa.sp  Latch sense amplifier with gate-biased pass devices
*-------------------------------------------------------------------------------
.subckt sa DL DLB SAE PRE_N VGL VGR DOUT VDD VSS

* pass devices, gates from the ladder
* They stay on and feed the latch from the data lines, so raising VGL or VGR weakens that
* side. W 1.0u L 0.2u: a 10 mV gate step moves the trip point by about 2 mV at ss_cold.
XMPL OUTL VGL PL VDD sg13_lv_pmos w=1.0u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 0.2 um2: pair sigma 6.9 mV
XMPR OUTR VGR PR VDD sg13_lv_pmos w=1.0u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* losing side cut, once its reset or set has fired
* The pass gates keep their trim through the whole decision. Only the exclusive RST or SET
* opens the loser's series device, so the latch stops draining that data line.
* The cut sits on the data-line side of the pass device, so its source stays near VDD and it
* keeps the full gate drive. Between the pass device and the latch node its source followed
* the falling node, and it kept only 48 % of the VC step at 2u and 68 % at 8u. Here 2u keeps
* 85 % and 4u 98 % (block bench sa.sp, schematic, ss_cold, drawn-core load).
* 4u x 0.13u: 3.0 mV of threshold sigma each. A 10 mV step on one cut gate moves the trip
* point by 0.09 mV in the same bench, so the pair adds about 0.04 mV of offset sigma.
XMCL PL RST DL VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMCR PR SET DLB VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* latch
* NMOS 2.4u x 0.35u and PMOS 1.2u x 0.3u. Each latch node carried about 22 fF of drawn wiring on
* the first drawing, where the first drawn latch (NMOS 1.2u, PMOS 0.6u) took 1.3 ns from SAE to NR
* at ss_cold for an input 2 mV past its trip point, against 0.8 ns at these sizes. The compact core
* gave 28 fF, 12.2 fF of it between the two nodes (make pairs on commit 7b7ecab, extracted). The
* redrawn latch gives 18.2 fF, 1.2 fF of it between the nodes, and the nodes match within 0.5 %
* (make pairs, extracted, on the drawing of commit 02200ba). The PMOS pair lifts the winning node
* out of the common-mode dip.
XMN1 OUTL OUTR TAIL VSS sg13_lv_nmos w=2.4u l=0.35u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMN2 OUTR OUTL TAIL VSS sg13_lv_nmos w=2.4u l=0.35u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMP1 OUTL OUTR VDD  VDD sg13_lv_pmos w=1.2u l=0.3u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMP2 OUTR OUTL VDD  VDD sg13_lv_pmos w=1.2u l=0.3u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* latch node precharge with the data lines
* Without it the losing node recovered only through its pass device and data line, and at
* ss_cold it was still 19 mV below the other at the next SAE, so every read leaned towards the
* last decision. It follows PRE_N rather than SAE: the pass devices stay on, so a latch node held
* at VDD through the bitline development holds the data lines too (42 mV at SAE against 60 mV in
* the core bench at ss_cold). A small device, because the node has the whole precharge phase.
XMPRL OUTL PRE_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPRR OUTR PRE_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* footer
* 2.0u: regeneration time constant 32 ps at tt and 38 ps at ss_cold with the first latch on the
* schematic
XMNF TAIL SAE VSS VSS sg13_lv_nmos w=2.0u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* latch node buffers
* They keep the output stage off the latch nodes. Its own state otherwise loads OUTL and
* OUTR unequally after each decision and shifted the next trip point by more than 1 mV.
* N 1.2u P 1.8u: the threshold sits under the common-mode dip of both nodes (0.6 V at tt, the
* losing buffer's output peaks at 0.22 V at ff_hot), and high enough that NR does not wait for
* the slow tail of the falling node.
XMNBL NL OUTL VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMPBL NL OUTL VDD VDD sg13_lv_pmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
XMNBR NR OUTR VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMPBR NR OUTR VDD VDD sg13_lv_pmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u

* set and reset, only while SAE is high, each blocked by the other
* Cross-coupled NAND3s: the first to fall holds the other high, so a balanced latch whose
* node buffers both switch still sets only one side.
* With NL and NR both high the pair is two inverters, and it can rest for several hundred ps
* where SETN equals RSTN. That point must lie above VDD/2. The cross-coupled PMOS 6.4u against
* the stack 3.2u, 1.6u, 3.2u puts it 19 mV above at ss_cold, 54 mV at tt and 21 mV at fs_hot
* (DC on the schematic gate). A 0.6u PMOS on a 1.6u stack put it 34 mV below at ss_cold and
* 92 mV below at fs_hot, and in the block bench sa.sp SETN and RSTN were both below VDD/2 for
* 0.22 ns near balance at ss_cold. The narrow middle device sets the switching point, and the
* wide outer ones carry SETN's and RSTN's drawn wiring and the cross-coupled gates. The block bench
* assumed 9 fF of wiring on each. The compact core gave 24 and 22 fF (make pairs on commit 7b7ecab,
* extracted), and the redrawn core gives 22.7 and 20.2 fF, 3.6 fF of it between the two (make
* pairs, extracted, on the drawing of commit 02200ba).
* The third input costs about 0.1 ns from SAE to DOUT against the former NAND2s (0.60 against
* 0.49 ns on a 100 mV read at ss_cold, block bench sa.sp, schematic).
XMNS1 SETN NR   SETM VSS sg13_lv_nmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u
XMNS2 SETM RSTN SETK VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMNS3 SETK SAE  VSS  VSS sg13_lv_nmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u
XMPS1 SETN NR   VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPS2 SETN SAE  VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPS3 SETN RSTN VDD  VDD sg13_lv_pmos w=6.4u l=0.13u ng=1 as=2.176p ad=2.176p ps=13.48u pd=13.48u
XMNT1 RSTN NL   RSTM VSS sg13_lv_nmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u
XMNT2 RSTM SETN RSTK VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMNT3 RSTK SAE  VSS  VSS sg13_lv_nmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u
XMPT1 RSTN NL   VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPT2 RSTN SAE  VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPT3 RSTN SETN VDD  VDD sg13_lv_pmos w=6.4u l=0.13u ng=1 as=2.176p ad=2.176p ps=13.48u pd=13.48u

* set and reset inverters, for the output driver and the losing side's cut
* RST drives the DOUT pull-down and a cut gate. At P 1.2u DOUT fell 0.64 ns after SAE on a
* 100 mV read at ss_cold, at 2.4u 0.60 ns. SET drives only its cut gate and stays at 1.2u,
* because at 2.4u its load on SETN delayed DOUT's rise by 14 ps (block bench sa.sp, schematic).
XMNSI SET SETN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPSI SET SETN VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNRI RST RSTN VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMPRI RST RSTN VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u

* output SR latch, NAND pair, holds while SETN and RSTN are high
* Sized when Q and QB each carried about 17 fF of drawn wiring across the mirrored halves (8.7 and
* 11.6 fF on the redrawn core, make pairs, extracted, on the drawing of commit 02200ba): NMOS
* stacks 1.6u and the set-side PMOS 1.2u; the feedback PMOS only holds the state and stays at 0.6u.
XMNQ1 Q   SETN QM  VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMNQ2 QM  QB   VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMPQ1 Q   SETN VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMPQ2 Q   QB   VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNB1 QB  RSTN QBM VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMNB2 QBM Q    VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMPB1 QB  RSTN VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMPB2 QB  Q    VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* output driver
* SETN pulls DOUT up and RST pulls it down while SAE is high, one stage after the set or reset
* gate. Through the SR latch alone DOUT rose three stages after SETN, 0.6 ns after NR at ss_cold. The
* inverter from QB only holds DOUT once SAE falls, and is small so that it barely fights the two.
XMPOS DOUT SETN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ DOUT pin, a register input and about 10 fF of drawn wiring
XMNOR DOUT RST VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNO DOUT QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPO DOUT QB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

.ends sa
