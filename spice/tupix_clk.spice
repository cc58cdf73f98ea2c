* tupix_clk: Tupix clock block, phases with early versions, flopped controls and the phase gating (hand-written)

* inverter; minimum length unless given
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

* three-input NOR (the enables): PMOS stack of three at 0.6u
.subckt tupix_clk_nor3 A B C Y VDD VSS
XMPA N1 A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
XMPB N2 B N1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
XMPC Y C N2 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
XMNA Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
XMNB Y B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
XMNC Y C VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
.ends tupix_clk_nor3

* transmission gate, on while EN is high (ENB its complement); minimum devices, logic levels only
.subckt tupix_clk_tgs A Y EN ENB VDD VSS
XMN A EN Y VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
XMP A ENB Y VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
.ends tupix_clk_tgs

.subckt tupix_clk VDD VSS CLK BS HALF MIR RST CK CKC BSE SWAP SWAPB
+ TA1 TA2 BA1 BA1B BA2 BA2B TU1 TU2 BU1 BU1B BU2 BU2B RS RC1 RC1B RO ROB TM0 TMV TMVB TM2 TR1 BR1 BR1B BR2
* clock input: two inverters, 2x minimum (CLK arrives through the bench's 1 kohm with 2 ns edges)
XICK0 CLK C0 VDD VSS tupix_clk_inv wn=0.3u wp=0.6u
XICK1 C0 C1 VDD VSS tupix_clk_inv wn=0.3u wp=0.6u
* non-overlap: each NOR lets its phase rise only after the other late phase has fallen and
* passed the gap chain below (phi1 = CLK high, phi2 = CLK low)
XNP1 C0 FB2 P1I VDD VSS tupix_clk_nor2
XNP2 C1 FB1 P2I VDD VSS tupix_clk_nor2
* early phi1 (P1EB = !phi1e) one inverter on; late phi1 (P1B = !phi1) is the NOR of P1I and its copy
* two L = 1.4u inverters later, so it falls about 1.5 ns after the early one: top plates open first
XE1 P1I P1EB VDD VSS tupix_clk_inv
XD1A P1I D1A VDD VSS tupix_clk_inv l=1.4u
XD1B D1A D1B VDD VSS tupix_clk_inv l=1.4u
XL1 P1I D1B P1B VDD VSS tupix_clk_nor2
* phi2 likewise; P2L = phi2, and CKC, the controller's clock, rises as the late phi2 falls
XE2 P2I P2EB VDD VSS tupix_clk_inv
XD2A P2I D2A VDD VSS tupix_clk_inv l=1.4u
XD2B D2A D2B VDD VSS tupix_clk_inv l=1.4u
XL2 P2I D2B P2B VDD VSS tupix_clk_nor2
XL2P P2B P2L VDD VSS tupix_clk_inv
XCKC P2L CKC VDD VSS tupix_clk_inv wn=0.3u wp=0.6u
* gap chains: late phase through three 0.15u/3u inverters to the other NOR, about 7 ns at tt
* (5-30 ns at every corner is the clk_gap row)
XG1A P1B G1A VDD VSS tupix_clk_inv wn=0.15u wp=0.15u l=3u
XG1B G1A G1B VDD VSS tupix_clk_inv wn=0.15u wp=0.15u l=3u
XG1C G1B FB1 VDD VSS tupix_clk_inv wn=0.15u wp=0.15u l=3u
XG2A P2B G2A VDD VSS tupix_clk_inv wn=0.15u wp=0.15u l=3u
XG2B G2A G2B VDD VSS tupix_clk_inv wn=0.15u wp=0.15u l=3u
XG2C G2B FB2 VDD VSS tupix_clk_inv wn=0.15u wp=0.15u l=3u
* comparator clock: CK rises about 1.8 ns after phi1 (two L = 1.5u inverters), falls with it;
* the last inverter is 0.5u/1u for the comparator's clock gates (about 6 fF)
XK1A P1B K1A VDD VSS tupix_clk_inv l=1.5u
XK1B K1A K1B VDD VSS tupix_clk_inv l=1.5u
XK1 P1B K1B CKG VDD VSS tupix_clk_nor2
XK2 CKG CKN VDD VSS tupix_clk_inv
XK3 CKN CK VDD VSS tupix_clk_inv wn=0.5u wp=1.0u
* RST, HALF and MIR come from the controller, which is clocked by CKC: they change 1-3 ns after
* the late phi2 has fallen, inside the gap (5-30 ns, clk_gap), before phi1e rises, so no phase moves
* at a switching instant and a cycle's kind changes only between two cycles. Two inverters each
* restore the level and give the complement.
XIR0 RST RB VDD VSS tupix_clk_inv
XIR1 RB R VDD VSS tupix_clk_inv
XIH0 HALF HB VDD VSS tupix_clk_inv
XIH1 HB H VDD VSS tupix_clk_inv
XIM0 MIR MB VDD VSS tupix_clk_inv
XIM1 MB M VDD VSS tupix_clk_inv
* swap drivers: SWAP = H (the core's four steering PMOS and the Cu path's half multiplexers)
XOSWB H SWAPB VDD VSS tupix_clk_inv wn=0.5u wp=1.0u
XOSW SWAPB SWAP VDD VSS tupix_clk_inv wn=0.5u wp=1.0u
* BSE = BS xor H: two transmission gates pick BS (H = 0) or its complement (H = 1); two inverters
* restore the level (BSE drives the controller's input and the enables)
XBSN BS BSN VDD VSS tupix_clk_inv
XXT0 BS XM HB H VDD VSS tupix_clk_tgs
XXT1 BSN XM H HB VDD VSS tupix_clk_tgs
XXI0 XM BSEB VDD VSS tupix_clk_inv
XXI1 BSEB BSE VDD VSS tupix_clk_inv wn=0.3u wp=0.6u
* enables: alpha*Cu transfers when BSE = 0, Cu when BSE = 1, neither in a reset or mirror cycle
XENA BSE R M ENA VDD VSS tupix_clk_nor3
XENU BSEB R M ENU VDD VSS tupix_clk_nor3
XENAB ENA ENAB VDD VSS tupix_clk_inv
XENUB ENU ENUB VDD VSS tupix_clk_inv
* alpha*Cu: TA1 = phi1e | !enA, TA2 = phi2e & enA (top plate); BA1 = phi1 | !enA, BA2 = phi2 & enA
* (bottom plate, VBEA then VBEB in both halves; the swap turns dVBE's sign); an idle cap keeps its
* phi1 connection, so it carries no charge
XGTA1 P1EB ENA TA1 VDD VSS tupix_clk_nand2
XGTA2 P2EB ENAB TA2 VDD VSS tupix_clk_nor2
XGA1 P1B ENA BA1 VDD VSS tupix_clk_nand2
XGA1B BA1 BA1B VDD VSS tupix_clk_inv
XGA2 P2B ENAB BA2 VDD VSS tupix_clk_nor2
XGA2B BA2 BA2B VDD VSS tupix_clk_inv
* Cu likewise; its bottom plate meets the half multiplexers of tupix_sc (VBEA then VSS in the first
* half, VSS then VBEB in the second: the reversed order)
XGTU1 P1EB ENU TU1 VDD VSS tupix_clk_nand2
XGTU2 P2EB ENUB TU2 VDD VSS tupix_clk_nor2
XGU1 P1B ENU BU1 VDD VSS tupix_clk_nand2
XGU1B BU1 BU1B VDD VSS tupix_clk_inv
XGU2 P2B ENUB BU2 VDD VSS tupix_clk_nor2
XGU2B BU2 BU2B VDD VSS tupix_clk_inv
* reset (start of a conversion): RS = R & phi1e (SUM to VSS), RC1 = R & phi1 (Cint's output plate
* to VREF1), RO = phi2 | !R (Cint's output plate to VINT)
XGRS RB P1EB RS VDD VSS tupix_clk_nor2
XGRC1 RB P1B RC1 VDD VSS tupix_clk_nor2
XORC1 RC1 RC1B VDD VSS tupix_clk_inv
XGRO P2B R RO VDD VSS tupix_clk_nand2
XORO RO ROB VDD VSS tupix_clk_inv
* mirror cycle (M): TM0 = !M (Cm's top plate to VSS outside it), TMV = phi1 & M (Cm's top plate to
* VINT), BR1 = phi1 | !M (Cr's bottom plate to VREF1), TR1 = phi1e | !M (Cr's top plate to VSS),
* TM2 = phi2e & M (Cm's and Cr's top plates to SUM), BR2 = phi2 & M (Cr's bottom plate to VSS)
XCM0 M TM0 VDD VSS tupix_clk_inv
XGMV P1B MB TMV VDD VSS tupix_clk_nor2
XGMVB TMV TMVB VDD VSS tupix_clk_inv
XGB1 P1B M BR1 VDD VSS tupix_clk_nand2
XGB1B BR1 BR1B VDD VSS tupix_clk_inv
XGR1 P1EB M TR1 VDD VSS tupix_clk_nand2
XGM2 P2EB MB TM2 VDD VSS tupix_clk_nor2
XGR2 P2B MB BR2 VDD VSS tupix_clk_nor2
* estimated wire loads: the phase and control lines run across the block (2-3 fF), the local
* nets between neighbouring gates 0.5-1 fF
XCW1 P1EB VSS cparasitic c=3f
XCW2 P1B VSS cparasitic c=3f
XCW3 P2EB VSS cparasitic c=3f
XCW4 P2B VSS cparasitic c=3f
XCW5 H VSS cparasitic c=2f
XCW6 HB VSS cparasitic c=2f
XCW7 R VSS cparasitic c=2f
XCW8 RB VSS cparasitic c=2f
XCW9 ENA VSS cparasitic c=2f
XCW10 ENU VSS cparasitic c=2f
XCW11 M VSS cparasitic c=2f
XCW12 MB VSS cparasitic c=2f
XCW13 ENAB VSS cparasitic c=2f
XCW14 ENUB VSS cparasitic c=2f
XCW15 BSEB VSS cparasitic c=2f
XCW16 P2L VSS cparasitic c=1f
XCW19 C0 VSS cparasitic c=1f
XCW20 C1 VSS cparasitic c=1f
XCW21 P1I VSS cparasitic c=1f
XCW22 P2I VSS cparasitic c=1f
XCW23 FB1 VSS cparasitic c=1f
XCW24 FB2 VSS cparasitic c=1f
XCW25 D1A VSS cparasitic c=0.5f
XCW26 D1B VSS cparasitic c=0.5f
XCW27 D2A VSS cparasitic c=0.5f
XCW28 D2B VSS cparasitic c=0.5f
XCW29 G1A VSS cparasitic c=0.5f
XCW30 G1B VSS cparasitic c=0.5f
XCW31 G2A VSS cparasitic c=0.5f
XCW32 G2B VSS cparasitic c=0.5f
XCW33 K1A VSS cparasitic c=0.5f
XCW34 K1B VSS cparasitic c=0.5f
XCW35 CKG VSS cparasitic c=0.5f
XCW36 CKN VSS cparasitic c=0.5f
XCW37 BSN VSS cparasitic c=0.5f
XCW38 XM VSS cparasitic c=1f
.ends tupix_clk
