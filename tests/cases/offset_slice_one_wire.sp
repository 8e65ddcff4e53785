* offset_slice_one_wire.sp  Slice with its DLB wire load missing
.subckt slice DL DLB VDD VSS
XCDL  DL  VSS cparasitic c=2f
.ends slice
