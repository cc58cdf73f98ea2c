.subckt blk_a VDD VSS OUT
.ends blk_a
