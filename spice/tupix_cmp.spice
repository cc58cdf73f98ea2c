* tupix_cmp: Tupix comparator, a sampled-input PMOS StrongARM latch with an SR latch (hand-written)

.subckt tupix_cmp VDD VSS INP INN CKB TR TRB BS BSB
* A sampled-input PMOS StrongARM latch (a StrongARM turned upside down: inputs near
* 0.5 V at 1.08 V leave a PMOS pair about 0.5 V of drive, an NMOS pair almost none) with a NAND
* SR latch that holds BS (1 when INN < INP) through the reset phase. No static current.
* cmp_offset at tt / slow_cold / fast_hot (CI run of commit a712ebb, clocked by tupix_clk's late
* phases): delay at 5 mV overdrive 4.0 / 9.9 / 2.9 ns, current at 1 MHz 0.26 / 0.19 / 0.53 uA.
* Junction areas: as = ad = W * 0.34u, ps = pd = 2 * (W + 0.34u).

* clocks from tupix_clk, no shaping here: CKB is the late phi1 inverted (low: tail on, reset off,
* deciding; high: tail off, X1, X2, O1, O2 reset), TR/TRB the late phi2 and its complement (the
* input gates track VINT and VREF1 in phi2 and hold from its end). The gates are isolated d - e
* (5-30 ns, clk_gap) before the tail turns on, and reconnect the same gap after it has turned off,
* so the tail has drained through the pair into the reset drains (reconnecting at once left the
* gates up to 0.2 V above the pins at fast_hot and kicked INN by 15 mV)
* input sampling: the pair's channel charge would kick INN (an OTA output) by about 50 mV, so
* each gate sits on its own sampling cap behind a transmission gate that opens before the tail
* turns on; W = 0.6 um gives R_on*C < 10 ns at slow_cold, and its injection is common mode
XMSN1 GP TR INP VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
XMSP1 GP TRB INP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
XMSN2 GN TR INN VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
XMSP2 GN TRB INN VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
* sampling caps, 11.5 um square MIM (0.2 pF): the kick lands on two equal caps as common mode
* (45 mV at the decision); 1 %/sqrt(area) mismatch is < 0.1 mV of offset
XCS1 GP VSS cap_cmim w=11.5u l=11.5u
XCS2 GN VSS cap_cmim w=11.5u l=11.5u
* tail switch: wide enough that its drop stays < 50 mV at the pair's peak current
XMT TAIL CKB VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* input pair, 10 um x 1 um (WL 10 um2, 2.2 mV*um/sqrt(WL) in this kit): 0.98 mV sigma, the
* largest share of the offset (about 1.2 mV sigma in all by hand; the 30-sample run at tt with the
* gate-level wire loads gives -2.67..+2.73 mV in the CI run of commit a712ebb);
* bulk on VDD (one shared n-well). The lower gate wins: INN < INP -> X2 first -> O2 high -> BS = 1
XM1 X1 GP TAIL VDD sg13_lv_pmos w=10.0u l=1.0u ng=1 as=3.40p ad=3.40p ps=20.68u pd=20.68u
XM2 X2 GN TAIL VDD sg13_lv_pmos w=10.0u l=1.0u ng=1 as=3.40p ad=3.40p ps=20.68u pd=20.68u
* cross-coupled PMOS on the pair's drains, 4 um x 0.5 um: share 0.19, 0.41 mV sigma; at
* 2 um x 1 um they engaged late and the NMOS latch's share rose to 0.4 (1.6 mV)
XM3 O1 O2 X1 VDD sg13_lv_pmos w=4.0u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM4 O2 O1 X2 VDD sg13_lv_pmos w=4.0u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* cross-coupled NMOS to VSS, 4 um x 1 um: share 0.17, 0.47 mV sigma
XM5 O1 O2 VSS VSS sg13_lv_nmos w=4.0u l=1.0u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM6 O2 O1 VSS VSS sg13_lv_nmos w=4.0u l=1.0u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 20 fF MIM on the pair's drains: the reset switches' turn-off charge lands there, and its
* mismatch reads as offset in inverse proportion (1.7 mV on the drains' own 6 fF; now 0.33 mV)
XCX1 X1 VSS cap_cmim w=3.6u l=3.6u
XCX2 X2 VSS cap_cmim w=3.6u l=3.6u
* reset switches, small: X1, X2, O1, O2 to VSS while CKB is high (phi2 and both gaps to act)
XMR1 X1 CKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMR2 X2 CKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMR3 O1 CKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMR4 O2 CKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
* output inverters, equal loads on O1/O2: reset-low O -> reset-high active-low S/R
XI1P R_N O1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
XI1N R_N O1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XI2P S_N O2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
XI2N S_N O2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
* NAND SR latch: BS = !(S_N & BSB), BSB = !(R_N & BS); S_N low (O2 high) sets BS
XS1PA BS S_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
XS1PB BS BSB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
XS1NA BS S_N NS1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
XS1NB NS1 BSB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
XS2PA BSB R_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
XS2PB BSB BS VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
XS2NA BSB R_N NS2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
XS2NB NS2 BS VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
* estimated wire loads: the gate nets run from the MIM caps to the pair, the tail and drain nets
* span the pair
XCW1 TAIL VSS cparasitic c=2f
XCW2 X1 VSS cparasitic c=1f
XCW3 X2 VSS cparasitic c=1f
XCW5 GP VSS cparasitic c=2f
XCW6 GN VSS cparasitic c=2f
* gate-level nets, by estimated length: one gate away 0.5 fF, two gates 1 fF, a net that spans
* the latch 1-2 fF; O1/O2 and R_N/S_N equal, so the latch stays balanced. The series nodes inside
* a gate (NS1, NS2) are shared diffusion, no wire
XCW14 O1 VSS cparasitic c=1f
XCW15 O2 VSS cparasitic c=1f
XCW16 R_N VSS cparasitic c=1f
XCW17 S_N VSS cparasitic c=1f
XCW18 BS VSS cparasitic c=0.5f
XCW19 BSB VSS cparasitic c=0.5f
.ends tupix_cmp
