* The cells of bench mp
* blk_b, extracted by the project
* blk_b
.subckt blk_b VDD VSS OUT
R1 VDD OUT 1k
.ends blk_b
* blk_a
.subckt blk_a VDD VSS OUT
.subckt inner A B
.ends inner
.ends blk_a
