* tupix_afe: the Tupix analog front end, the six leaf blocks wired (hand-written).
*
* Ports: VDD VSS CLK INT_RST HALF XCH BSE VBEA VBEB VINT
*   CLK      1 MHz bench clock (rising edge starts phi1 and the comparator's decision)
*   INT_RST  integrator reset from tupix_ctrl (high for whole cycles; the controller is clocked on
*            the falling CLK edge, and tupix_clk takes it through a rising-edge flip-flop, so it acts
*            from the next CLK rise, in the non-overlap gap before phi1)
*   HALF     second half of a precise conversion (swap, reversed Cu order, inverted comparator sense);
*            timed as INT_RST
*   XCH      fast range, its last 128 cycles: the HBT currents swap and both paths sample the
*            other HBT node, with the signal's sign kept (a port added to the plan's list so that
*            the fast range cancels the HBT groups' mismatch too); timed as INT_RST
*   BSE      the bit used (BS xor HALF), to tupix_ctrl, which samples it at the falling CLK edge
*   VBEA VBEB VINT brought out for benches (probe only)
*
* The leaf cells are not included here: a bench includes them (signoff supplies them from
* [library] cells; the Makefile's decks include spice/*.spice).
*
* Phase signals from tupix_clk to tupix_sc (all rail to rail; a "B" suffix is the complement
* that the PMOS of a transmission gate needs). RST and HALF below are tupix_clk's flip-flopped
* copies of INT_RST and HALF. phi1 = CLK high, phi2 = CLK low, non-overlapping;
* phi1e / phi2e fall 1-2 ns before phi1 / phi2 (top plates open before bottom plates).
*   enA = !BSE & !RST      alpha*Cu transfers (VINT falls in the first half)
*   enU =  BSE & !RST      Cu transfers (VINT rises in the first half)
*   TA1 = phi1e | !enA     alpha*Cu top plate to VSS          TA2 = phi2e & enA   top plate to SUM
*   A1  = phi1  | !enA     alpha*Cu bottom plate at its sampling node, A2 = phi2 & enA at its other
*   BA1 = A1 & !XCH | A2 & XCH   bottom plate to VBEA   BA2 = A2 & !XCH | A1 & XCH   to VBEB
*   TU1 = phi1e | !enU     Cu top plate to VSS                TU2 = phi2e & enU   top plate to SUM
*   BU1 = phi1  | !enU,  BU2 = phi2 & enU
*   BUA = BU1 & !HALF & !XCH   Cu bottom plate to VBEA   (first half, phi1)
*   BUS = BU1 & HALF | BU2 & !HALF    Cu bottom plate to VSS (second half phi1, first half phi2)
*   BUB = BU2 & HALF | BU1 & XCH   Cu bottom plate to VBEB (second half phi2; XCH phi1)
*   RS  = RST & phi1e      reset: SUM to VSS
*   RC1 = RST & phi1 & !HALF   reset: Cint's output plate (CI) to VREF1
*   RC2 = RST & phi1 &  HALF   reset: CI to VREF2
*   RO  = phi2 | !RST      CI to VINT (the OTA output); open while a reset phase may be on
* Reset: in phi1 of a reset cycle SUM is held at VSS and CI at VREFx while the OTA output is
* disconnected; in phi2 the OTA closes its loop through Cint and keeps the charge that the reset
* left on SUM, so VINT = VREFx + Vos*(1 + Csum/Cint): about 1 mV from VREFx, whatever the OTA
* does while disconnected, and the ladder sees only Cint's charge, not the OTA.
* Comparator: BS = 1 when VINT < VREF1 (INP = VREF1, INN = VINT), decided at CK's rising edge.

.subckt tupix_afe VDD VSS CLK INT_RST HALF XCH BSE VBEA VBEB VINT
* bias: PTAT reference current, cascode gate biases, reference ladder
Xbias VDD VSS VBP VBN VBPC VBNC VREF1 VREF2 tupix_bias
* front end: 1:8 mirror, steering switches, QA and QB
Xcore VDD VSS VBP SWAP SWAPB VBEA VBEB tupix_core
* switched-capacitor network
Xsc VDD VSS VBEA VBEB SUM VINT VREF1 VREF2
+ TA1 TA2 BA1 BA1B BA2 BA2B TU1 TU2 BUA BUAB BUS BUB BUBB RS RC1 RC1B RC2 RC2B RO ROB tupix_sc
* integrator OTA: INP on VSS, so the top-plate reference is the ground itself (design review R2)
Xota VDD VSS VSS SUM VINT VBP VBN VBPC VBNC tupix_ota
* comparator: BS = 1 when VINT < VREF1
Xcmp VDD VSS VREF1 VINT CK BS BSB tupix_cmp
* clocks, phase gating, BSE = BS xor HALF, swap drivers
Xclk VDD VSS CLK BS HALF XCH INT_RST CK BSE SWAP SWAPB
+ TA1 TA2 BA1 BA1B BA2 BA2B TU1 TU2 BUA BUAB BUS BUB BUBB RS RC1 RC1B RC2 RC2B RO ROB tupix_clk
.ends tupix_afe
