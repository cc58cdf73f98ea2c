* tupix_afe: the Tupix analog front end, the six leaf blocks wired (hand-written)

.subckt tupix_afe VDD VSS CLK CKC INT_RST HALF MIR BSE VBEA VBEB VINT
* the leaf cells are not included here: a bench includes them (signoff from [library] cells); MIR
* replaces the first landing's XCH (both ranges are chopped through one mirrored half boundary); CKC
* (the end of each cycle) clocks tupix_ctrl; VBEA, VBEB and VINT are brought out for benches
* bias: PTAT reference current, cascode gate biases, reference ladder (VREF2 is not used here)
Xbias VDD VSS VBP VBN VBPC VBNC VREF1 VREF2 tupix_bias
* front end: 1:8 mirror, steering switches, QA and QB
Xcore VDD VSS VBP SWAP SWAPB VBEA VBEB tupix_core
* switched-capacitor network with the mirror capacitors
Xsc VDD VSS VBEA VBEB SUM VINT VREF1
+ T1 B1 B1B TA2 BA2 BA2B TU2 BU2 BU2B SWAP SWAPB RS RSB RO ROB
+ TM0 TMV TMVB TM2 BR1 BR1B BR2 tupix_sc
* integrator OTA: INP on VSS, so the top-plate reference is the ground itself (design review R2)
Xota VDD VSS VSS SUM VINT VBP VBN VBPC VBNC tupix_ota
* comparator: BS = 1 when VINT < VREF1; it decides while B1B (the late phi1, active low) is low and
* tracks its inputs in the late phi2 (P2, and CKC as its complement)
Xcmp VDD VSS VREF1 VINT B1B P2 CKC BS BSB tupix_cmp
* clocks: phases from one delay line, BSE = BS xor HALF, phase gating, swap drivers
Xclk VDD VSS CLK BS BSB HALF MIR INT_RST CKC BSE SWAP SWAPB
+ T1 B1 B1B TA2 BA2 BA2B TU2 BU2 BU2B RS RSB RO ROB
+ TM0 TMV TMVB TM2 BR1 BR1B BR2 P2 tupix_clk

* estimated wire loads of the nets between blocks (about 0.1 fF/um of Metal2 plus the far end's
* via stack): bias lines run to the core, the OTA and the comparator (about 150 um); the HBT nodes
* from the core to the SC array (about 80 um); the phase lines from the clock block along the
* switch row (about 50 um each); VINT, SUM, VREF1 and the comparator's lines are local (20-40 um)
XCwVBP VBP VSS cparasitic c=15f
XCwVBN VBN VSS cparasitic c=15f
XCwVBPC VBPC VSS cparasitic c=10f
XCwVBNC VBNC VSS cparasitic c=10f
XCwVBEA VBEA VSS cparasitic c=8f
XCwVBEB VBEB VSS cparasitic c=8f
XCwSWAP SWAP VSS cparasitic c=12f
XCwSWAPB SWAPB VSS cparasitic c=12f
XCwVR1 VREF1 VSS cparasitic c=5f
XCwSUM SUM VSS cparasitic c=3f
XCwVINT VINT VSS cparasitic c=4f
XCwBS BS VSS cparasitic c=3f
XCwBSB BSB VSS cparasitic c=2f
XCwBSE BSE VSS cparasitic c=3f
XCwCKC CKC VSS cparasitic c=5f
XCwP2 P2 VSS cparasitic c=3f
* the shared phi1 lines run along both capacitors' switches, Cr's and the comparator's (about 80 um)
XCwT1 T1 VSS cparasitic c=8f
XCwB1 B1 VSS cparasitic c=8f
XCwB1B B1B VSS cparasitic c=8f
XCwTA2 TA2 VSS cparasitic c=5f
XCwBA2 BA2 VSS cparasitic c=5f
XCwBA2B BA2B VSS cparasitic c=5f
XCwTU2 TU2 VSS cparasitic c=5f
XCwBU2 BU2 VSS cparasitic c=5f
XCwBU2B BU2B VSS cparasitic c=5f
XCwRS RS VSS cparasitic c=5f
XCwRSB RSB VSS cparasitic c=5f
XCwRO RO VSS cparasitic c=5f
XCwROB ROB VSS cparasitic c=5f
XCwTM0 TM0 VSS cparasitic c=5f
XCwTMV TMV VSS cparasitic c=5f
XCwTMVB TMVB VSS cparasitic c=5f
XCwTM2 TM2 VSS cparasitic c=5f
XCwBR1 BR1 VSS cparasitic c=5f
XCwBR1B BR1B VSS cparasitic c=5f
XCwBR2 BR2 VSS cparasitic c=5f
.ends tupix_afe
