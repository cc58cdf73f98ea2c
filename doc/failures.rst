Design failures met on the way
==============================

Each entry: what failed, its cause, and the fix. Newest last.

Controller clocked twice on one clock edge (d_cosim)
----------------------------------------------------
*Seen:* in a first d_cosim run of ``tupix_ctrl`` the fast conversion ended after 229 instead of 256
cycles; Icarus showed two rising edges 1 ns apart on some clock edges.
*Cause:* the input ``adc_bridge`` had ``in_low = 0.5 V`` and ``in_high = 0.7 V``; a time point that fell
inside that band made the digital clock unknown, and Verilog counts both 0 -> x and x -> 1 as rising edges.
*Fix:* one threshold at VDD/2 (``in_low = in_high``) for every input bridge of the controller.

Integrator reset and HALF changing inside phi1
----------------------------------------------
*Seen (in the sequence, before simulation):* with the controller on the rising edge and the clock block
latching its outputs while CLK is low, the first conversion cycle would still be a reset cycle in phi1, so
the comparator would decide on the OTA's open-loop output and the second half would lose its half-step
start.
*Cause:* outputs that change just after the edge that also starts phi1 race with phi1.
*Fix:* the controller is clocked on the falling edge (mid-cycle, where BSE has been stable for about
450 ns) and ``tupix_clk`` takes INT_RST, HALF (and later XCH) through flip-flops clocked by the end of the late
phi2 (just after the CLK rise), so they change in the non-overlap gap before phi1 and the analog and logic agree on every cycle's kind.

Bias: supply shift of 0.60 degC
-------------------------------
*Seen:* fe_supply gave shift_c = 0.60 degC at tt.
*Cause:* the drain of the beta multiplier's K = 8 device followed VDD; drain-induced barrier lowering
moved the reference current by 6 % over 1.08-1.32 V.
*Fix:* a cascode on that device, biased from an rhigh resistor: shift_c 0.07 degC at tt.

Bias: start-up fault not caught
-------------------------------
*Seen:* with the start-up leg unconnected (tests/faults/bias_startup_open.patch) the loop still started
from the ramp's coupling, 9 us after the ramp at slow_cold, inside the 20 us limit.
*Cause:* the ramp coupled enough charge into the loop's gates to start it.
*Fix:* 1 pF from VBP to VDD and 0.5 pF on the NMOS gate hold the loop off during the ramp (and steady
the mirrors against supply steps); without its start-up leg the bias now never starts at slow_cold.
The start node's leakage pull-down (18 nA at fast_hot) was removed: a capacitor holds it low during the ramp.

Bias: current and reference levels
----------------------------------
*Seen:* first reference current 1.40 uA (the devices sit in moderate inversion, 66 mV across R0, not
Vt ln 8); total 4.96 uA at tt; VREF1 0.564 V at fast_hot with a VDD/3 ladder.
*Fix:* R0 retuned; the VBPC leg halved (4.35 uA in all); the ladder takes VDD/5 plus an injected PTAT
current into rhigh (VREF1 0.47-0.51 V over the corners).

OTA: gain of a single folded cascode
------------------------------------
*Seen:* 47-55 dB at most, against the 60 dB row.
*Cause:* the kit's NMOS have a low output resistance at every length, which limits the folding node.
*Fix:* a common-source second stage with Miller compensation (0.28 pF with about 80 kohm): 75-80 dB.
On the way: the added inverting stage first latched the amplifier (INN moved to the mirror side); folding
sinks biased straight from VBN had 10 mV of headroom (local low-density bias); sinks scaled by width drew
4.4 instead of 3.5 uA (repeated 2 um fingers); mirror devices had -32 mV at fast_hot (cascodes 4u -> 16u).

Integrator: leakage into SUM
----------------------------
*Seen:* VINT drifted 50 uV/us at tt and 0.3 mV/us at fast_hot during phi2.
*Cause:* gate current of the on top-plate switches and of the OTA's input device through the 2 nm oxide.
*Fix:* top-plate switches halved to 0.3u; the rest is measured by int_step and left to the chopping.

Comparator: kickback, offset and reconnection
---------------------------------------------
*Seen:* the pair's channel kicked INN by 50 mV (the comparator decided on its own kickback); offset
sigma 3.9 mV, then 1.9 mV in small mismatch runs; 15 mV kick on INN at fast_hot.
*Cause:* pair gates straight on the pins; reset switches' charge on 6 fF drain nodes; the latch PMOS at
L = 1 um engaging the NMOS latch early; sampling gates reconnecting while the tail was high.
*Fix:* inputs sampled on 0.2 pF that open before the tail switch; reset released before the tail turns on
and 20 fF on the drains; latch PMOS 4/0.5 and NMOS 4/1; a tracking clock that reconnects 8 ns after CK falls.

Clock block: CPU time and the controller's timing
-------------------------------------------------
*Seen:* a first clock block of 324 transistors (an equal-delay driver pair on every output) took three
quarters of the device evaluations of a whole-circuit run; its latches for RST and HALF were transparent
while CLK was low and had no XCH input.
*Fix:* outputs straight from their gates with one inverter for each complement (tens of ps of skew), three
master-slave flip-flops clocked by the end of phi2 for RST, HALF and XCH, early-phase delay inverters at
L = 1.4 um: 7.0-7.8 ns gap, 1.4-1.6 ns early lead, 0.3-0.9 uA over the corners (clk_gap).

Fast range: HBT mismatch uncorrected
------------------------------------
*Seen:* fe_mismatch, 30 samples at tt: the fast range's front-end error without any exchange reaches
14.3 degC (sigma 3.6 degC), against the 6 degC row.
*Cause:* the kit draws 10 % area sigma per npn13G2; only the precise range swapped and chopped.
*Fix:* XCH: in the fast range's last 128 cycles the HBT currents swap and both paths sample the other HBT
node, keeping the signal's sign (logic only: tupix_ctrl and tupix_clk). The same 30 samples then give at
most 1.55 degC (sigma 0.39 degC).

CPU time of a whole conversion (not solved)
-------------------------------------------
*Seen:* a whole-circuit conversion with tupix_ctrl in d_cosim takes about 7 s of CPU a cycle at tt with
``method=gear reltol=1e-4`` (the step control that runs without failure), 300-740 time points a cycle:
conv_fast (270 cycles) about 32 min, conv_precise (2064 cycles) about 4 hours.
*Causes found:* (1) any XSPICE event instance in the deck, even one adc_bridge on a constant node,
multiplies the accepted time points by about 4 (476 -> 1978 in 6.5 us of the same circuit, gear, reltol
1e-3); (2) the comparator's regeneration near threshold and the clock edges concentrate the points within
20 ns of each CLK edge; (3) about 8-10 Newton iterations a time point.
*Tried:* reltol 1e-3 and 5e-4 (gear and trap) are 2-4 times faster but stop with 'timestep too small'
at a CLK edge (at 23, 44.5, 53.5, 77.5 or 185 us, depending on the options), the kit's VBIC HBT named;
rshunt, gmin, abstol, chgtol, itl4, minbreak and the HBT's five-terminal variant with its thermal node
on VSS did not remove it; newtrunc=1 runs but is slower; trtol 70-200 at reltol 1e-4 changes nothing.
Even at reltol 1e-4 a 100 ns maximum step stopped a fast conversion at 242.5 us (a CLK edge, the
VBIC HBT named); the conversion benches keep a 20 ns maximum step, with which a 270-cycle conversion at
tt ran through.
*Open:* conv_precise is not run in CI (signoff/pending); next steps are a faster-regenerating comparator,
fewer XSPICE events, or running the two halves (independent after the mid-point reset) side by side.

Whole conversion stops at a CLK edge at -40 degC (not solved)
--------------------------------------------------------------
*Seen:* in CI, conv_fast at -40 degC stopped with 'timestep too small' at 31.5 us at tt and at fast_hot
(a CLK rising edge, 17 cycles into the conversion); ngspice names the VBIC HBT QA1.
*Found:* a 0.6 us repro (smooth CLK source, HBTs replaced by Thevenin sources) still stops ("cause
unrecorded") with the controller's adc_bridge on its five inputs, and runs without any XSPICE instance;
each single input on its own bridge ran. The stop is tied to ngspice's event-driven (XSPICE) stepping.
*Open:* fast_error stays pending; next: a deterministic retry at another maximum step, or a controller
bridge arrangement that avoids the stop.

Drawn core: the schematic's wire loads refused by LVS
-----------------------------------------------------
*Seen:* the first LVS of the drawn ``tupix_core`` failed: "the schematic holds ideal elements, which can't
be drawn: XCw0, XCw1, XCw2, XCw3".
*Cause:* the schematic still carried its estimated wire loads (``cparasitic``), which no layout holds.
*Fix:* the drawn block loses them; its wiring now comes from the extraction (70.5 fF in all).

Drawn core: switch wells left floating
--------------------------------------
*Seen:* LVS of the first layout: 11 nets in the layout against 9 in the schematic; the 8I and I switches'
bodies were two nets of their own, apart from N8 and NI.
*Cause:* in ``layout/core.py`` the n-well tie's Metal1 ended at the Activ, 0.35 um short of the Metal1
jumper that joins it to the switch's source strip.
*Fix:* the tie's Metal1 runs on to the jumper; LVS matches all 21 devices and the 7 ports.

Drawn core: the layout fault stopped its own build
--------------------------------------------------
*Seen:* the [[fault]] ``core_wrong_side`` ended in "the fault's build failed, which is no catch".
*Cause:* ``make core`` stopped when ``signoff extract`` found the planted mismatch, before the sign-off's
LVS could judge the patched layout.
*Fix:* ``make core`` prints the mismatch and writes no extracted netlist; ``signoff run`` fails on it. The
fault is then caught by lvs (QA 3 units, QB 5).

Drawn core: extraction refused, fe_supply without its bias
----------------------------------------------------------
*Seen:* (1) ``signoff extract`` refused to run once ``signoff/core.toml`` named the project's netlist
(``extracted``), which ``make core`` writes only after the extraction; (2) with ``tupix_bias`` listed as a
cell without layout, supply_shift failed with "tupix_bias has no layout yet; met on the schematic".
*Cause:* (1) the configuration's ``extracted`` file is checked before extracting; (2) a row on a drawn block
wants every listed cell of its bench drawn.
*Fix:* (1) ``make core`` extracts with ``-D extracted=`` (Magic's own netlist), then adds selft=0;
(2) the bench includes the bias schematic itself (``.include $ROOT/spice/tupix_bias.spice``), which a
configuration that lists ``tupix_bias`` replaces with its own copy; core.toml lists tupix_core alone.

OTA: output cascode in the triode edge at fast_hot (design review R13)
----------------------------------------------------------------------
*Seen:* at fast_hot (ff, 1.32 V, 125 degC) the first stage's output cascode MPC2 had 16-29 mV of
VDS - VDSAT with VINT at VREF1 +- 0.15 V, the mirror MP1/MP2 51 mV, the folding sinks 58 mV; the
phase margin of the phi2 loop with Cu was 59.3 deg (ota_ac).
*Cause:* two. The mirror and its cascode share VSG(MP): with MP at W/L = 1/2 and the kit's PMOS
\|VT\| of 0.235 V at fast_hot, the two margins together came to 113 mV, for 100 mV needed. And the
second stage ran at the mirror's current density while the folding sinks' low output resistance
sent 1.28 I into the cascode branch there, so O1 sat 40-45 mV above X and MPC2 lost that much.
*Fix:* the output stage at five units (1.25 times the mirror's density, O1 a little below X, more
gm for the second pole); MP and MO at W/L = 1/3 (VSG - VDSAT 0.29 V against 0.26 V; the two margins
now 140 mV); wider PMOS cascodes (24u/1u); VBPC 0.25-0.29 V below VBP (Rc 454 -> 560 kohm) to share
those 140 mV; NMOS cascodes 4u/2u for the sinks. Worst margin at fast_hot 58 mV (MP2), worst
phase margin 66.9 deg (phi2 with Cu, fast_hot), gain 71.6 dB, 12.6 uA at tt.
*On the way:* MP and MO at 1u/3u (the same density) gave the margins but dropped that phase margin
to 45 deg at fast_hot: their gates load the mirror node X and the Miller node O1. At 0.5u/1.5u (0.75
instead of 3 um2 of gate) the same density gives 66.9 deg.

Whole conversion: operating point not found at slow_cold, -40 degC
------------------------------------------------------------------
*Seen:* ``python -m tupix.conv --range fast --corner ss --vdd 1.08 --temp -40`` stopped before the
transient: gmin stepping, source stepping and the transient operating point all failed, naming QA1.
*Cause:* the integrator's summing node SUM has no DC path (capacitor plates and open switches), and at
the operating point the controller's outputs are still 0 (its reset acts from its first clock), so the
integrator sits in its loop with an undefined DC level; the solver found VINT = 0 at tt by chance and
none at slow_cold. Swapping in the first landing's bias, OTA or comparator did not help.
*Fix:* the conversion benches hold SUM at 0 V for the operating point only (``.ic``), released at the
start of the transient; the operating point then converges at slow_cold, -40 degC (VINT 0.066 V, the OTA
at its rail, as expected with the loop open at DC).

Half boundary: a reset half a step off replaced by the mirrored state (design review F1, F2)
---------------------------------------------------------------------------------------------
*Seen (in the plan, before simulation):* chopping makes the halves' mu differ by about 9.7 counts per mV
of OTA offset (precise range), so a reset between the halves, even half a step off, lets the halves'
quantization errors add: a two-count band in some parts at some temperatures.
*Fix:* no reset between the halves. One mirror cycle carries VINT to 2*VREF1 - VINT: Cm = 2 Cint samples
VINT on its top plate (bottom plate on VSS) and Cr = 2 Cint, precharged to VREF1 through the whole first
half, both give their charge to SUM (tupix_sc). The fast range is chopped the same way (XCH is gone), and
the readout centres the one-count band, mu = (N1 + 1/2)/N. First whole fast conversion at tt, 27 degC:
VINT 0.5235 V before and 0.4568 V after the mirror cycle with VREF1 at 0.4975 V, so the mirror lands
14.7 mV below 2*VREF1 - VINT (Cm's top-plate parasitics and the OTA's offset; a fixed fraction of a step
of 70-90 mV); n1 = 60 + 59, T = 27.16 degC (own run, trap reltol 1e-3, before the step control below).

Clock block: flip-flops replaced by a controller clocked from the block
-----------------------------------------------------------------------
*Seen:* the first landing's tupix_clk re-timed INT_RST, HALF and XCH through three static master-slave
flip-flops without a reset (the operating point left the XCH slave at 1), and the block held 274 of the
394 MOS of a whole-circuit run, where device evaluation is 88 % of the CPU.
*Fix:* the clock block gives the controller its clock, CKC, which rises as the late phi2 falls; the
controller's outputs then change 1-3 ns later, inside the non-overlap gap, which the flip-flops had
waited for. The block has no flip-flop left (the controller's have rst_n), and 184 MOS with the mirror
cycle's gating added. A new row, clk_ctl_window, holds the time from CKC to phi1e at 3 ns or more
(7.5 ns at tt, 8.1 ns slow_cold, 10.0 ns fast hot at 1.08 V, 6.8 ns ff MOS with wcs passives).

Cost of a whole conversion (design review R10, F5)
--------------------------------------------------
*Seen:* 7 s of CPU a 1 us cycle in the first landing; a precise conversion would take about 4 hours.
*Measured here* (own runs, fast range, tt, 27 degC, 20 conversion cycles after 14 us of start-up;
iterations are Newton iterations a microsecond of simulated time):

- gear, reltol 1e-4, 20 ns largest step (the reference): 840 points, 3,968 iterations a cycle;
- trap, reltol 1e-4, 20 ns: 3,056 iterations; VINT at the end of every cycle within 17 uV of the
  reference;
- trap, reltol 1e-3, 100 ns: 1,679 iterations, but VINT up to 372 uV (0.46 % of a step) off;
- trap, reltol 5e-4 / 4e-4 / 3e-4, 100 ns: 1,992 / 2,109 / 2,264 iterations, 84 / 96 / 72 uV off;
- trap, reltol 2e-3: 1,410 iterations, 857 uV off; gear, reltol 1e-3: 2,117 iterations, off by 7 uV
  more each cycle.

Only trap at 3e-4 keeps VINT within 0.1 % of a step (72 uV of a 70-90 mV step), so the conversion
benches use it. A whole fast conversion then takes 2,300-2,640 iterations and 33-36 minutes of CPU
on a loaded machine (8 runs at once on 8 cores); a precise one would take about 4 hours.
*Causes found:* (1) any XSPICE event-driven instance in the circuit doubles the time points: a dummy
d_pulldown, or an adc_bridge on a DC node, took a whole-circuit run from 1,876 to 4,291 points and an
RC network from 916 to 1,265, and ngspice's trtol then no longer changes the steps at all; the
controller in d_cosim is required in the conversions, so the doubling stays. (2) The clock block: cut
from 274 to 184 MOS (no flip-flops, the XCH logic gone; CKC clocks the controller).
*Open:* the plan's budget of about 900 iterations a cycle and 45 minutes for conv_precise are not met;
precise_tt and power stay pending, and the CI's CPU total passes 200 minutes.
*Found after (own runs of 2026-12-25, tt, 27 degC, schematic core, 20 cycles after the start-up,
python -m tupix.stepcheck against the gear 1e-4 / 20 ns run):* the doubling in (1) is ngspice's own rule:
with any 'A' instance it sets trtol to 1 ('Reducing trtol to 1 for xspice 'A' devices'), which is why a
trtol option changed nothing; ``set xtrtol=N`` sets it back. Iterations a microsecond of the whole run
(start-up included) and the largest VINT difference at a cycle's end:

- trap 3e-4, trtol 1 (the benches' setting): 2,276 iterations, 18 uV (0.026 % of a 68.9 mV step);
- trap 5e-4, trtol 1: 2,001, 24 uV (0.035 %);
- trap 1e-4, xtrtol 7: 1,906, 28 uV (0.040 %); trap 3e-4, xtrtol 2: 1,913, 38 uV (0.055 %);
  trap 2e-4, xtrtol 3: 1,933, 37 uV (0.053 %);
- gear 3e-4, xtrtol 7: 1,911, 103 uV (0.15 %); gear 1e-4, xtrtol 7: 2,467, 96 uV (0.14 %);
- trap 3e-4, xtrtol 7: 1,424, 370 uV (0.54 %); trap 5e-4 / 1e-3, xtrtol 7: 1,081 / 737 iterations, steps
  off by up to 0.96 / 1.27 mV and decisions near the threshold taken the other way.

- with xmu (damped trap), trtol 1: reltol 3e-4, xmu 0.45: 2,337, 5.4 uV (0.008 %); 5e-4, 0.45: 2,018,
  23 uV (0.034 %); 7e-4, 0.4: 1,933, 34 uV (0.049 %); 1e-3, 0.45: 1,633, 41 uV (0.059 %); 1e-3, 0.4:
  1,682, 73 uV (0.106 %); with xtrtol 7 the damping leaves a bias of 36-58 uV a step (0.8-1.6 %);
- gear, reltol 1e-4, 50 ns: 3,948, 3.6 uV (0.005 %).

So trtol buys at most 16 % at the accuracy that the benches keep; trap at reltol 1e-3 with xmu 0.45 is
the cheapest setting that holds 0.1 % of a step (1,633 iterations, 28 % fewer than trap at 3e-4), and
the conversion benches use it, still far from the 900. A timed 100-cycle run (tt, 27 degC, the CI's
extracted core, trap 3e-4) took 421 points, 2,376 iterations and 5.7 s of CPU a microsecond. Where the points go
(trap 3e-4, trtol 1): 221 of 428 points a cycle fall in the 25 ns after CLK rises and 169 in the 25 ns
after it falls, the clock block's chain of about 25 gate transitions in a row (non-overlap NORs, the early
and late delays, the gap chains, the comparator clock, the controller's lines and the gating) and the
charge transfer; the rest of the cycle takes about 40 points. The next step is a clock block with fewer
transitions in a row (one slow stage for each delay chain), not the step control.

Whole conversion: stops at quiet instants with the controller in d_cosim
------------------------------------------------------------------------
*Seen:* with the supply fed directly, two of five mismatch draws at tt (seeds 2 and 5) stopped with
'timestep too small' at a step of 1.25e-19 s, at 34.5 us and 153.5 us (CLK edges' breakpoints), naming
an HBT; the circuit was quiet there (CLK, CKC, BS, BSE steady, VINT 0.468 V). The same run with itl4 = 40
stopped at the same point after the same 14,178 points, so it is not Newton's iteration limit; with a
90 ns largest step it ran on; with a smooth (tanh) clock and no breakpoints it stopped at 1.9 us.
*Cause:* not found. It needs an event-driven instance (never seen without one) and depends on the
trajectory, not on the circuit's state.
*Fix (a workaround of the simulator, not of the circuit):* the conversion bench reruns once with a 90 ns
largest step when ngspice stops so, and prints step_retries. The two draws, run again with the summing
node held for the operating point (above), ran whole without a rerun (err_c 2.88 degC each, through the
readout of that time). The 90 ns rerun later stopped too; it is now a rerun under gear (next note).

Whole conversion at slow_cold, -40 degC: the trapezoidal rule's ringing
-----------------------------------------------------------------------
*Seen:* conv_fast at slow_cold, -40 degC, on the extracted core stopped in every try made from the CI's
own files of commit d9da66b (trap 3e-4, 100 ns: 124.5 us; 90 ns: 232.5 us; with xtrtol 7: 39.0 us; with
xmu 0.45 and xtrtol 7: 106.0 us; with xmu 0.45: 111.5 us), each time with a step of delmin/8 (1.25e-19 s)
naming the first QA unit (X45); the same point on the schematic core had run whole.
*Found:* the solution written up to the stop (the run's own raw file, saved vectors only) shows the
trapezoidal rule's step-to-step ringing: v(CLK) alternates +-30 uV from one accepted point to the next,
and so do HALF and MIR (the controller's lines behind 1 kohm) and the QA unit's base current; over 10
cycles of a tt run, 82-93 % of the successive changes of HALF and MIR turn sign under trap, 20-27 %
under gear. These nodes are stiff (1 kohm with a few fF, and the kit's substrate network of each HBT,
Rsub with Csub, about 9 ps, against steps of 0.1-100 ns), where trap has no damping. The stops come
2-11 ns after a CLK edge, as the phases start to move the HBT nodes.
*Tried:* a little damping of the trapezoidal rule (ngspice's xmu = 0.45) with reltol 1e-3 ran the same
slow_cold, -40 degC files past 130 us, where the five tries above had stopped, but the whole run then
stopped at 261.5 us; the same setting stopped at tt, -40 degC (53.5 us, and 106.5 us with a 90 ns largest
step), and xmu 0.45 at reltol 3e-4 stopped at slow_cold (111.5 us): the damping does not remove the stop. With the QA units' quasi-saturation
(epi) resistance set to zero in a copy of the kit's model, the slow_cold run stopped at the same instant
after the same 6,235 points, so the epi model is not its cause. Gear at reltol 1e-4 with a 50 ns largest
step, which damps every stiff mode, ran the slow_cold, -40 degC files to 130 us without a stop
(857 points a microsecond).
*Fix (of the bench's step control, not of the circuit):* the conversion benches run trap (reltol 1e-3,
xmu 0.45) first and, when it stops, rerun once under gear at reltol 1e-4 with a 50 ns largest step, whose
VINT lies within 3.6 uV (0.005 % of a step) of the reference; they print step_retries. The device-level
reason why the trapezoidal runs stop at -40 degC is not known.

Extracted core: dummy HBTs and the simulator's stops
----------------------------------------------------
*Seen:* in the first CI run of this landing (the conversions on the extracted core) five of nine conv_fast
runs stopped at least once with 'timestep too small' (tt at -40 degC in both tries, at 87.5 and 67.5 us),
where the own runs on the schematic core had run whole at all three -40 degC points.
*Cause (as far as found):* the extraction holds the layout's 16 dummy npn13G2 and 16 dummy PMOS, every
terminal on one net; zero-biased VBIC instances. Rerun from the CI's own files, the tt, -40 degC case
stopped again at 87.5 us; with only the dummies left out it ran past 95 us.
*Fix:* ``make core`` writes the signed-off netlist without devices whose every terminal is on one net (they
carry no current, and LVS drops them as shorted dummies), with selft=0 on the HBTs
(layout/signed_netlist.py, with tests); ``signoff run signoff/core.toml`` passes on it.

Flow: the synchroniser's first stage untimed
--------------------------------------------
*Seen:* the first timing session on the routed ``tupix_ctrl`` (flow/sta.tcl) reported, in check_setup,
three inputs without an input delay (rst_n, start, range) and one unconstrained endpoint,
``start_sync[0]/D``, while the SDC bounded all three inputs by ``set_max_delay -ignore_clock_latency``.
*Cause:* OpenSTA starts no path at an input port that has no input delay, so the bound from the pin
applied to nothing; only start_sync[0] showed it, since clocked paths reach the other registers too.
*Fix:* the asynchronous inputs get ``set_input_delay 0`` against clk as the timer's reference, and the
bound and ``set_false_path -hold`` then act on their paths; flow/sta.tcl prints check_setup's verdict,
and tupix/flow.py fails on anything but clean.

Reset test: Icarus's $isunknown of a concatenation keeps its first value
------------------------------------------------------------------------
*Seen:* the first run of logic_tb counted "an output of the controller is unknown" on about 26,000 cycles
while every output printed 0 or 1.
*Cause:* in Icarus 13, ``$isunknown({a, b})`` of a concatenation of nets is not evaluated again when the
nets change (a three-line module shows it staying 1 after both are known); ``$isunknown(a)`` of one net and
``^{a, b} === 1'bx`` follow the nets.
*Fix:* the bench and the model test for unknown bits with the reduction xor (an x or z bit makes it x);
logic_tb then gave failures = 0, and a copy of the controller whose reset leaves mir out gives
reset_unknowns = 1 (tests/test_logic.py).

Ideal converter: the readout's half count leaves the band off centre
--------------------------------------------------------------------
*Seen:* ``make model IDEAL=1`` (the model with ideal values and the real controller, the halves' mu
difference swept over one count, both ranges, -40, 27 and 125 degC) gives a band 0.95 counts wide at
every temperature, as the mirrored boundary should, but e = N1 + 1/2 - N*mu lies between -0.08 and 1.11
counts: the band's centre is about 1 - mu (0.4-0.6 counts), not 0.
*Cause:* with the integrator reset to the comparator threshold and the halves telescoping,
N1 - N*mu = (v_end - v_th) / (one step up + one step down), which lies in [-mu, 1 - mu): N1/N alone is
centred to within about 0.1 count, and the readout's mu = (N1 + 1/2)/N adds half a count (about 1.3 degC
untrimmed in the fast range, removed by the trim in the precise range).
*Fix:* the readout takes the band's centre: N1 lies in [(N - 1)*mu, (N - 1)*mu + 1), so
mu = (N1 - 1/2)/(N - 1) (tupix/conv.py's mu_of, with a test against an ideal first-order count over the
sensor's span). ``make model IDEAL=1`` then gives e = N1 - 1/2 - (N - 1)*mu between -0.47 and +0.49
counts at -40, 27 and 125 degC in both ranges (band 0.95 counts). The conv_fast readings of the CI run of
commit d9da66b, read through the old formula, had signed errors of +0.28/+0.16/+1.88 (tt), --/+0.16/-0.94
(slow_cold) and +2.91/+2.88/+4.71 degC (fast_hot), a mean of +1.4 degC, about the half count (1.36 degC)
that the new formula takes off. The circuit's own mirror error (conv_fast's mirror_err_mv) and the
comparator's offset still shift the band by a fraction of a count.

Noise bench: the operating point of the .noise run did not converge
-------------------------------------------------------------------
*Seen:* the first run of benches/noise.sp found the plain operating point (with gmin stepping) but the
``noise`` analysis then stopped with 'Too many iterations without convergence' and printed nothing.
*Cause:* not isolated: the noise analysis solves its operating point again, and the supply, its input
source, had no AC value (ngspice warned of that).
*Fix:* ``itl1 = itl6 = 1000`` (as ota_ac uses) and ``ac 1`` on the supply, changed together (which of the
two mattered was not tried apart): the three .noise runs converge at tt, slow_cold and fast_hot.

Model's block runs: the integrator with the clock block costs too much
----------------------------------------------------------------------
*Seen:* int_step as built (tupix/intstep.py: the integrator, the comparator and tupix_clk with forced
decisions, Thevenin HBT nodes, gear at reltol 1e-4) took 62 s of CPU for one 14.7 us transient (4.2 s a
microsecond, own run at tt, 27 degC); the model needs about 40 integrator cycles in each of 93 runs
(design review F3), which at that rate is about 170 s a run and 265 CPU-minutes in all.
*Cause:* the clock block's chains (gap and early-phase inverters at L = 1.4-3 um) make most of a cycle's
time points (390 of 428 in the 25 ns after the CLK edges, doc "Cost of a whole conversion"), and its 184
MOS are most of the device evaluations.
*Fix:* model_precise drives the switch phases from ideal sources that follow tupix_clk's logic (every
output's gate equation) and its typical timing, 0.1 ns edges as its drivers give; the comparator and the
extracted core stay in the run. 42 cycles, the front end's .dc sweeps and the model's 210 conversions take
about 63 s of CPU (own run at tt). The idealisation is checked by model_agreement: the model's fast-range
codes at tt, -40, 27 and 125 degC are the codes of the CI's transistor conversions of commit 936ad2e (752,
952, 1240: count difference 0).

Model's step fit: VREF1's dip taken for a step
----------------------------------------------
*Seen:* the first fits gave second-half steps 7 mV larger (U) and 5 mV smaller (A) than the first half's,
level-dependent by 1.5 %, and a leak of -8,700 ppm a cycle.
*Cause:* the fit took steps of VINT - VREF1; in the mirror cycle Cr's bottom plate draws VREF1 (a 250 kohm
tap with 4 pF) down by tens of millivolts, and it recovers over microseconds, so VREF1's recovery was read
as part of each step.
*Fix:* steps are changes of VINT alone, levels are taken against VREF1 settled at the end of the first
half. The halves' steps then agree to 0.3 % (U +78.46/-78.73 mV, A -68.90/+68.67 mV at tt, 27 degC).

Model's step fit: the cycle after a reset or mirror cycle
---------------------------------------------------------
*Seen:* with the steps read right, the first U step after the reset was 0.7 mV, and the first after the
mirror cycle 3.3 mV, smaller than the next U steps; a fit that used them gave a leak of 3-7 % a cycle for
the Cu cycles.
*Cause:* the reset's and the mirror's switches (RC1/RO, TM2/TM0) open as the next cycle begins and leave
their charge in that cycle's step: a residue of the reset or mirror, not of the step.
*Fix:* the fit leaves out the first cycle after a reset or mirror cycle and folds its residue into the
reset level and the mirror level that the model uses (tupix/model.py, steps()); the leak is fitted on the
alpha*Cu cycles (two in a row each half) and scaled to Cu: 469 and 47 ppm a cycle at tt, 27 degC.

Model's block runs: one order of cycles at every temperature
------------------------------------------------------------
*Seen:* with one schedule of forced cycles for all three temperatures, VINT reached 218 mV below VREF1 at
125 degC (the A steps are 93 mV there, the U steps 60 mV), beyond the OTA's designed 150 mV.
*Fix:* each temperature has its own order of cycles (tupix/model.py, SCHEDULES), chosen so that VINT
stays within about 140 mV of VREF1 with that temperature's steps; the ideal phase sources of the three
orders are chosen per transient.

Precise error under mismatch at 115-125 degC (not solved)
---------------------------------------------------------
*Seen:* in the CI run of commit 9ab0d99 the model's precise error after the trim stays within 2 degC at
every corner without mismatch (0.48, 1.47, 1.51 degC) and at tt in all 30 samples (1.36 at most), but 1
sample of 30 at slow_cold (2.16 degC) and 9 of 30 at fast_hot (up to 2.52 degC) leave it, all at 115-125
degC and 1.08 V.
*Cause (as far as found):* own runs of the model's bench on the CI's parameters, each part set ideal in
turn: the front end alone gives 1.55 and 1.17 degC for the two worst samples, the integrator's offset
steps the rest (with them at zero: 1.45 and 1.55 degC). What the chopping leaves of them, the halves'
difference, changes with temperature: the ratio (A steps / dVBE) / (U steps / VBE) goes from 10.002 at
-40 degC to 10.081 at 125 degC at fast_hot (10.000 to 10.028 at tt), the U steps' gain falling 1.3 %.
At 27 degC ideal sources in place of the HBT nodes leave the halves' U steps as they are (within 10 uV),
so it lies in the SC network or the OTA. A transient at fast_hot, 125 degC with SUM and the top plate
saved shows it: at the start of a first-half Cu cycle's phi2 (bottom plate from VBE down to VSS) SUM dips
to -0.14 V and the top plate to -0.17 V before the OTA answers, which opens the VSS-tied NMOS switches on
them (RS, TU1; VT about 0.2 V at ff, hot), so that half's Cu packets lose charge (its U gain 0.1214
against 0.1253 in the second half, where the bottom plate rises). Bottom-plate phases rising 1.5 ns
after the top-plate ones (a what-if on the ideal phases) change it by a tenth. At ss, 1.08 V, 125 degC the OTA's NMOS cascodes sit
80 mV into triode (make size): VINT still moves 100-300 uV in the last 200 ns of an alpha*Cu cycle and
the leak reaches 3,000-4,600 ppm a cycle there. And two alpha*Cu steps in a row differ by 30-100 uV
more than the fitted leak explains (the cycle before them, or a leak that is not linear in VINT: the
model's equations hold neither).
*Tried:* those switches at L = 0.5 um (less subthreshold current): the first half's U gain fell further
(0.1164, one transient), dropped; about 300 fF from SUM to VSS (holds the dip): the halves' U gains came
within 1.4 % of each other and model_precise gave at most 1.98 degC at fast_hot (30 samples), 2.16 at
slow_cold as before, but the fast range under mismatch rose to 7.72 and 10.23 degC at sample 14 (offset
steps of -13 mV, a reset level 21 mV low), so it was not taken.
*Fix:* not yet (signoff/pending: precise_error_mismatch). Next: the dip itself (slower bottom-plate edges
in phi2, or the top plates' reference), the OTA's headroom at 1.08 V and 125 degC (ss and ff), and the
model's integrator runs at all three supplies.

Datasheet: a model run without value refused although signoff reported it
---------------------------------------------------------------------------
*Seen:* in a trial of ``make datasheet``'s model sections on a sign-off folder with the own ``signoff sim``
runs of model_precise at tt and no runs at slow_cold and fast_hot, the generator stopped at fast_hot:
"report.json does not say that the run at fast_hot gave no value".
*Cause:* the generator asked report.json to name each corner that gave no value, but signoff's text names
only the first ("N of M runs gave no value: at ...").
*Fix:* the generator counts the runs without a value (nominal corners, or missing samples of a mismatch
row) and requires that number to be signoff's N; any other gap still stops it.

Cost of a whole conversion: the clock block and the comparator's clock shaping (design review D1)
---------------------------------------------------------------------------------------------------
*Seen (own runs, tt, 27 degC, schematic core, the 20 cycles after the start-up counted as the difference
of a 20-cycle and a 0- or 1-cycle run, trap reltol 1e-3 with xmu 0.45):* the landed netlist took 252
accepted and 100 rejected time points, 1,681 Newton iterations and 1.94 s of CPU a cycle for 316 MOS:
531,000 iterations x MOS a cycle, against a budget of about 200,000. tupix_clk held 184 MOS (delay
chains of long-L inverters, flopped controls, gating per line) and tupix_cmp 49, about 20 of them its
own clock shaping (a CK delay, NAND and NOR for tail and reset, two L = 4 um inverters for the inputs'
reconnection).
*Attempt 1 (landed):* tupix_clk made of one delay line: CLK and three delayed copies (e about 2 ns, d
about 10 ns, d + e), each delay one slow inverter and one squaring inverter, and four gates give both
phases early and late (phi1e = CLK & AD, phi1 = AE & ADE, and the complements for phi2), so that a top
plate leads its bottom plate by e at both phase ends and both phase starts (R8, D2) and the gap is d - e
at both edges. The phi1 lines are shared by both sampling capacitors and Cr (an idle capacitor floats
through phi2 with its phi1 charge), the reset's two phi1 lines are one, BSE is a multiplexer of the
comparator's BS and BSB. The comparator takes its clocks from the block (deciding while the late phi1
is on, tracking its inputs in the late phi2, the gap d - e between): no clock shaping of its own. 114
MOS in tupix_clk, 27 in tupix_cmp, 224 in all. Same step control: 234 points, 93 rejected, 1,491
iterations and 1.15 s of CPU a cycle, 334,000 iterations x MOS; but VINT then drifted from the gear
reference by 9 uV a cycle (0.26 % of a step after 19 cycles, below).
*Attempt 2:* Newton's tolerances on that netlist (vntol 1e-5, abstol 1e-10, both): 1-3 % fewer
iterations, VINT 0.28-0.34 % of a step off. Dropped.
*Attempt 3:* ngspice's trtol back at its default 7 (``set xtrtol=7``; with any XSPICE instance ngspice
sets it to 1). A diagnostic run without the controller (its lines from PWL sources, never a product
run) showed that the event-driven instances cost nothing of their own: 55,611 iterations for the 34 us
run with trtol 1 against 56,138 with the controller, and 31,288 with trtol 7. But trtol 7 needs a
tighter reltol to keep VINT: trap 5e-4 with xmu 0.45 biased each step by -134 uV and turned a decision,
trap 2e-4 drifted 0.78 % of a step, trap 1e-4 held 0.044 % at 1,574 iterations a microsecond of the
whole run, 5 % fewer than the chosen setting. Dropped.
*Where it stands (the chosen step control, next note):* 308 accepted and 130 rejected points, 1,740
iterations and 1.45 s of CPU a cycle (with 7 other runs on the machine), 224 MOS: 390,000 iterations x
MOS, 27 % below the landed netlist and about twice the budget. A timed 100-cycle run at tt on the
extracted core (the CI's netlist kind): 302.9 points, 127.7 rejected and 1,723.5 iterations a
microsecond of the whole 114.5 us run, 386,000 iterations x MOS, 177.5 s of CPU. The next levers: the
events after each CLK edge (five a edge, each about 15-20 points: the phase gates, the comparator's
decision, its sampling gates' kick on VINT 3 ns after the CLK rise) and the MOS that only the reset and
mirror cycles use (36 of the clock block's 114).

Step control on the delay-line clock block
------------------------------------------
*Seen:* with the new netlist the benches' step control (trap, reltol 1e-3, xmu 0.45) drifted: VINT at
the end of the 19th cycle 179 uV (0.26 % of a 68.9 mV step) from gear 1e-4 / 20 ns, a bias of 10.8 uV a
step (tt, 27 degC). reltol 1.5e-3 and 2e-3 drifted further (0.42 %, 1.14 %); xmu 0.4 at 1e-3 held
0.063 % at tt but turned a decision at slow_cold, -40 degC and drifted 0.22 % at fast_hot.
*Found:* at fast_hot, 125 degC the reference itself is off: gear 1e-4 / 20 ns lies 0.12 % of a step
from gear 2e-5 / 10 ns, while trap 5e-5 / 10 ns lies 0.026 % from it (the two tight runs agree; gear's
damping biases the looser one).
*Fix:* trap at reltol 5e-4 with xmu 0.45: 0.053 % of a step at tt and 0.087 % at slow_cold (against gear
1e-4 / 20 ns), 0.048 % at fast_hot (against gear 2e-5 / 10 ns), at 1,740 iterations a cycle against
1,491 for the drifting setting. Own runs, 20 cycles after the start-up, `python -m tupix.stepcheck`.

Comparator bench: a pulse source left unchanged by alter
--------------------------------------------------------
*Seen:* cmp_offset's second run (the decision delay at 1 MHz) found no flip of BS at slow_cold: CKB still
pulsed at 20 MHz.
*Cause:* ``alter @vck[pulse] = [ $&vddc 0 ... ]`` left the source as it was, without a message, when the
vector's first value came from a variable (``$&vddc``); the same line with a literal first value, or with
the variable in second place, took effect.
*Fix:* the clocks of the second run start low, so that the variable never comes first (CKB low for the
first 500 ns of each microsecond, its decision at the fall at 1 us); the bench prints the delay from
CKB's fall.

Whole conversion: the trapezoidal stops fall in the comparator's decision (design review G2)
----------------------------------------------------------------------------------------------
*Seen:* on the delay-line clock block nine fast conversions (three corners at -40, 27 and 125 degC, the
extracted core, trap 5e-4 with xmu 0.45) ran whole without a stop, but the precise conversion at tt,
27 degC stopped 375.517 us in ('timestep too small', a step of 1.25e-19 s, naming the first QA unit's
VBIC instance, x45) and reran from the start under gear, and the one at tt, -40 degC stopped 1,823.5 us
in, at a CLK rise itself (its breakpoint), naming the same instance. With more damping (xmu 0.3) the
run at tt, 125 degC stopped 68.521 us in, 21 ns after a CLK rise; the one at tt, 27 degC ran whole. The landed netlist's stop at ss, 1.08 V, 125
degC (schematic core) came at 234.516 us, naming the QA unit too.
*Found (own runs):* both stops, and a third one made by moving the controller's bridge delays from 0.2
to 1 ns (124.516 us), fall 16-17 ns after a CLK rise: in the comparator's decision, with the SR latch
flipping, 3-4 ns after the late phi1 has put the bottom plates on their phi1 inputs. At that instant
in the tt run VBEA is recovering from a dip of 120 mV (0.619 to 0.499 V): after a first-half Cu
transfer the Cu capacitor's bottom plate is at VSS, and phi1 puts it on VBEA, whose current source (QA
and its PMOS) refills 55 fF over tens of ns; QA's current falls about a hundredfold and returns. The
run is deterministic: repeated from the same files it stopped at the same instant. With more damping of
the trapezoidal rule (xmu 0.3 in place of 0.45) the same files ran past the instant to 380 us; gear
never stopped. The device-level reason why Newton fails at every step there is not known: the VBIC
instance is the first to fail, the solver's state at the stop is not saved by ngspice.

Model bench: VBE off by tens of millivolts at -40 degC in the .dc sweeps
-------------------------------------------------------------------------
*Seen:* the first model_precise run on the redesigned clock block and comparator read VBEA at -40 degC as
0.691 V in the second of the six front-end sweeps (0.7235 V in the first and in the old bench), and gave
err_c = 84.7 degC at tt.
*Cause:* the sweeps start in phi1, where the comparator now holds its inputs (TR = P2 low): its 0.2 pF
sampling caps have no DC path, and each sweep's first point, solved from the last sweep's 125 degC state,
converged to a wrong operating point (the same with ideal line sources; with TR high, or without the
comparator, every sweep reads 0.7235-0.7239 V).
*Fix:* the comparator's TR and TRB in tupix/model.py take P2 and CKC through a source that holds TR high
at t = 0 (the .dc, the .op and each transient's operating point) and lets go within 1 ns.

Model bench: XSPICE flip-flops keep their state from one transient to the next
-------------------------------------------------------------------------------
*Seen:* in the model's clock run (three transients of tupix_clk in one ngspice session) TA2 started high
at 27 and 125 degC, where the logic has it low, and the run stopped.
*Cause:* the d_dff that stands for tupix_ctrl's RST took its ic only in the first transient; the second
started from the state that the first left.
*Fix:* ``reset`` before each transient (two transients at one temperature then give the same timing to
the last digit).

Mirror level at 125 degC: +42.5 mV after the clock redesign
-----------------------------------------------------------
*Seen:* model_precise at tt (schematic cells, own run) after tupix_clk and tupix_cmp were redesigned: the
mirror cycle leaves VINT 42.5 mV above its ideal 2*VREF1 - VINT at 125 degC (8.5 mV with the old cells);
at -40 and 27 degC it improved (-15.9 and -12.3 mV against -21.6 and -19.2). In the mirror cycle's phi1,
as TMV connects Cm (880 fF, at VSS) to VINT, VINT falls from 0.51 to 0.10 V within 2 ns and SUM to -0.36
V (-0.30 V with the old cells), which opens the VSS-tied switches on SUM at 125 degC; VINT comes back 64
mV low (30 mV with the old cells).
*Cause:* the comparator now holds its inputs from the end of the late phi2 (TR = P2), about 10 ns before
TMV rises, so its sampling cap is off VINT when Cm arrives; in the old bench the old comparator still
tracked VINT until its CK rose, 1.8 ns after TMV. Not the replay's timing: the same deck with the old
ideal phase times, or with stiff lines, gives 42.2-43.5 mV, and 200 fF added on VINT gives 13.7 mV.
*Fix:* not yet: the cells stand as they are. The error is a level that the model
measures (v_m), so err_c holds (0.35 degC at tt); the 125 degC schedule now takes VINT 176 mV from VREF1
(142 mV before), beyond the OTA's 150 mV. Candidates: Cm's phi1 switch slower than the OTA's recovery, or
Cm precharged towards VREF1 before it meets VINT.

Conversion bench: printed words that signoff reads as a failed run
-------------------------------------------------------------------
*Seen:* the CI run of commit 0f2b0d3 took no value from any of the nine conv_fast runs, and the CI run of
commit 3ff59a8 none from fast_hot at -40 degC, the run that reran under gear; the runs had printed every
figure.
*Cause:* signoff reads a command's output for its own report of a failure: the summary's line
``error: -1.39 degC, within the fast range's row`` began with ``error:``, and the rerun's progress line
quoted ngspice's ``'Timestep too small'``.
*Fix:* the summary says ``read minus bench temperature:``, and the progress line says that the
trapezoidal run stopped with its step at ngspice's floor; tests hold that no summary line begins with
``error`` or reads as a figure, and that the rerun's line quotes no simulator failure.

README's test: the second set-up command emptied the first one's result (design review D6)
-------------------------------------------------------------------------------------------
*Seen:* after ``make test`` a finished ``make convert RANGE=fast TEMP=27`` run's ctrl_log.txt was empty.
*Cause:* tests/test_readme_convert.py ran the README's command in the repository itself, in the user's
run folder build/convert/fast_tt_1.2_27.0, and stopped it once the transient had begun.
*Fix:* the test runs the command as typed in a copy of the tree in pytest's temporary folder
(tests/usertree.py), and a second test puts a finished result where the user's run is kept and shows it
unchanged byte for byte; nothing in ``make test`` writes into build/convert/.

The OTA out of saturation at 125 degC, and the mirror cycle's loop never benched
---------------------------------------------------------------------------------

``make size`` at ss and ff, 1.08 and 1.32 V, -40 and 125 degC (own runs, the cells of commit 2013aae):
at ss, 1.08 V, 125 degC the OTA's NMOS cascodes XMC1/XMC2 sat 80 and 87 mV into triode (the 0.5u/1.5u
PMOS mirror needed 0.70 V of VSG), and at ff, 1.08 V, 125 degC the pair and the mirror had 47-48 mV;
the operating point at ss, 1.32 V, -40 degC did not solve at all (the summing node has no DC path;
``.ic v(xafe.SUM)=0`` as in the conversion bench). Cause: the wide-swing mirror's two margins add up
to VSG(MP) - VDSAT(MP) - VDSAT(MPC), about 0.11 V at ff, 125 degC, while a narrow mirror's large VSG
starves the NMOS cascode at ss, 125 degC. Fix, found over about 250 own ``make size`` runs (about 70 size
variants at three or eight points each): the mirror and the second stage's gates at 1.13u/2u and 1.15u/2u (W/L 0.57), tupix_bias's Rc at about
395 kohm (VBPC) and 160 kohm (VBNC): every OTA device has 50 mV or more at the eight points (the
tightest 50-51 mV). Wider mirrors (1u/1.5u) left the PMOS cascodes at -20 to -30 mV until VBPC was
raised; at L = 3u the pair of margins grew by 5 mV but the Cu loop's phase margin fell to 40 deg.

``ota_ac`` with the mirror cycle's two loops added (own runs, design review G4): on the cells of commit
2013aae the hold loop with Cm on VINT (loop m1) had 48.6 deg of phase margin at fast_hot and 53.3 at
tt, under the row's 55 deg, which the three loops benched before never showed. The 1u + 2u gate that
put Cm on VINT was 5 kohm: Cm's zero sat far above the loop's crossover. Fix: that NMOS at 0.3u/1u
(19-42 kohm, Cm's settling 13 time constants in phi1): loop m1 61-74 deg; the lowest of the five loops
is now the Cu loop, 58.7 deg at fast_hot (63.6 tt, 67.6 slow_cold). A second stage at 6 I gave m1
52-55 deg only, and a longer Miller resistor broke the hold loop.

Model's block runs at two supplies: every transient's sources in the deck doubled its time points
--------------------------------------------------------------------------------------------------
*Seen:* the first deck with the integrator at 1.08 and 1.32 V (design review D4) kept one replay source set
a transient in the deck, six sets chosen by select sources, as the one-supply deck had kept four: a
14-cycle transient took 29 s of CPU at tt, -40 degC (own run, 1.08 V), against 14 s for 12 cycles before.
*Cause:* ngspice sets a breakpoint at every corner of every PWL source, selected or not; the six sets'
edges lie at other instants (each supply's and temperature's delays), so every transient stepped
through all of them.
*Fix:* one set of sources; before each transient the control block alters their points
(``alter @vl_T1[pwl] = [...]``) and the drivers' conductances. The same transient then took 9 s (13
cycles).

Model's step fit: gains from the push taken with the cycle before
-----------------------------------------------------------------
*Seen:* the first schedules with pushed cycles (13 cycles, nine steps for nine parameters, chosen for the
leak's variance and VINT's range alone) gave at tt, 27 degC, 1.20 V (between the runs) Cu gains 2.0 %
apart between the halves (0.12766 and 0.12511, where the one-supply run had them within 0.3 %), an
offset step q1 of -1.89 mV in the first half (-0.23 mV before) and a leak of -190 ppm (own run of
``make model CORNER=tt`` on a state of this work before commit c0f04ca, not committed).
*Cause:* a step also carries what the cycle before it left (the switches that open as it begins,
VINT's settling): tens of microvolts, which the model's offset step of the cycle's kind does not follow
(failures, "Precise error under mismatch": two alpha*Cu steps in a row differ by 30-100 uV more than
the leak explains). The push moves a Cu step by only about 2.2 mV, so 50 uV between the pushed and the
plain U step's predecessors moves g_u by about 2 %.
*Fix:* orders in which every step of one kind in a half follows a cycle of one kind (27 and 125 degC),
and at -40 degC, where no 13-cycle order in VINT's range does, 14 cycles: chosen for the smallest error
of a gain under 50 uV a pair of kinds and 3 uV of noise a step (0.19 %). The same run then gave the
halves' Cu gains 0.05 % apart at 27 degC, q1 -0.15 mV, a leak of 282 ppm, err_c 0.300 degC.

Model's CPU at two supplies: the clock runs (not solved)
--------------------------------------------------------
*Seen:* with the integrator at 1.08 and 1.32 V a model run took 146 s of CPU at tt against 102 s with
one supply (own runs of ``make model CORNER=tt``, commits c0f04ca and 2013aae): the transients' 80
cycles cost about 66 s (42 cycles about 60 s before), the two clock runs 75 s (one, 38 s, before).
*Tried:* the clock runs under trap at reltol 1e-4 in place of gear (own runs of tupix_clk on its loads
at ss, 1.08 V and ff, 1.32 V, -40, 27 and 125 degC, this work's clk_deck): 25 % less CPU (34.4 -> 25.8 s
and 36.4 -> 27.0 s a supply), but delays up to 37 ps and 10-90 % times up to 53 ps from gear's, and
the replay's driver resistances up to 17 % apart (TU2 rising at ff, 125 degC), against a replay that
matches its clock run within 21-25 ps: not taken; the clock runs stay under gear.
*Fix:* not yet. Next: fewer clock-run cycles (the first reset cycle, with the flip-flops' initial
state set to a reset, would give the same edges) or the clock run's loads.

Model's leak at 125 degC: negative where VINT has not settled (not solved)
-------------------------------------------------------------------------
*Seen:* the fits of the two-supply block runs (own runs of ``make model`` at commit c0f04ca) give the leak
of an alpha*Cu cycle at 125 degC as -1,677 and -2,476 ppm at fast_hot (1.08 and 1.32 V) and -207 ppm at
tt, 1.32 V, where -40 and 27 degC give 250-550 ppm and slow_cold, 1.08 V, 125 degC 3,220 ppm (the OTA's
cascodes in triode); at tt a run at 1.20 V (``--supplies 1.08,1.2,1.32``) gave -84 ppm there, the line
between 1.08 and 1.32 V +531 ppm. A negative leak moves VINT away from VREF1.
*Cause (as far as found):* in those transients VINT still moves 140-315 uV over the last 100 ns of a phi2
(vint_settle_uv_125_v108 and _v132 at fast_hot and fast_hot sample 1), so part of a step lands in the
next cycle, in proportion to the step before; the model's equations hold no such term, and the fit,
nine steps for nine parameters at 125 degC, gives it to the leak, the one parameter that sees VINT's
level.
*Fix:* not yet. The precise error at fast_hot did not grow with it (0.66 degC nominal as before, 1.11
against 1.53 degC at sample 1). Next: the settling itself (design review G3, plan's 20 uV), or a
settling share of the previous step in the model's equations, fitted from a longer 125 degC schedule.

Model bench: a pushed .dc sweep off the curve at -40 degC in one mismatch draw
------------------------------------------------------------------------------
*Seen:* ``make model CORNER=slow_cold SEED=15`` (own run, commit 9c58fe2) gave err_c = 13.47 degC (at 85 degC,
1.32 V) and fast_err_c = 13.62 degC, where the other 29 samples gave 0.58-1.81 and 1.82-5.83 degC; its
fits at -40 degC gave Cu gains of 0.19 and offset steps of tens of millivolts.
*Cause:* three of the four .dc sweeps with the 1 uA pushed in, each begun at -40 degC from the last
sweep's 125 degC state, found another operating point at -40 degC (VBE 6.7 mV off the curve, flat
from -40 to -35 degC); the gains taken against those VBE were 50 % high. The sweeps without the push,
and every sweep of the other 34 runs, lay on their curves (second differences 0.04-0.07 mV).
*Fix:* every sweep runs from 125 down to -40 degC (the same draw's sweeps then all lie on their curves,
0.06 mV at most, and agree with the good ascending ones within 0.04 mV), and front_end() refuses a sweep
whose VBE bends by more than 0.5 mV between 5 degC steps, with a test.

Integrator: charge lost below VSS in the hot corners (design review D2, G3)
---------------------------------------------------------------------------
*Seen:* int_step (own runs, ``python -m tupix.intstep`` with the SIGNOFF_* variables set, the bench of
commit c670d8f on the cells of commit 2013aae, schematic core) at ff, 125 degC: the first half's Cu gain
g_u 3.3 % (1.32 V) and 3.8 % (1.08 V) below its 27 degC value, the halves' g_u 4.4-4.6 % apart; a
first-half Cu transfer took SUM to -84 mV and TU to -90 mV (own transient at ff, 1.32 V, 125 degC).
The table at the end of this entry (27 degC: values; -40 and 125 degC: change from 27 degC at that
corner and supply; settle: settle_uv).
*Cause:* Cu's bottom plate fell from VBEA to VSS in about 1 ns, faster than the OTA follows; SUM and the
top plate went below VSS, where the VSS-tied NMOS switches on them conduct at 125 degC.
*Attempts* (int_step at ff, 1.32 V, 125 degC; g_u h0 / h1 and the halves' gap; (1)-(3) with the
gains as the bench of commit 9e909d3 takes them, (4), (5) and the what-if with commit 0c13a3e's):
(1) RU, rhigh of about 400 kohm, in series with Cu's bottom plate: 0.1233 / 0.1255 (-1.7 %; 0.1205 /
0.1257, -4.2 % before), SUM's dip -37 mV; landed. (2) with it XMM2 and XMR2 at 0.3u instead of 1u
(they passed 0.33 of the 0.46 fC lost, design review D2): 0.1239 / 0.1257 (-1.5 %); landed.
(3) 40 kohm of rhigh in series with alpha*Cu's bottom plate as well: 0.1239 / 0.1255, g_a within
0.03 % of (2), within the runs' spread: dropped. (4) with (3), XMRS, XMM2, XMR2 at 0.15u: g_u h0
0.1237 against 0.1238 with (3): dropped. (5) with (2), the four top-plate switches at 0.15u: g_u -1.05 /
+0.79 % from 27 degC against -0.99 / +0.56 % with (2): dropped.
A diagnostic what-if, not a design (ideal 0.1 V source for the OTA's input, the top plates' phi1
switches, the reset and Cm's and Cr's VSS switches, on the cells of (2)): g_u -0.42 / +0.11 %, g_a
-0.02 / -0.08 % at 125 degC, the halves' g_u 0.23 % apart: what is left at ff, 125 degC is the dip.
*Fix:* (1) and (2) (commit f648ac4). With them (same bench, own runs): -40 degC within 0.15 % at every
point that ran; at 125 degC ss, 1.32 V within 0.08 %, but ff, 1.08 and 1.32 V up to 0.98 % (g_u h0
-0.86 / -0.96 %, alpha_eff h1 -0.98 / -0.89 %, the halves' g_u 1.3-1.4 % apart) and ss, 1.08 V up to
1.16 % (g_a -0.95 / -1.16 %, as before the fix: the OTA's cascodes in triode there, design review D3,
are the suspect, not run apart); settle_uv 0.1-7.8 uV but 21-23 uV at ff, 125 degC (the next entry but
one); ss, 1.08 V, -40 degC gave no figure (S2 of the second half stopped at its first time point, 'time
step too small'; with 10 mV in S2 the same cells ran, all within 0.10 %), and the original cells with
the extracted core stopped alike at ss, 1.32 V, -40 degC. Next: the virtual ground above VSS (the
what-if above; it needs a buffer, the mirror network re-referenced and the OTA's input pair checked at
slow_cold, 1.08 V, -40 degC).

Before the fix (bench of commit c670d8f, cells of commit 2013aae, schematic core):

===============  ============  ============  =======  =======  =======  =======  =========  =========
point            alpha_eff h0  alpha_eff h1  g_u h0   g_u h1   g_a h0   g_a h1   g_u h0/h1  settle uV
===============  ============  ============  =======  =======  =======  =======  =========  =========
ss 1.08 V -40 C  -0.01 %       +0.03 %       +0.05 %  -0.02 %  +0.04 %  +0.02 %  +0.00 %    2.2
ss 1.08 V 27 C   9.988         9.984         0.12496  0.12504  1.2482   1.2485   -0.06 %    1.7
ss 1.08 V 125 C  -0.23 %       -0.78 %       -0.73 %  -0.41 %  -0.95 %  -1.19 %  -0.38 %    7.3
ss 1.32 V -40 C  +0.03 %       -0.05 %       -0.00 %  +0.08 %  +0.03 %  +0.03 %  -0.07 %    0.3
ss 1.32 V 27 C   9.992         9.993         0.12496  0.12495  1.2487   1.2487   +0.01 %    0.3
ss 1.32 V 125 C  +0.21 %       -0.05 %       -0.24 %  -0.01 %  -0.03 %  -0.06 %  -0.22 %    0.2
ff 1.08 V -40 C  -0.44 %       +0.02 %       +0.49 %  +0.01 %  +0.05 %  +0.04 %  -0.07 %    0.1
ff 1.08 V 27 C   10.039        9.985         0.12433  0.12501  1.2481   1.2482   -0.54 %    0.7
ff 1.08 V 125 C  +3.47 %       -1.42 %       -3.69 %  +0.55 %  -0.35 %  -0.88 %  -4.74 %    7.8
ff 1.32 V -40 C  -0.32 %       +0.10 %       +0.36 %  -0.06 %  +0.04 %  +0.04 %  -0.06 %    0.2
ff 1.32 V 27 C   10.034        9.986         0.12443  0.12504  1.2485   1.2486   -0.49 %    0.9
ff 1.32 V 125 C  +3.39 %       -1.27 %       -3.52 %  +0.55 %  -0.25 %  -0.73 %  -4.51 %    6.4
===============  ============  ============  =======  =======  =======  =======  =========  =========


int_step: a bench too coarse for a 0.15 % acceptance
----------------------------------------------------
*Seen:* (a) with A and U cycles alternating and dVBE = 0 in the g_a setting, VINT walked up to 0.32 V
from VREF1 (own run, ss, 1.08 V, 125 degC); (b) with pushes of 20 mV (g_u) and 10 mV (g_a), two runs at
ff, 1.32 V, 27 degC that differed only in a subcircuit the transient does not use (schematic and
extracted core; VBE equal within 1 uV) gave g_u 0.33 % apart (own runs, bench of commit 0c13a3e).
*Cause:* (a) the U steps alone moved VINT in that setting; (b) the steps' simulation error, a few uV a
step, against a 2.5 mV difference of steps.
*Fix:* a fixed schedule from a first-order modulator on the nominal steps, the same in the three
settings, g_u from both pushed 50 mV (the same two runs 0.04 % apart, g_a 0.004 % with VBEB pushed 20
mV; commit c670d8f); VINT stayed within 0.18-0.22 V of VREF1 (vint_span_mv). At 20 mV the second half's
g_a transient at ss, 1.08 V, -40 degC found no operating point (every int_step transient there starts
from ngspice's transient operating point once gmin and source stepping have failed), so the bench now
pushes VBEB 10 mV; the tables in the entry above were made at 20 mV. ``chgtol = 1e-15`` at the old pushes gave 0.13 % for 1.5 times
the CPU (not taken).

Held phi2: the idle capacitor's floating plate leaks into SUM
--------------------------------------------------------------
*Seen:* in a phi2 held 1 us longer (int_step's settling cycles, ff, 1.32 V, 125 degC, own run on the
cells of commit 2013aae), VINT drifts 1.5 mV/us in an alpha*Cu cycle and -0.7 mV/us in a Cu cycle; in the Cu cycles of the first half 0.14 fC a
cycle flows into SUM through the idle alpha*Cu's top-plate switch XMTA2 (own ammeter run on the cells of
commit f648ac4), more than through XMRS, XMM2 and XMR2 together (0.04 fC).
*Cause:* the idle capacitor floats through phi2 (the gated phi2 lines, one shared phi1): its bottom plate
is moved by its switches' feedthrough as phi1 ends (about +20 mV on alpha*Cu's) and then discharged by
the off phi2 switch, its top plate follows, and the top-plate switch between it and SUM conducts.
*Fix:* not yet. It enters int_step's offset steps q more than its gains (the incremental gains change
little: the top-plate switches at 0.15u, attempt (5) above, did not move them); settle_uv fits a line
to the held phi2 to set this drift apart, and at ff, 125 degC its bend still reads about 20 uV. The cure
named so far is outside tupix_sc: the idle capacitor's top plate held on VSS through phi2 (tupix_clk's
phase gating and one more phi1 line a capacitor).

Trapezoidal stops: not the clock's breakpoint
----------------------------------------------

*Seen:* the landed netlist's conversion at fast_hot, -40 degC (the files of the CI run of commit
a712ebb, rerun here) stops at 121.500 us exactly, the start of a CLK rise, where the pulse source sets a
breakpoint; the solver takes no step there at all (timestep 1.25e-19). On the fifth landing's OTA and Cm
switch a whole precise run at tt, 27 degC stopped at 1,485.5 us, again a CLK rise.
*Tried:* the same fast_hot files with a clock of no breakpoints (a B source, tanh of a sine, 2 ns
from 10 to 90 %, rising at 0.5 us + k us): it stopped earlier, at 5.958 us, late in a phi1. The stop
moves with the stimulus and is not the breakpoint's doing; gear still never stops. Cause not found;
conversions keep the rerun under gear.
