.subckt blk_b VDD VSS OUT
.ends blk_b
