* tupix_clk: Tupix clock block, phases from one delay line, the phase gating and BSE (hand-written)

* inverter; minimum length unless given. Junction areas W * 0.34u, perimeters 2 * (W + 0.34u)
.subckt tupix_clk_inv A Y VDD VSS wn=0.15u wp=0.3u l=0.13u
XMP Y A VDD VDD sg13_lv_pmos w={wp} l={l} ng=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
XMN Y A VSS VSS sg13_lv_nmos w={wn} l={l} ng=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
.ends tupix_clk_inv

* two-input NAND: NMOS doubled against the series stack
.subckt tupix_clk_nand2 A B Y VDD VSS wn=0.3u wp=0.3u
XMPA Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
XMPB Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
XMNA Y A N1 VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
XMNB N1 B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
.ends tupix_clk_nand2

* two-input NOR: PMOS 4x the NMOS against the series stack and the hole mobility
.subckt tupix_clk_nor2 A B Y VDD VSS wn=0.15u wp=0.6u
XMPA N1 A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
XMPB Y B N1 VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
XMNA Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
XMNB Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
.ends tupix_clk_nor2

* three-input NAND (the enables, active low): NMOS stack of three at 0.45u
.subckt tupix_clk_nand3 A B C Y VDD VSS
XMPA Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMPB Y B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMPC Y C VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMNA Y A N1 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u
XMNB N1 B N2 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u
XMNC N2 C VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u
.ends tupix_clk_nand3

* transmission gate, on while EN is high (ENB its complement); minimum devices, logic levels only
.subckt tupix_clk_tgs A Y EN ENB VDD VSS
XMN A EN Y VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
XMP A ENB Y VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
.ends tupix_clk_tgs

.subckt tupix_clk VDD VSS CLK BS BSB HALF MIR RST CKC BSE SWAP SWAPB
+ T1 B1 B1B TA2 BA2 BA2B TU2 BU2 BU2B RS RSB RO ROB TM0 TMV TMVB TM2 BR1 BR1B BR2 P2
* One delay line makes all four phases: CLK (through the bench's 1 kohm with 2 ns edges) and three
* delayed copies AE (e, about 2 ns), AD (d, about 10 ns) and ADE (d + e). phi1 is CLK high, phi2 CLK
* low; an early phase (top plates) starts and ends e before its late one (bottom plates), and each
* phase starts d after the CLK edge that ends the other:
*   phi1e = CLK & AD     phi1 = AE & ADE     phi2e = !CLK & !AD     phi2 = !AE & !ADE
* so the gap (late phase falling to the other early phase rising) is d - e at both edges, and a top
* plate reaches SUM, and leaves it, e before its bottom plate moves (design review R8, D2). Each delay
* is one slow inverter (a long channel charging the next gate in a near-linear ramp) and one minimum
* inverter that squares it: two switching instants a delay, no chain of stages.
* e: L = 4 um, PMOS 3x the NMOS against the hole mobility: about 2 ns at tt, 1 ns at least (clk_early)
XE1 CLK E1 VDD VSS tupix_clk_inv wn=0.15u wp=0.45u l=4u
XE2 E1 AE VDD VSS tupix_clk_inv
* d: L = 6 um into a 4 um square MIM (about 25 fF): about 10 ns at tt, so that the gap d - e stays
* within 5-30 ns at every corner (clk_gap)
XD1 CLK D1 VDD VSS tupix_clk_inv wn=0.15u wp=0.45u l=6u
XCD D1 VSS cap_cmim w=4u l=4u
XD2 D1 AD VDD VSS tupix_clk_inv
XF1 AD F1 VDD VSS tupix_clk_inv wn=0.15u wp=0.45u l=4u
XF2 F1 ADE VDD VSS tupix_clk_inv
* early phases: T1 (phi1e) drives the three top-plate switches to VSS (0.3u, 0.3u, 1u) and its wire
XP1E CLK AD P1EB VDD VSS tupix_clk_nand2
XP1EI P1EB T1 VDD VSS tupix_clk_inv wn=0.3u wp=0.6u
XP2E CLK AD P2E VDD VSS tupix_clk_nor2
XP2EI P2E P2EB VDD VSS tupix_clk_inv
* late phases, 2x minimum: B1B (phi1, active low) drives the bottom plates' PMOS (2u, 1u), the
* comparator's tail switch (2u) and its four reset switches (low: deciding, high: reset); B1 their
* NMOS; P2 and CKC (= !phi2) the comparator's sampling gates, which track VINT in phi2
XP1 AE ADE B1B VDD VSS tupix_clk_nand2 wn=0.6u wp=0.6u
XP1I B1B B1 VDD VSS tupix_clk_inv wn=0.3u wp=0.6u
XP2 AE ADE P2 VDD VSS tupix_clk_nor2 wn=0.3u wp=1.2u
XP2I P2 CKC VDD VSS tupix_clk_inv wn=0.3u wp=0.6u
* CKC, the controller's clock, rises as the late phi2 falls, e into the d - e gap: RST, HALF and MIR
* change 1-3 ns after it, before phi1e rises (clk_ctl_window), so a cycle's kind changes only
* between two cycles. RST and MIR arrive through 1 kohm of wire; one inverter each gives the
* active-low levels that the gates below take (TM0 = !MIR is also Cm's top plate to VSS outside the
* mirror cycle)
* RB drives three gate inputs (minimum); TM0 also drives Cm's 0.3u switch and its line (2x minimum)
XIR RST RB VDD VSS tupix_clk_inv
XIM MIR TM0 VDD VSS tupix_clk_inv wn=0.3u wp=0.6u
* swap drivers: SWAP = HALF (the core's four steering PMOS and the Cu path's half multiplexers)
XOSWB HALF SWAPB VDD VSS tupix_clk_inv wn=0.5u wp=1.0u
XOSW SWAPB SWAP VDD VSS tupix_clk_inv wn=0.5u wp=1.0u
* BSE = BS xor HALF: the comparator's latch gives both BS and BSB, so one transmission gate passes BS
* in the first half and the other BSB in the second (BS changes in phi1 only, where no gated line
* is on); BSE drives the controller's input, one NAND3 and BSEB's inverter
XXT0 BS BSE SWAPB SWAP VDD VSS tupix_clk_tgs
XXT1 BSB BSE SWAP SWAPB VDD VSS tupix_clk_tgs
* BSEB drives one NAND3 input: minimum
XBSEI BSE BSEB VDD VSS tupix_clk_inv
* enables, active low: alpha*Cu transfers when BSE = 0, Cu when BSE = 1, neither in a reset or
* mirror cycle
XENA BSEB RB TM0 ENAB VDD VSS tupix_clk_nand3
XENU BSE RB TM0 ENUB VDD VSS tupix_clk_nand3
* phi1 is shared (T1, B1, B1B): every capacitor samples in phi1; an idle one floats in phi2 with its
* phi1 charge and so carries none. phi2 is gated: TA2 = phi2e & enA, BA2 = phi2 & enA, Cu alike
XGTA2 P2EB ENAB TA2 VDD VSS tupix_clk_nor2
XGBA2 CKC ENAB BA2 VDD VSS tupix_clk_nor2
XGBA2B BA2 BA2B VDD VSS tupix_clk_inv
XGTU2 P2EB ENUB TU2 VDD VSS tupix_clk_nor2
XGBU2 CKC ENUB BU2 VDD VSS tupix_clk_nor2
XGBU2B BU2 BU2B VDD VSS tupix_clk_inv
* reset (start of a conversion): RS = R & phi1e (SUM to VSS and Cint's output plate to VREF1),
* RSB its complement, RO = phi2 | !R (Cint's output plate to VINT): RO opens as R rises in the gap,
* before RS closes, and closes with phi2 after RS has opened
XGRS RB P1EB RS VDD VSS tupix_clk_nor2
XGRSB RS RSB VDD VSS tupix_clk_inv
XGRO P2 RB ROB VDD VSS tupix_clk_nor2
XGROB ROB RO VDD VSS tupix_clk_inv
* mirror cycle (M): TMV = phi1 & M (Cm's top plate to VINT), TM2 = phi2e & M (Cm's and Cr's top
* plates to SUM), BR1 = phi1 | !M (Cr's bottom plate to VREF1), BR2 = phi2 & M (Cr's bottom plate
* to VSS)
XGMV B1B TM0 TMV VDD VSS tupix_clk_nor2
XGMVB TMV TMVB VDD VSS tupix_clk_inv
XGM2 P2EB TM0 TM2 VDD VSS tupix_clk_nor2
XGB1 B1 TM0 BR1B VDD VSS tupix_clk_nor2
XGB1B BR1B BR1 VDD VSS tupix_clk_inv
XGR2 CKC TM0 BR2 VDD VSS tupix_clk_nor2
* estimated wire loads: the phase and control lines run across the block (2-3 fF), the local nets
* between neighbouring gates 0.5-1 fF
XCW1 P1EB VSS cparasitic c=2f
XCW2 P2EB VSS cparasitic c=3f
XCW3 P2E VSS cparasitic c=1f
XCW4 RB VSS cparasitic c=2f
XCW5 ENAB VSS cparasitic c=2f
XCW6 ENUB VSS cparasitic c=2f
XCW7 BSEB VSS cparasitic c=1f
XCW8 E1 VSS cparasitic c=0.5f
XCW9 AE VSS cparasitic c=1f
XCW10 AD VSS cparasitic c=1f
XCW11 F1 VSS cparasitic c=0.5f
XCW12 ADE VSS cparasitic c=1f
XCW13 P2 VSS cparasitic c=2f
.ends tupix_clk
