* a small extraction in the form Magic writes for tupix_core (test input, written for the tests)
.subckt tupix_core VDD VSS VBP SWAP SWAPB VBEA VBEB
X0 ni VBP VDD VDD sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=4u pre_layout=0
X1 VDD VDD VDD VDD sg13_lv_pmos ad=1.36p pd=8.68u as=0 ps=0 w=4u l=4u pre_layout=0
X2 VSS VSS VSS VSS npn13g2 nx=1
X3 VBEA VBEA VSS VSS npn13g2 nx=1
X4 VBEB VBEB VSS VSS npn13g2 nx=1
Cw0 SWAP SWAPB 1.1699e-15
.ends tupix_core
