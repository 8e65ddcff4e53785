* offset_cells_no_core.sp  Cells of the offset bench with the core's children but no core
.subckt sa DL DLB SAE VGL VGR DOUT VDD VSS
.ends sa
.subckt ladder SELL1 SELL0 SELR1 SELR0 VGL VGR VDD VSS
.ends ladder
* .subckt core is named in this comment only
.subckt core_dummy A B
.ends core_dummy
