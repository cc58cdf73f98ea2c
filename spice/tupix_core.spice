.subckt tupix_core VDD VSS VBP SWAP SWAPB VBEA VBEB
* Bipolar front end of Tupix: 1:8 PMOS mirror, current steering, QA and QB (hand-written; drawn by
* layout/core.py, so it carries no estimated wire loads).

* 1:8 mirror: nine identical 4u/4u units on VBP (repeated instances, no m=); the single unit feeds NI,
* the eight feed N8. W*L = 16 um^2 each for matching; L = 4u for output resistance, so that the 1:8
* ratio moves little with supply. Headroom at slow_cold (1.08 V, -40 degC, I = 0.69 uA): VBE(8I) =
* 0.770 V leaves 0.311 V, the switch takes 6.5 mV and the unit's VDSAT is 0.13 V: VSD - VDSAT = 0.18 V
* on the 8I side, 0.22 V on the I side (0.33 / 0.39 V at tt, 0.51 / 0.59 V at fast_hot).
* MOS junction areas: as = ad = W * 0.34u, ps = pd = 2 * (W + 0.34u).
XMU0 NI VBP VDD VDD sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMU1 N8 VBP VDD VDD sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMU2 N8 VBP VDD VDD sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMU3 N8 VBP VDD VDD sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMU4 N8 VBP VDD VDD sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMU5 N8 VBP VDD VDD sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMU6 N8 VBP VDD VDD sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMU7 N8 VBP VDD VDD sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMU8 N8 VBP VDD VDD sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Steering switches, PMOS, gate low = on. SWAP = 0: SIA and S8B on (I -> VBEA, 8I -> VBEB, first
* half); SWAP = 1: SIB and S8A on (the reverse). Each pair's body sits on its source (NI or N8, one
* n-well each), so a switch has no body effect and conducts from VSG = VBE (0.48 V at fast_hot, I side).
* The off switch's gate is at VDD, 0.5 V or more above its source and drain, so its leakage stays far
* below the current it blocks; its drain-to-well junction sees at most dVBE forward (< 80 mV): pA at
* 125 degC. I switches 2u/0.3u, 8I switches four times wider (8u/0.3u): VSD 3.6 / 6.5 mV at slow_cold,
* 7 / 12 mV at tt, 15 / 23 mV at fast_hot. L above minimum for matching.
XSIA VBEA SWAP  NI NI sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSIB VBEB SWAPB NI NI sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS8B VBEB SWAP  N8 N8 sg13_lv_pmos w=8u l=0.3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XS8A VBEA SWAPB N8 N8 sg13_lv_pmos w=8u l=0.3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* QA and QB: four npn13G2 (Nx = 1) each, repeated instances, collector = base; with equal groups,
* dVBE = VBE(8I) - VBE(I) = (kT/q) ln 8. selft = 0: self-heating per unit is 2 mK on the I side
* (0.25 uA * 0.7 V * 11 K/mW) and at most 17 mK on the 8I side (2 uA * 0.77 V), and the kit's thermal
* node stalls transients in the cold.
XQA1 VBEA VBEA VSS VSS npn13G2 Nx=1 selft=0
XQA2 VBEA VBEA VSS VSS npn13G2 Nx=1 selft=0
XQA3 VBEA VBEA VSS VSS npn13G2 Nx=1 selft=0
XQA4 VBEA VBEA VSS VSS npn13G2 Nx=1 selft=0
XQB1 VBEB VBEB VSS VSS npn13G2 Nx=1 selft=0
XQB2 VBEB VBEB VSS VSS npn13G2 Nx=1 selft=0
XQB3 VBEB VBEB VSS VSS npn13G2 Nx=1 selft=0
XQB4 VBEB VBEB VSS VSS npn13G2 Nx=1 selft=0
.ends tupix_core
