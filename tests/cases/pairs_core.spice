* pairs_core.spice  Wiring figures of a core cut down to the nets they read
* Known answers: wiring 140.67 fF, xsa_outl 7 fF, xsa_outr 6 fF, xmux_sel1 12 fF, PRE_N 10.3 fF,
* BL1 4.7 fF, worst bitline coupling BL1 to xmux_sel1 0.7 fF, DL less DLB to xmux_sel3 +0.05 fF,
* vgl to switching nets 1.15 fF (most DL 0.5 fF), vgr to switching nets 1.2 fF (most SAE 0.7 fF),
* vgl to vgr 0.6 fF.
.subckt core BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 DL DLB PRE_N VDD VSS
Cw0  xsa_outl VSS 5f
Cw1  xsa_outr VSS 4e-15
Cw2  xsa_outl xsa_outr 2fF
Cw3  xmux_sel0 VSS 3f
Cw4  xmux_sel1 VSS 11.3f
Cw5  xmux_sel2 VSS 1f
Cw6  xmux_sel3 VSS 0.45f
Cw7  xmux_sel_n0 VSS 2f
Cw8  xmux_sel_n1 VSS 2f
Cw9  xmux_sel_n2 VSS 1.8f
Cw10 xmux_sel_n3 VSS 0.002p
Cw11 PRE_N VSS 10f
Cw12 PRE_N BL2 0.3f
Cw13 BL0 VSS 4f
Cw14 BL1 VSS 4f
Cw15 BL2 VSS 4f
Cw16 BL3 VSS 4f
Cw17 BLB0 VSS 4f
Cw18 BLB1 VSS 4f
Cw19 BLB2 VSS 4f
Cw20 BLB3 VSS 4f
Cw21 BL1 xmux_sel1 0.7f
Cw22 BLB2 xmux_sel_n2 0.2f
Cw23 DL VSS 10f
Cw24 DLB VSS 10f
Cw25 DL xmux_sel3 0.30f
Cw26 DLB xmux_sel3 0.25f
Cw27 DL xsa_pl 1.0f
Cw28 DLB xsa_pr 1.02f
Cw29 DL vgl 0.5f
Cw30 DLB vgl 0.1f
Cw31 BL0 VDD 0.9f
Cw32 xsa_nl VSS 3f
Cw33 xsa_nr VSS 3f
Cw34 vgl VSS 10f
Cw35 vgr VSS 10f
Cw36 vgl vgr 0.6f
Cw37 vgl xsa_rst 0.3f
Cw38 vgl SAE 0.25f
Cw39 vgl xlad_vf 2f
Cw40 vgr xsa_set 0.5f
Cw41 vgr SAE 0.7f
Cw42 vgr xlad_vc 1.5f
Cw43 vgl VDD 1f
Cw44 xsa_rstn VSS 2f
Cw45 xsa_setn VSS 2f
Cw46 xsa_qb VSS 1f
Cw47 xsa_q VSS 1f
.ends core
