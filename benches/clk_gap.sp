* clk_gap: tupix_clk phase timing and current, with its switch loads

.options method=gear reltol=1e-4
.csparam vddc = {vdd}

Vdd VDDK 0 {vdd}
* CLK: 1 MHz through 1 kohm with 2 ns edges
Vclk CLKS 0 PULSE(0 {vdd} 0.5u 2n 2n 498n 1u)
Rclk CLKS CLK 1k
* RST, HALF and MIR change 5.5 ns after CLK rises, as tupix_ctrl drives them from CKC (CKC rises
* 3.0-4.0 ns after CLK, the controller's bridges and 1 ns edges follow; model_precise's clock run
* measured 5.35-5.70 ns at tt, 27 degC): cycles 0-1
* reset, 2-5 convert, 6 mirror (HALF and MIR high), 7-9 convert with HALF, 10-11 reset
Vrst RSTS 0 PWL(0 {vdd} 2.5055u {vdd} 2.5065u 0 10.5055u 0 10.5065u {vdd})
Rrst RSTS RST 1k
Vhalf HALFS 0 PWL(0 0 6.5055u 0 6.5065u {vdd} 10.5055u {vdd} 10.5065u 0)
Rhalf HALFS HALF 1k
Vmir MIRS 0 PWL(0 0 6.5055u 0 6.5065u {vdd} 7.5055u {vdd} 7.5065u 0)
Rmir MIRS MIR 1k
* BS changes 25 ns after CLK rises, as the comparator does (1, 0, 0, 1 in cycles 2-5); BSB is its
* complement (the comparator's SR latch gives both)
Vbs BSS 0 PWL(0 0 2.525u 0 2.526u {vdd} 3.525u {vdd} 3.526u 0 5.525u 0 5.526u {vdd}
+ 8.525u {vdd} 8.526u 0 10.525u 0 10.526u {vdd} 11.525u {vdd} 11.526u 0)
Rbs BSS BS 1k
Ebsb BSBS 0 VDDK BSS 1
Rbsb BSBS BSB 1k

XDUT VDDK 0 CLK BS BSB HALF MIR RST CKC BSE SWAP SWAPB
+ T1 B1 B1B TA2 BA2 BA2B TU2 BU2 BU2B RS RSB RO ROB
+ TM0 TMV TMVB TM2 BR1 BR1B BR2 P2 tupix_clk
* loads: each phase output 10 fF of switch gates and wire, the shared phi1 lines 20 fF (both
* capacitors, Cr and the comparator), SWAP/SWAPB 20 fF, P2 and CKC 10 fF (the comparator's
* sampling gates), BSE 5 fF
XL1 T1 0 cparasitic c=20f
XL2 B1 0 cparasitic c=20f
XL3 B1B 0 cparasitic c=20f
XL4 TA2 0 cparasitic c=10f
XL5 BA2 0 cparasitic c=10f
XL6 BA2B 0 cparasitic c=10f
XL7 TU2 0 cparasitic c=10f
XL8 BU2 0 cparasitic c=10f
XL9 BU2B 0 cparasitic c=10f
XL10 RS 0 cparasitic c=10f
XL11 RSB 0 cparasitic c=10f
XL12 RO 0 cparasitic c=10f
XL13 ROB 0 cparasitic c=10f
XL14 TM0 0 cparasitic c=10f
XL15 TMV 0 cparasitic c=10f
XL16 TMVB 0 cparasitic c=10f
XL17 TM2 0 cparasitic c=10f
XL18 BR1 0 cparasitic c=10f
XL19 BR1B 0 cparasitic c=10f
XL20 BR2 0 cparasitic c=10f
XL21 SWAP 0 cparasitic c=20f
XL22 SWAPB 0 cparasitic c=20f
XL23 P2 0 cparasitic c=10f
XL24 CKC 0 cparasitic c=10f
XL25 BSE 0 cparasitic c=5f

.control
set num_threads=1
tran 1n 12.4u 0 20n
let h = vddc/2
let gap = 1000
let early = 1000
let start = 1000
let hold = 1000
let ckw = 1000
* over cycles 2-11, both CLK edges, at the block's own nodes (VDD/2): gap_ns the smallest gap (an
* early phase rising after the other's late version fell); early_ns the smallest lead of an early
* phase (top plates) falling over its late one (bottom plates); early_start_ns the smallest lead of
* an early phase rising over its late one; hold_ns the comparator's inputs held (P2 fallen, CKC
* risen) before its tail turns on (B1B falling); ckc_window_ns CKC rising to phi1e rising (the
* controller's outputs must settle in it); i_clk_ua the block's average supply current
let k = 2
while k < 12
  let tr = (k + 0.5)*1e-6
  let tf = (k + 1.0)*1e-6
  * CLK fall: phi1e falls (P1EB rises), then phi1 (B1B rises); phi2e rises (P2EB falls), then phi2
  * (CKC falls)
  meas tran a1 when v(b1b)=$&h rise=1 from=$&tf
  meas tran a2 when v(xdut.p2eb)=$&h fall=1 from=$&tf
  meas tran a3 when v(xdut.p1eb)=$&h rise=1 from=$&tf
  meas tran a4 when v(ckc)=$&h fall=1 from=$&tf
  * CLK rise: phi2e falls (P2EB rises), then phi2 (CKC rises); phi1e rises (P1EB falls), then phi1
  * (B1B falls)
  meas tran b1 when v(ckc)=$&h rise=1 from=$&tr
  meas tran b2 when v(xdut.p1eb)=$&h fall=1 from=$&tr
  meas tran b3 when v(xdut.p2eb)=$&h rise=1 from=$&tr
  meas tran b4 when v(b1b)=$&h fall=1 from=$&tr
  let g1 = (a2 - a1)*1e9
  let g2 = (b2 - b1)*1e9
  let e1 = (a1 - a3)*1e9
  let e2 = (b1 - b3)*1e9
  let s1 = (a4 - a2)*1e9
  let s2 = (b4 - b2)*1e9
  let c1 = (b4 - b1)*1e9
  let w1 = (b2 - b1)*1e9
  if g1 < gap
    let gap = g1
  end
  if g2 < gap
    let gap = g2
  end
  if e1 < early
    let early = e1
  end
  if e2 < early
    let early = e2
  end
  if s1 < start
    let start = s1
  end
  if s2 < start
    let start = s2
  end
  if c1 < hold
    let hold = c1
  end
  if w1 < ckw
    let ckw = w1
  end
  let k = k + 1
end
meas tran iav avg i(Vdd) from=2.5u to=12.4u
let icl = -iav*1e6
echo "gap_ns = $&gap"
echo "early_ns = $&early"
echo "early_start_ns = $&start"
echo "hold_ns = $&hold"
echo "ckc_window_ns = $&ckw"
echo "i_clk_ua = $&icl"
.endc
.end
