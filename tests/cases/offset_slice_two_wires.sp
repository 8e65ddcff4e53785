* offset_slice_two_wires.sp  Slice with two DL wire loads
.subckt slice DL DLB VDD VSS
XCDL  DL  VSS cparasitic c=2f
XCDLB DLB VSS cparasitic c=3f
xcdl  DL  VSS cparasitic c=5f
.ends slice
