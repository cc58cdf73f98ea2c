# Tupix: die-temperature sensor IP on IHP SG13G2

Tupix turns die temperature into a 12-bit code for the dark-current and black-level compensation of a
CMOS image sensor, on IHP SG13G2 (sg13_lv devices, 1.08-1.32 V, a 1 MHz clock). An npn13G2 front end and
a first-order incremental charge-balancing converter give the count N1 of N cycles, and one readout
formula turns it into degrees: a fast range (N = 256) for frame-by-frame tracking and a precise range
(N = 2048) whose specification is +-2.0 degC from -40 to 125 degC after one offset trim.

```
              VBP                      VBEA/VBEB               SUM        VINT
 tupix_bias ------> tupix_core (1:8 mirror, QA/QB) ---> tupix_sc (Cu, 10 Cu, Cint = 8 Cu, <--> tupix_ota
   | VREF1, VBN, VBPC, VBNC                 ^ SWAP       Cm = Cr = 16 Cu)  ^ phases        | VINT
   +---------------------------------------------------------------> tupix_cmp <---------+
                                            |          late phi1, phi2 ^    | BS, BSB
 CLK -----------------------------------> tupix_clk (one delay line: phases, gating, BSE) --> BSE, CKC
                                            ^ INT_RST HALF MIR                                |
                                     tupix_ctrl (rtl/tupix_ctrl.sv, clocked by CKC, counts BSE) <--+
                          host: rst_n, start, range --> tupix_ctrl --> done, code[11:0]
```

QA and QB (four units each) take I and 8I from the 1:8 PMOS mirror and give VBE and dVBE; the converter
integrates -VBE and +alpha*dVBE (alpha = 10) and counts N1, and the readout formula gives

    T = A*mu - B + C*(mu - mu0)^2,  mu = (N1 - 1/2)/(N - 1)     (A, B, C, mu0 fitted at typical: model/readout.inc)

Both ranges are one chopped conversion: two halves of N/2 cycles; in the second half the HBT currents
swap, the Cu path's sampling order reverses and the comparator's sense inverts, and between the halves one
mirror cycle carries the integrator's state across, mirrored about VREF1 (VINT -> 2*VREF1 - VINT), so that
the halves add up to one conversion with a one-count band whatever the OTA's offset makes of each half.
The integrator starts at the comparator threshold, so the readout takes the band's centre,
mu = (N1 - 1/2)/(N - 1).

## Pins and the host's sequence

Two parts: the analog front end `tupix_afe` (spice/tupix_afe.spice, ports in its order) and the
conversion controller `tupix_ctrl` (rtl/tupix_ctrl.sv). The host feeds VDD, VSS and CLK and drives
rst_n, start and range; it reads done and code.

| tupix_afe | kind | function |
|---|---|---|
| VDD | supply | 1.08-1.32 V |
| VSS | supply | ground |
| CLK | in | 1 MHz conversion clock (phi1 while high), one cycle a conversion step |
| CKC | out | tupix_ctrl's clock: rises as the late phi2 ends each cycle |
| INT_RST, HALF, MIR | in | from tupix_ctrl: integrator reset; second half; the mirror cycle |
| BSE | out | the bit used (BS xor HALF), counted by tupix_ctrl |
| VBEA, VBEB, VINT | bench | the HBT nodes and the integrator output, brought out for benches |

| tupix_ctrl | direction | function |
|---|---|---|
| clk | input | tupix_afe's CKC |
| rst_n | input | from the host: asynchronous reset, active low |
| start | input | from the host: start (two-flop synchroniser); held high, conversions follow each other |
| range | input | from the host: 0 fast (N = 256), 1 precise (N = 2048); taken when RESET begins |
| bse | input | tupix_afe's BSE |
| int_rst, half, mir | output | to tupix_afe's INT_RST, HALF, MIR |
| done | output | to the host: high for one cycle when code is new |
| code[11:0] | output | to the host: N1 * 8 (fast) or N1 (precise); holds until the next done or rst_n |

The host's sequence (cycle counts of rtl/tupix_ctrl.sv; one cycle is 1 us at the 1 MHz clock that the
specification sets and every run used; no other frequency was run):

1. Reset: rst_n low with start low (IDLE at once: int_rst high, done low, code 0); release rst_n while
   start is low.
2. Start with range: set range, then raise start. RESET begins at the third CKC edge that sees start
   high (2-3 cycles after start rises), and range is taken there; keep range steady until done.
3. Wait for done: RESET (2 cycles), N/2 cycles, the mirror cycle, N/2 cycles; done rises 259 cycles after
   RESET begins in the fast range (259 us) and 2051 in the precise range (2.051 ms). In the CI run of
   commit a712ebb (conv_fast at tt, 27 degC) rst_n rose at 9.7 us with start high (conv.sp) and done came
   at 271.504 us (ctrl_log.txt): the CKC edges of 10.5 and 11.5 us fill the synchroniser, RESET begins at
   12.5 us (where conv.sp's average supply current starts), and done follows 259 cycles later. The
   summary of make convert prints as "conversion time" the conversion and mirror cycles alone (257 or
   2049 us), without the two RESET cycles.
4. Read code at or after done: N1 = code/8 (fast) or code (precise), T from the formula above; in the
   precise range subtract the trim offset (one precise reading at a known temperature, 27 degC in every
   figure here: offset = reading - 27 degC, kept by the host). With start held high the next conversion
   follows at once: one every 260 cycles (fast) or 2052 (precise). start passes the same synchroniser
   when it falls: for a single conversion, lower start once RESET has begun and at least two cycles
   before done. A start still high one cycle before done begins another conversion in the cycle after
   done, with the range then on the range pin.

doc/datasheet.rst has the same with the run's phase timing, the trim and every figure's plot.

## Results

Tags: **schematic** (transistors with junction areas and estimated wire loads), **extracted** (the drawn
core, `make core`: layout, the kit's DRC, LVS, extraction with selft = 0 added), **model** (the
real-number model, model/tupix_model.sv with the real controller, its parameters from block runs of the
same corner and sample: the extracted core and the schematic bias, SC network, OTA and comparator, the
switch phases replayed from a transistor run of tupix_clk in the same bench run; tupix/model.py). "CI" is
`.ci/run` on a clean clone of commit fcec11e with an empty HOME (`signoff run` on signoff/core.toml and
signoff/tupix.toml; the conversions there use the extracted core); "signoff sim" is
`signoff sim signoff/tupix.toml BENCH --corner C`; "own run" is `python -m tupix.conv` (or
`tupix.model`) outside CI.

| figure | value | limit | corner | tag | run |
|---|---|---|---|---|---|
| fast_error (conv_fast.err_c) | tt: 1.39 (-40), 1.29 (27), 0.77 (125) degC; slow_cold: 1.39 (-40, rerun under gear), 1.29, 2.07; fast_hot: 1.25 (-40, rerun under gear), 1.44, 0.77 | <= 6 degC | all | extracted core, rest schematic | CI |
| model_agreement (conv_fast.count_diff: the model on the same conversion) | 0 counts at all nine points | <= 2 counts | all | model against extracted core | CI |
| fast_error_tt_stretch | 0.77 to 1.39 degC | <= 3 degC (stretch) | tt | extracted core | CI |
| conv_fast cost a microsecond (the whole run of 270.3 us) | trap runs (seven): 285.5-308.9 accepted and 120.7-126.6 rejected points, 1,677-1,822 Newton iterations, 224 MOS, 375,600-408,200 iterations x MOS, 374-409 s of CPU a run; fast_hot and slow_cold at -40 degC stopped and reran under gear: 718.5 and 708.7 points, 3,391 and 3,334 iterations, 1,102 and 948 s with the stopped try; 72-154 s each for the model's run on the same conversion | (plan: about 200,000 iterations x MOS; signoff/pending cycle_cost) | all | extracted core | CI |
| mirror_err_mv (VINT after the mirror cycle against 2*VREF1 - VINT) | -15.1 to -4.4 mV over the nine points (+67 and +75 mV at 125 degC before Cm's phi1 switch became 0.3u/1u: doc/failures.rst) | (about +-20 mV, plan) | all | extracted core | CI |
| precise_error (model_precise.err_c, one offset trim at 27 degC, 1.20 V) | tt 0.39, slow_cold 1.11, fast_hot 0.38 degC | <= 2 degC | all | model | CI |
| precise_error_mismatch (30 samples a corner) | at most 1.00 (tt, sample 1), 1.48 (slow_cold, sample 2), 0.90 degC (fast_hot, sample 1): 0 of 90 outside | <= 2 degC | all | model | CI |
| precise_error_stretch | 0.39 / 1.11 / 0.38 degC (missed at slow_cold) | <= 1 degC (stretch) | all | model | CI |
| fast_error_mismatch_model (fast range on the model, 30 samples a corner, no trim) | at most 4.43 (tt), 5.86 (slow_cold, sample 13), 4.04 degC (fast_hot) | <= 6 degC | all | model | CI |
| model parameters at 27 degC (model_precise, nominal) | tt: alpha_eff 10.0008 / 9.9988 and Cu/Cint 0.12495 / 0.12498 (first / second half), comparator offset -0.48 mV; over the 90 samples alpha_eff 9.977-10.034, comparator offset -5.5 to +3.5 mV; at 125 degC against 27 degC (1.08 / 1.32 V): alpha_eff +0.06 / +0.02 % (tt), +0.04 / +0.15 % (slow_cold), -0.09 / -0.26 % (fast_hot), the halves' Cu gains 0.27 / 0.12, -0.08 / -0.14, 1.93 / 1.48 % apart; VINT's move over phi2's last 100 ns at 125 degC 25-90 uV | (model inputs) | all | model | CI |
| model's clock replay (model_precise, tt) | the replayed lines within 20 ps of the transistor run of tupix_clk (replay_err_ns 0.020) | | tt | model against schematic tupix_clk | CI |
| model_precise cost | clock runs of tupix_clk and 80 integrator cycles a run, at 1.08 and 1.32 V (1.20 V on the line between); 139-172 s of CPU a run, about 234 CPU-minutes for the 93 runs | (plan F3: about 40 cycles; D4: about 60, missed) | all | model | CI |
| cost of a cycle before and after (20 cycles after the start-up) | landed netlist: 252 accepted and 100 rejected points, 1,681 iterations, 316 MOS, 531,000 iterations x MOS (trap 1e-3, xmu 0.45); delay-line clock block: 308 and 130, 1,740 iterations, 224 MOS, 390,000 (trap 5e-4, xmu 0.45, the setting that holds VINT); the fifth landing's cells, the whole conv_fast at tt, 27 degC in CI: 302.8 and 126.6, 1,741 iterations, 224 MOS, 390,000 | about 200,000 (plan; missed: signoff/pending cycle_cost) | tt | schematic; extracted core in CI | own runs on the cells of commits faf23f3 and f93f1af (doc/failures.rst); CI |
| timed 100-cycle run | 302.9 accepted and 127.7 rejected points, 1,723.5 iterations a microsecond of the 114.5 us run, 224 MOS (386,000), 177.5 s of CPU, step_retries 0 | | tt | extracted core | own run, `--stop-cycles 100`, cells of commit f93f1af, trap 5e-4, xmu 0.45 |
| step control (20 cycles against gear) | trap 5e-4, xmu 0.45: VINT within 0.053 % of a step at tt, 0.087 % at slow_cold (gear 1e-4 / 20 ns), 0.048 % at fast_hot (gear 2e-5 / 10 ns; gear 1e-4 is itself 0.12 % off there); trap 1e-3, xmu 0.45 drifted 0.26 % at tt | 0.1 % of a step | all | schematic | own runs, `python -m tupix.stepcheck`, cells of commit f93f1af |
| precise_tt, power (conv_precise) | not in CI: the trapezoidal precise runs stop (tt, 27 degC at 375.5 us; -40 degC at 1,823.5 us; with xmu 0.3, 125 degC at 68.5 us: signoff/pending); the one whole run, tt, 27 degC, xmu 0.3: N1 = 956 (479 + 477), 27.15 degC read (0.15 degC off), 32.07 uW, mirror error +0.45 mV, 308.8 points, 124.5 rejected, 1,828 iterations a microsecond (409,500 iterations x MOS), 3,288 s of CPU; the model on the same conversion: 956, count_diff_precise 0 (111 s of CPU); on the fifth landing's OTA and Cm switch (cells of commit 147039e) the run at tt, 27 degC stopped at 1,485.5 us | <= 2 degC, <= 100 uW | tt | extracted core | own runs, cells of commit f93f1af |
| supply_shift (fe_supply.shift_c) | worst 0.187 degC (slow_cold) | <= 0.5 degC | all | extracted | CI (both configurations) |
| drawn core (tupix_core) | 3327 um2; 0 DRC errors, LVS match | | | extracted | CI (signoff/core.toml) |
| ota_gain (ota_ac.gain_db, lowest of five loops) | 77.4 dB tt, 79.7 slow_cold, 74.9 fast_hot | >= 60 dB | all | schematic | CI |
| ota_phase_margin (ota_ac.pm_deg, lowest of five loops: alpha*Cu, Cu, hold, the mirror cycle's phi1 with Cm and phi2) | 65.7 deg tt, 67.6 slow_cold, 60.6 fast_hot | >= 55 deg | all | schematic | CI |
| bias_settle (bias_start.settle_us) | 0 us at every corner | <= 20 us | all | schematic | CI |
| bias_dip (bias_dip.settle_us) | worst 0.92 us (dips to 0 V and to the highest level that stops the loop) | <= 20 us | all | schematic | CI |
| fast_fe_mismatch (front end, 30 samples) | 1.50 degC (worst of 30) | <= 6 degC | tt | extracted core | CI |
| clk_gap / clk_early / clk_early_start / clk_ctl_window | 8.07-10.17 / 2.02-2.11 / 1.99-2.32 / 8.07-10.17 ns | 5-30 / >= 1 / >= 1 / >= 3 ns | all | schematic | CI |
| tupix_clk / tupix_cmp size and current | 114 MOS (184 before), 0.29-0.72 uA at 1 MHz; 27 MOS (49 before) | | all | schematic | CI (clk_gap, cmp_offset) |
| cmp_offset (30 samples) / cmp_delay | -2.67 to +2.73 mV / 2.85-9.90 ns | +-5 mV / <= 30 ns | tt / all | schematic | CI |
| logic_bench / logic_reset (logic_tb) | 0 failed checks / 0 unknown outputs after reset; the faults ctrl_half_low and ctrl_mir_unreset caught | 0 / 0 | | RTL with the model's core | CI |
| logic_setup_slack / logic_hold_slack / logic_route_violations (logic_flow) | 1.95 ns / 0.125 ns / 0 (stock ORFS, ihp-sg13g2, slow and fast, 5 % derate) | >= 0 / >= 0 / 0 | | routed tupix_ctrl | CI |
| ideal converter (make model IDEAL=1) | band 0.947-0.951 counts, -0.47 to +0.49 about the readout's centre, at -40/27/125 degC, both ranges; 1.90-1.97 counts with a reset between the halves | one count (plan F1) | | model core | own run (the model core, unchanged by this landing) |
| int_step (each half's gains at -40 and 125 degC against 27 degC, design review G3) | within 0.15 % at ss, 1.08 and 1.32 V (largest 0.10 %) and at ff, -40 degC (0.12 %); at ff, 125 degC alpha_eff +0.59 / -0.92 % (1.08 V) and +0.82 / -0.83 % (1.32 V), the first half's Cu gain -0.78 / -0.98 % (-3.7 / -3.5 % before the fifth landing); settle_uv 2.7 / 1.6 uV at ss, 23.0 / 20.1 uV at ff, 125 degC | 0.15 %, 20 uV (design review G3) | ss, ff | schematic | own runs of `python -m tupix.intstep` (its bench of commit c670d8f) on the merged cells of commit 601cc2a (not in CI: no row uses int_step) |
| OTA headroom (make size at ss and ff, 1.08 and 1.32 V, -40 and 125 degC) | every OTA device 50 mV or more of VDS - VDSAT (tightest 50-51 mV: the mirror and XMPC2 at ff, 125 degC, XMC2 at ss, 1.08 V, 125 degC, the sinks at ff, 1.08 V, 125 degC); FINDING: none at the eight points | 50 mV (design review D3) | ss, ff | schematic | own runs, commit 147039e |
| fast_error, five mismatch draws (conv_fast at 27 degC) | N1 = 119, 120, 120, 119, 120 (seeds 1-5): 1.29, 1.44, 1.44, 1.29, 1.44 degC | <= 6 degC | tt | schematic | own runs on the landed netlist before the clock block's redesign (trap 3e-4), not rerun; entered in commit 8849261, the codes read through the readout's centre in commit 23f8e6d |
| crossings (slow and cold, fast at 1.08 V and hot, passives against MOS) | every row held; the OTA missed its 70 dB design target at ff, 1.08 V, 125 degC | | | schematic | doc/crossings.rst (commits 9d3d326 and ccd3235), made before the clock block's redesign, not rerun |

The CI run of commit fcec11e (clean clone, empty HOME): signoff/core.toml SIGNOFF PASS, pytest 326 passed,
signoff/tupix.toml SIGNOFF OPEN (23 of 25 items of its spec check met; open, on `signoff/pending`:
precise_tt and power, whose bench conv_precise is not in CI); four faults caught in signoff/tupix.toml
(bias_startup_open, ctrl_half_low, ctrl_mir_unreset, alpha_cu_short) and core_wrong_side in
signoff/core.toml; CI wall time 3541 s (the 80-minute bar met), CI CPU total 389.9 min. The CI run of
commit b277b5e before it, on the same cells, gave the same figures and failed only because
precise_error_mismatch, met there, still stood on the pending list (signoff fails a pending row that
nothing fails under).

Every row of the specification is judged by the CI run at every corner; what is not met or not built
stands in `signoff/pending`, which CI prints. The cause of the first landing's stopping transients
(design review R9), the cost of a conversion and the clock block's redesign for it, the step control,
the trapezoidal runs' stops (in the comparator's decision or at a CLK rise) with their rerun under gear,
and the readout's centring are in doc/failures.rst; the review's rows with the runs that
cover them in doc/design_review.rst. doc/datasheet.rst is generated by `make datasheet` from a CI run.

## Set-up (two commands)

    make convert RANGE=fast TEMP=27     # one whole fast conversion on transistors at typical, then the model on it (about 9 min of CPU, 11 min of wall time)
    make test                           # the drawn core, pytest, then signoff run on every configuration (about 59 min of wall time, 390 CPU-minutes)

What to expect, from the CI run of commit fcec11e (`.ci/run` on a clean clone, which runs `make test`):
3541 s of wall time with the set-up of `.venv`, 389.9 CPU-minutes in all; make core's DRC check passed
and its LVS matched; pytest 326 passed; `signoff run signoff/core.toml` ended **SIGNOFF PASS**;
`signoff run signoff/tupix.toml` ended **SIGNOFF OPEN**: every row met but precise_tt and power, open and
on `signoff/pending` (their bench, a precise conversion on transistors, is not in CI). SIGNOFF OPEN is the
verdict to expect until those rows are met. At the same point as the first command (tt, 1.2 V, 27 degC,
but with the extracted core), that run's conv_fast read code 952, -1.29 degC against the row's +-6 degC,
the model's code 952 (count_diff 0), in 384 s of CPU for the transistors and 151 s for the model.

`make convert` (the first call also makes `.venv`, about 20 s) prints, while ngspice runs, a progress
line every 30 s (conversion cycles done of 256, wall time, the time left at the rate so far); then the
figures as `name = value` lines, which signoff reads: code, mu, t_c, err_c, n1_first, n1_second,
vint_end_first_v, vint_mirrored_v, mirror_err_mv, power_uw (both ranges), ngspice's counts a
microsecond of simulated time (one clock cycle: points_per_cycle, rejected_per_cycle,
iterations_per_cycle), mos (the MOS instances of the flattened circuit) and iterations_x_mos, cpu_s,
step_retries and the model on the same conversion (model_code; count_diff in the fast range,
count_diff_precise in the precise range); last a
block headed `Summary`: the temperature read and the bench temperature, the error beside the row's
limit (fast: within +-6 degC, untrimmed, typical constants; precise: the untrimmed error, the +-2.0 degC
row holding after the one offset trim at 27 degC, which is the user's step), the code, the conversion
time (256 or 2048 cycles of the 1 MHz clock plus the mirror cycle: 257 or 2049 us; with the two RESET
cycles before them, done comes 259 or 2051 us after RESET begins, as in Pins and the host's sequence),
the supply power,
the CPU and wall time, the point that ran, the core netlist (the schematic cells of spice/; under
signoff, the netlist it hands, with the extracted core) and the run folder,
build/convert/RANGE_PROCESS_VDD_TEMP[_seedN]/ (conv.log is ngspice's log, ctrl_log.txt the
controller's code). This command typed in a clean clone of commit 3ff59a8 (own run, the schematic cells) took 10.6 min of wall time (about 20 s of it making .venv) and 528 s of CPU (414 s the transistors, 114 s the model): N1 = 120 (60 + 60), code 960, 28.44 degC read at 27 degC (+1.44 degC), 32.1 uW, mirror error +4.2 mV, 304.9 accepted and 128.1 rejected points and 1,745 iterations a microsecond for 224 MOS instances (390,900 iterations x MOS), the model's code 952 (count_diff 1). A 5-cycle rate run, `python -m tupix.conv --range fast --stop-cycles 5 --dir DIR`, takes about 35 s.

`make test` needs the tool `signoff` (the project's sign-off, on PATH). Only its last line
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.
Its pytest runs the conversion command above as typed in a copy of the tree in a temporary folder
(tests/test_readme_convert.py) and never writes into build/convert/, where a finished run is kept.
The kit (ihp-sg13g2 under $PDK_ROOT), ngspice 45 with d_cosim, Icarus Verilog and python3 are used as
installed on the machine; Python packages go into `.venv` in the clone (`make setup`).

## Other targets

    make size CORNER=tt                       # operating points of every MOS device: ID, |VDS|, VDSAT, margin, |VGS| - VT, gm/ID, kind (about 8 s)
    make bench CORNER=ss VDD=1.08 TEMP=-40    # the block benches at one point, one line of figures each (about 6 min at tt: 2 for the seven decks, 4 for int_step)
    make convert RANGE=precise TEMP=125       # a precise conversion, printed as above (about an hour of CPU; a stop of the trapezoidal run reruns it under gear, about 2.5 times as long)
    make readout                              # refit model/readout.inc at typical (generated file; not timed here)
    make core                                 # drawn core: GDS, the kit's DRC, LVS, extraction; last line DRC errors, LVS result, area (about 21 s)
    make core-plot                            # doc/plots/core_layout.png from the built GDS
    make logic                                # the controller's self-checking bench and reset test (Icarus, about 1 s)
    make model CORNER=tt                      # the model with block-run parameters (schematic cells): err_c, fast_err_c and the parameters at 27 degC, the error curve in build/model/ (about 150-170 s of CPU: 139-172 s a run in the CI run of commit fcec11e, about 75 s of it the clock runs of tupix_clk at two supplies)
    make model CORNER=slow_cold SEED=3        # the same under one mismatch draw (about as long)
    make model IDEAL=1                        # the model as an ideal converter: the one-count band at -40/27/125 degC
    make flow                                 # tupix_ctrl through the stock OpenROAD flow, slow and fast corners (not timed here)
    make datasheet RUN="CI run of commit X" SIGNOFF_OUT=build/signoff   # doc/datasheet.rst from a sign-off run (about 6 s)

make size marks each device's kind, read from the netlist (switch: gate on a line of the clock block;
diode: drain on gate; stack: the lower unit of a series pair on one gate; logic: a CMOS inverter pair; clocked: a branch under a head or
tail switch; the rules in tupix/size.py), where a negative margin is by design, marks FINDING on any other
negative margin, and counts both on its last line: at tt 11 negative margins, all by design (switch 7,
clocked 3, stack 1), FINDING: none, in 7.6 s (own run on the tree of commit d6c631a). make core's last
line, in its own run on the tree of commit 65edd1e (21 s of wall time): DRC 0 errors, LVS match, area
50.56 um x 65.81 um = 3327 um2, as signoff/core.toml's lvs check gave in the CI run of commit a712ebb; a
missing or unparsed report fails the target. make datasheet fills the words of doc/datasheet.rst.in with
the tables and plots of the sign-off folder that it is given (read only) and stops, writing nothing, on a
missing or unparsed input (6 s for the CI run of commit a712ebb's folder, with its three .noise runs).

CORNER names one point, the same in make convert, bench, size and model: `tt` (tt at 1.2 V, 27 degC),
`slow_cold` (ss at 1.08 V, -40 degC) and `fast_hot` (ff at 1.32 V, 125 degC), the locked corners of
signoff/tupix.limits.toml; `ss` and `ff` name slow_cold and fast_hot (so `make convert CORNER=ss` runs
at 1.08 V and -40 degC, no longer at 1.2 V and 27 degC). The passives and the HBT follow the MOS side
(typ, wcs, bcs). VDD (1.08 to 1.32 V) and TEMP (-40 to 125 degC) given on the command line override the
corner's, and the output says which point ran; outside those ranges a run is refused, and
ALLOW_OUTSIDE=1 runs it with a warning line. make model sweeps temperature and supply itself and takes
neither. SEED=N (a positive integer) takes one mismatch draw of the kit (convert, bench, size, model).
RANGE is fast or precise; PASSIVES (make bench, a crossing) typ, wcs or bcs, with BENCHES naming the
benches (int_step takes no PASSIVES or SEED); NO_MODEL=1 leaves the model's run on the same conversion out of make
convert (it needs VDD 1.08, 1.2 or 1.32). Every argument is checked before any simulation: a bad one
gives one line on stderr (then make's own `Error 2` line) and exit status 2.

`.ci/run` is the CI entry: it sets up the venv and runs `make test` (which builds the drawn core first,
then starts `signoff run signoff/tupix.toml`, the longest, in the background beside pytest and
`signoff run signoff/core.toml`, and prints its report last), then prints the CI's wall time and CPU total.

## Layout of the tree

    spice/    one block a file; tupix_afe.spice wires them      rtl/      tupix_ctrl.sv
    benches/  ngspice decks and the d_cosim wrapper              tupix/    measurement code (Python)
    model/    tupix_model.sv, readout.inc (make readout)        signoff/  configuration, locked limits, pending
    flow/     ORFS configuration and constraints of tupix_ctrl
    doc/      datasheet.rst (generated from datasheet.rst.in), design_review.rst, failures.rst, plots/
    tests/    pytest, cases/, faults/
    layout/   core.py (gdstk), pcells.py and plot.py (KLayout), core_report.py (make core's last line)
