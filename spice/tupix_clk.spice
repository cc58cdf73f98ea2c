* tupix_clk: non-overlapping phases with early versions, comparator clock, the controller's
* RST, HALF and XCH taken through flip-flops, BSE = BS xor HALF, phase gating and swap drivers
* (hand-written, transistor gates only).
*
* Ports: VDD VSS CLK BS HALF XCH RST | CK BSE SWAP SWAPB
*        TA1 TA2 BA1 BA1B BA2 BA2B TU1 TU2 BUA BUAB BUS BUB BUBB RS RC1 RC1B RC2 RC2B RO ROB
*   XCH (added to the plan's port list): the fast range's second 128 cycles, in which the HBT
*   currents swap and the alpha*Cu and Cu paths sample the other HBT node, with the signal's
*   sign kept, so the two HBT groups' mismatch cancels to first order without chopping.
*
* Phases. phi1 = CLK high, phi2 = CLK low. Cross-coupled NOR pair (XNP1, XNP2): each phase
* starts only after the other (late) phase has come down through a chain of three long-L
* inverters (XG1*, XG2*): the gap. The early phase falls with the NOR's output (P1EB =
* !phi1e one inverter on); the late phase is the OR of the NOR output and its copy two L = 1.4u
* inverters later (P1B = !phi1 from a NOR), so both rise together and phi1e falls about 1.5 ns
* before phi1: top plates open before bottom plates at both phase ends.
*
* RST, HALF, XCH change a few ns after CLK falls (the controller takes the falling edge). Each
* passes two of the block's own inverters into a static master-slave flip-flop clocked by the end
* of the late phi2 (P2B rising): the new value appears about 0.5 ns after phi2 has fallen, inside
* the gap, before phi1e rises, so no phase moves at a switching instant and a cycle's kind changes
* only between two cycles. The flip-flops have no reset: the controller holds RST high while idle,
* and every cycle clocks them.
*
* BSE = BS xor H: four NANDs. BS moves only 10-30 ns after CK rises (inside phi1), H only in the
* gap. enA = !(BSE | R), enU = !(!BSE | R). Gating (phi1e, phi1, phi2e, phi2; R, H, X flopped):
*   TA1 = phi1e | !enA = NAND(P1EB, enA)        TA2 = phi2e & enA = NOR(P2EB, !enA)
*   A1  = phi1 | !enA  = NAND(P1B, enA)         A2  = phi2 & enA  = NOR(P2B, !enA)
*   BA1 = A1 & !X | A2 & X                      BA2 = A2 & !X | A1 & X        (NAND-NAND)
*   TU1, TU2, U1, U2 likewise with enU
*   BUA = U1 & !H & !X    BUB = U2 & H | U1 & X    BUS = U1 & H | U2 & !H
*   RS = R & phi1e    RC1 = R & phi1 & !H    RC2 = R & phi1 & H    RO = phi2 | !R
*   SWAP = H | X
* Glitch-free against BSE by construction: while phi1 and phi1e are high and phi2, phi2e low,
* every gate that BSE reaches through enA/enU has a phase input that holds its output (the NANDs
* on P1EB/P1B see 0, the NORs on P2EB/P2B see 1), and the muxes then see A1 = U1 = 1, A2 = U2 = 0.
* An output X with a complement XB: the gate makes XB (= !X) and one inverter makes X, so the two
* gates of a transmission gate switch about one inverter delay apart (tens of ps).
* Loads: each output drives 1-10 switch gates of tupix_sc (0.3u to 2u) and some wire: minimum
* gates suffice for edges well under 1 ns. CK drives the comparator's clock gates (about 6 fF)
* through two inverters; SWAP/SWAPB drive the core's four steering PMOS through 0.5u/1u inverters.

* ---------------- gates (minimum length unless given) ----------------
.subckt tupix_clk_inv A Y VDD VSS wn=0.15u wp=0.3u l=0.13u
XMP Y A VDD VDD sg13_lv_pmos w={wp} l={l} ng=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
XMN Y A VSS VSS sg13_lv_nmos w={wn} l={l} ng=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
.ends tupix_clk_inv

.subckt tupix_clk_nand2 A B Y VDD VSS wn=0.3u wp=0.3u
XMPA Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
XMPB Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
XMNA Y A N1 VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
XMNB N1 B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
.ends tupix_clk_nand2

.subckt tupix_clk_nor2 A B Y VDD VSS wn=0.15u wp=0.6u
XMPA N1 A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
XMPB Y B N1 VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
XMNA Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
XMNB Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
.ends tupix_clk_nor2

.subckt tupix_clk_nor3 A B C Y VDD VSS
XMPA N1 A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
XMPB N2 B N1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
XMPC Y C N2 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
XMNA Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
XMNB Y B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
XMNC Y C VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
.ends tupix_clk_nor3

* transmission gate, on while EN is high (ENB its complement)
.subckt tupix_clk_tgs A Y EN ENB VDD VSS
XMN A EN Y VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
XMP A ENB Y VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
.ends tupix_clk_tgs

* static master-slave D flip-flop, takes D at the rising edge of C (CB = !C): Q = D, QB = !D
.subckt tupix_clk_dff D C CB Q QB VDD VSS
XT1 D M CB C VDD VSS tupix_clk_tgs
XI1 M MB VDD VSS tupix_clk_inv
XI2 MB MF VDD VSS tupix_clk_inv l=0.3u
XT2 MF M C CB VDD VSS tupix_clk_tgs
XT3 MB S C CB VDD VSS tupix_clk_tgs
XI3 S Q VDD VSS tupix_clk_inv
XI4 Q QB VDD VSS tupix_clk_inv
XT4 QB S CB C VDD VSS tupix_clk_tgs
.ends tupix_clk_dff

* ---------------------------------- the block ----------------------------------
.subckt tupix_clk VDD VSS CLK BS HALF XCH RST CK BSE SWAP SWAPB
+ TA1 TA2 BA1 BA1B BA2 BA2B TU1 TU2 BUA BUAB BUS BUB BUBB RS RC1 RC1B RC2 RC2B RO ROB
* ---- clock input: two inverters (CLK arrives through the bench's 1 kohm, 2 ns edges) ----
XICK0 CLK C0 VDD VSS tupix_clk_inv wn=0.3u wp=0.6u
XICK1 C0 C1 VDD VSS tupix_clk_inv wn=0.3u wp=0.6u
* ---- non-overlap core ----
XNP1 C0 FB2 P1I VDD VSS tupix_clk_nor2
XNP2 C1 FB1 P2I VDD VSS tupix_clk_nor2
* phi1: early P1EB = !phi1e; late P1B = !(P1I | P1I two L = 1.4u inverters later) (lead ~1.5 ns)
XE1 P1I P1EB VDD VSS tupix_clk_inv
XD1A P1I D1A VDD VSS tupix_clk_inv l=1.4u
XD1B D1A D1B VDD VSS tupix_clk_inv l=1.4u
XL1 P1I D1B P1B VDD VSS tupix_clk_nor2
* phi2 likewise
XE2 P2I P2EB VDD VSS tupix_clk_inv
XD2A P2I D2A VDD VSS tupix_clk_inv l=1.4u
XD2B D2A D2B VDD VSS tupix_clk_inv l=1.4u
XL2 P2I D2B P2B VDD VSS tupix_clk_nor2
XL2P P2B P2L VDD VSS tupix_clk_inv
* gap chains: late phase -> three L = 3u inverters -> the other NOR (about 10 ns at tt)
XG1A P1B G1A VDD VSS tupix_clk_inv wn=0.15u wp=0.15u l=3u
XG1B G1A G1B VDD VSS tupix_clk_inv wn=0.15u wp=0.15u l=3u
XG1C G1B FB1 VDD VSS tupix_clk_inv wn=0.15u wp=0.15u l=3u
XG2A P2B G2A VDD VSS tupix_clk_inv wn=0.15u wp=0.15u l=3u
XG2B G2A G2B VDD VSS tupix_clk_inv wn=0.15u wp=0.15u l=3u
XG2C G2B FB2 VDD VSS tupix_clk_inv wn=0.15u wp=0.15u l=3u
* ---- comparator clock: CK = phi1 & (phi1 two L = 1.5u inverters later), two-inverter buffer ----
XK1A P1B K1A VDD VSS tupix_clk_inv l=1.5u
XK1B K1A K1B VDD VSS tupix_clk_inv l=1.5u
XK1 P1B K1B CKG VDD VSS tupix_clk_nor2
XK2 CKG CKN VDD VSS tupix_clk_inv
XK3 CKN CK VDD VSS tupix_clk_inv wn=0.5u wp=1.0u
* ---- RST, HALF, XCH: own inverters, flip-flops clocked by the end of phi2 (P2B rising) ----
XIR0 RST RB0 VDD VSS tupix_clk_inv
XIR1 RB0 R0 VDD VSS tupix_clk_inv
XFR R0 P2B P2L R RB VDD VSS tupix_clk_dff
XIH0 HALF HB0 VDD VSS tupix_clk_inv
XIH1 HB0 H0 VDD VSS tupix_clk_inv
XFH H0 P2B P2L H HB VDD VSS tupix_clk_dff
XIX0 XCH XB0 VDD VSS tupix_clk_inv
XIX1 XB0 X0 VDD VSS tupix_clk_inv
XFX X0 P2B P2L X XB VDD VSS tupix_clk_dff
* swap drivers: SWAP = H | X (4 PMOS gates of the core each)
XHX H X HX VDD VSS tupix_clk_nor2
XOSW HX SWAP VDD VSS tupix_clk_inv wn=0.5u wp=1.0u
XOSWB SWAP SWAPB VDD VSS tupix_clk_inv wn=0.5u wp=1.0u
* ---- BSE = BS xor H ----
XX1 BS H XN1 VDD VSS tupix_clk_nand2
XX2 BS XN1 XN2 VDD VSS tupix_clk_nand2
XX3 H XN1 XN3 VDD VSS tupix_clk_nand2
XX4 XN2 XN3 BSE VDD VSS tupix_clk_nand2
XBSEB BSE BSEB VDD VSS tupix_clk_inv
* ---- enables ----
XENA BSE R ENA VDD VSS tupix_clk_nor2
XENU BSEB R ENU VDD VSS tupix_clk_nor2
XENAB ENA ENAB VDD VSS tupix_clk_inv
XENUB ENU ENUB VDD VSS tupix_clk_inv
* ---- alpha*Cu path ----
XGTA1 P1EB ENA TA1 VDD VSS tupix_clk_nand2
XGTA2 P2EB ENAB TA2 VDD VSS tupix_clk_nor2
XGA1 P1B ENA A1 VDD VSS tupix_clk_nand2
XGA2 P2B ENAB A2 VDD VSS tupix_clk_nor2
* BA1 = A1 & !X | A2 & X, BA2 = A2 & !X | A1 & X
XM1 A1 XB M1 VDD VSS tupix_clk_nand2
XM2 A2 X M2 VDD VSS tupix_clk_nand2
XM3 M1 M2 BA1 VDD VSS tupix_clk_nand2
XM3B BA1 BA1B VDD VSS tupix_clk_inv
XM4 A2 XB M4 VDD VSS tupix_clk_nand2
XM5 A1 X M5 VDD VSS tupix_clk_nand2
XM6 M4 M5 BA2 VDD VSS tupix_clk_nand2
XM6B BA2 BA2B VDD VSS tupix_clk_inv
* ---- Cu path ----
XGTU1 P1EB ENU TU1 VDD VSS tupix_clk_nand2
XGTU2 P2EB ENUB TU2 VDD VSS tupix_clk_nor2
XGU1 P1B ENU U1 VDD VSS tupix_clk_nand2
XGU2 P2B ENUB U2 VDD VSS tupix_clk_nor2
* BUA = U1 & !H & !X: the NAND gives BUAB, one inverter BUA
XGBUA U1 HX BUAB VDD VSS tupix_clk_nand2
XOBUA BUAB BUA VDD VSS tupix_clk_inv
* BUB = U2 & H | U1 & X
XB1 U2 H NB1 VDD VSS tupix_clk_nand2
XB2 U1 X NB2 VDD VSS tupix_clk_nand2
XB3 NB1 NB2 BUB VDD VSS tupix_clk_nand2
XOBUB BUB BUBB VDD VSS tupix_clk_inv
* BUS = U1 & H | U2 & !H
XS1 U1 H NS1 VDD VSS tupix_clk_nand2
XS2 U2 HB NS2 VDD VSS tupix_clk_nand2
XS3 NS1 NS2 BUS VDD VSS tupix_clk_nand2
* ---- reset ----
XGRS RB P1EB RS VDD VSS tupix_clk_nor2
XGRC1 RB P1B H RC1 VDD VSS tupix_clk_nor3
XORC1 RC1 RC1B VDD VSS tupix_clk_inv
XGRC2 RB P1B HB RC2 VDD VSS tupix_clk_nor3
XORC2 RC2 RC2B VDD VSS tupix_clk_inv
XGRO P2B R RO VDD VSS tupix_clk_nand2
XORO RO ROB VDD VSS tupix_clk_inv
* ---- estimated wire loads on the nets that run across the block ----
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
XCW11 X VSS cparasitic c=2f
XCW12 XB VSS cparasitic c=2f
.ends tupix_clk
