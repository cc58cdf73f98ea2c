# Tupix: die-temperature sensor IP on IHP SG13G2

Tupix turns die temperature into a code for the dark-current and black-level compensation of a CMOS
image sensor. An npn13G2 front end (QA, QB: four units each, fed I and 8I by a 1:8 PMOS mirror) gives
VBE and dVBE; a first-order incremental charge-balancing converter integrates -VBE and +alpha*dVBE
(alpha = 10) into a count N1, and the readout formula turns mu = N1/N into degrees:

    T = A*mu - B + C*(mu - mu0)^2     (A, B, C, mu0 fitted at typical: model/readout.inc)

Both ranges are one chopped conversion: two halves of N/2 cycles (N = 256 fast, 2048 precise); in the
second half the HBT currents swap, the Cu path's sampling order reverses and the comparator's sense
inverts, and between the halves one mirror cycle carries the integrator's state across, mirrored about
VREF1 (VINT -> 2*VREF1 - VINT), so that the halves add up to one conversion with a one-count band whatever
the OTA's offset makes of each half. The readout takes the band's centre: the integrator starts at
the comparator threshold, so mu = (N1 - 1/2)/(N - 1). The precise range
has one offset trim at 27 degC. Supply 1.08-1.32 V (sg13_lv devices), 1 MHz clock.

```
              VBP                      VBEA/VBEB               SUM        VINT
 tupix_bias ------> tupix_core (1:8 mirror, QA/QB) ---> tupix_sc (Cu, 10 Cu, Cint = 8 Cu, <--> tupix_ota
   | VREF1, VBN, VBPC, VBNC                 ^ SWAP       Cm = Cr = 16 Cu)  ^ phases        | VINT
   +---------------------------------------------------------------> tupix_cmp <---------+
                                            |                        ^ CK   | BS
 CLK -----------------------------------> tupix_clk (phases, gating, BSE = BS xor HALF) ----> BSE, CKC
                                            ^ INT_RST HALF MIR                                |
                                     tupix_ctrl (rtl/tupix_ctrl.sv, clocked by CKC, counts BSE) <--+
```

## Results

Tags: **schematic** (transistors with junction areas and estimated wire loads), **extracted** (the drawn
core, `make core`: layout, the kit's DRC, LVS, extraction with selft = 0 added), **model** (the
real-number model: not built yet). "CI" is `.ci/run` on a clean clone of commit 8849261 with an empty
HOME (`signoff run` on signoff/core.toml and signoff/tupix.toml; the conversions there use the extracted
core); "signoff sim" is `signoff sim signoff/tupix.toml BENCH --corner C`; "own run" is
`python -m tupix.conv` (schematic core) outside CI.

| figure | value | limit | corner | tag | run |
|---|---|---|---|---|---|
| fast_error (conv_fast.err_c) | tt: 0.28 (-40), 0.16 (27), 1.88 (125) degC; slow_cold: no value at -40 (ngspice stops, pending), 0.16 (27), 0.94 (125); fast_hot: 2.91 (-40, after one rerun), 2.88 (27), 4.71 (125) | <= 6 degC | all | extracted core, rest schematic | CI |
| fast_error at -40 degC, schematic core | tt 0.28, slow_cold 0.28, ff 1.32 V 2.91 degC | <= 6 degC | -40 degC | schematic | own runs |
| fast_error_tt_stretch | 0.16 to 1.88 degC | <= 3 degC (stretch) | tt | extracted core | CI |
| fast_error, five mismatch draws (conv_fast at 27 degC) | 0.16, 2.88, 2.88, 0.16, 2.88 degC (seeds 1-5; N1 = 119 or 120, one count = 2.7 degC) | <= 6 degC | tt | schematic | own runs, `python -m tupix.conv --range fast --corner tt --seed S` |
| mirror_err_mv (VINT after the mirror cycle against 2*VREF1 - VINT) | -20.1 to +25.1 mV over the eight points that ran; mismatch draws -7.9 to -36.3 mV | (about +-20 mV, plan) | all | schematic | CI; own runs |
| conv_fast cost a cycle | 395-429 accepted points, 2,248-2,660 Newton iterations; 1,857-2,804 s of CPU a run (8 runs at once on 8 cores) | (plan: about 900 iterations) | all | schematic | CI |
| precise_tt, power (conv_precise) | not run: about 4 hours in one run | <= 2 degC, <= 100 uW | tt | schematic | signoff/pending |
| supply_shift (fe_supply.shift_c) | worst 0.187 degC (slow_cold) | <= 0.5 degC | all | extracted | CI (both configurations) |
| drawn core (tupix_core) | 3327 um2, 70.5 fF of wiring; 0 DRC errors, LVS match (21 devices) | | | extracted | CI (signoff/core.toml) |
| ota_gain (ota_ac.gain_db) | 74.4 dB tt, 76.8 slow_cold, 71.6 fast_hot | >= 60 dB | all | schematic | signoff sim ota_ac (commit a2335e0) |
| ota_phase_margin (ota_ac.pm_deg) | 70.8 deg tt (loops 78.1 / 70.8 / 86.1), 68.1 slow_cold, 67.1 fast_hot | >= 55 deg | all | schematic | signoff sim ota_ac (commit a2335e0) |
| bias_settle (bias_start.settle_us) | 0 us at every corner | <= 20 us | all | schematic | CI |
| bias_dip (bias_dip.settle_us) | worst 0.98 us (dips to 0 V and to the highest level that stops the loop) | <= 20 us | all | schematic | CI |
| fast_fe_mismatch (front end, 30 samples) | 1.50 degC (worst of 30) | <= 6 degC | tt | schematic | CI |
| clk_gap / clk_early / clk_ctl_window | worst 7.66 / 1.49 / 7.49 ns | 5-30 / >= 1 / >= 3 ns | all | schematic | CI |
| cmp_offset (30 samples) / cmp_delay | worst 3.43 mV / 4.4 ns tt, 10.5 slow_cold | +-5 mV / <= 30 ns | tt / all | schematic | CI |
| int_step alpha_eff (half 0 / 1) | 10.051 / 9.997 | (model input) | tt | schematic | python -m tupix.intstep --corner tt |
| int_step q0, q1 (half 0 / 1) | -0.127, +0.306 / +0.009, -0.136 mV at VINT | (model input) | tt | schematic | python -m tupix.intstep --corner tt |
| int_step ref_residual_uv, reset_err_mv | 0.006 uV, 0.85 mV | <= 20 uV (budget) | tt | schematic | python -m tupix.intstep --corner tt |
| crossings (slow and cold, fast at 1.08 V and hot, passives against MOS) | every row holds; the OTA misses its 70 dB design target at ff, 1.08 V, 125 degC | | | schematic | doc/crossings.rst |

The CI run of commit 8849261 on a clean clone with an empty HOME took 64 minutes of wall time: SIGNOFF
PASS on signoff/core.toml; on signoff/tupix.toml SIGNOFF FAIL: every row met or pending except three,
fast_error (its run at slow_cold, -40 degC stopped in ngspice; the next commit lists it in
`signoff/pending`) and ota_gain and ota_phase_margin, whose bench still used the switched-capacitor
network's old port list (mended in the next commit; then `signoff sim ... ota_ac` at tt, slow_cold and fast_hot: 74.4 /
76.8 / 71.6 dB and 70.8 / 68.1 / 67.1 deg). That run stopped at `make test` before printing its CPU total;
the eight conv_fast runs that finished took 283 CPU-minutes, against the 200 CPU-minutes set for the
whole CI (signoff/pending). The commits after it change ota_ac.sp, pending and the documents only; the
whole CI was then run once more, on commit d9da66b (clean clone, empty HOME): signoff/core.toml SIGNOFF
PASS, signoff/tupix.toml SIGNOFF OPEN in 3776 s of wall time, the same conv_fast figures; its printed CPU
total (0.0 min) is wrong, as .ci/run's reading leaves the simulators' CPU out (a known defect).

Every row of the specification is judged by the CI run at every corner; what is not met or not built
stands in `signoff/pending`, which CI prints. The cause of the first landing's stopping transients
(design review R9), the cost of a conversion and the simulator stops that remain are in
doc/failures.rst; the review's rows with the runs that cover them in doc/design_review.rst.

## Set-up (two commands)

    make convert RANGE=fast TEMP=27     # one whole fast conversion on transistors at typical (about 20 min of CPU)
    make test                           # the drawn core, pytest, then signoff run on every configuration

`make test` needs the tool `signoff` (the project's sign-off, on PATH). Only its last line
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.
The kit (ihp-sg13g2 under $PDK_ROOT), ngspice 45 with d_cosim, Icarus Verilog and python3 are used as
installed on the machine; Python packages go into `.venv` in the clone (`make setup`).

## Other targets

    make size CORNER=tt                       # operating points: VDS - VDSAT margin and gm/ID per device
    make bench CORNER=ss VDD=1.08 TEMP=-40    # the block benches at one point
    make convert RANGE=precise TEMP=125       # a precise conversion (about 2 to 3 hours of CPU)
    make readout                              # refit model/readout.inc at typical (generated file)
    make core                                 # drawn core: GDS, the kit's DRC, LVS, extraction (about 40 s)
    make core-plot                            # doc/plots/core_layout.png from the built GDS
    make logic                                # the controller's self-checking bench and reset test (Icarus)
    make model IDEAL=1                        # the model as an ideal converter: the one-count band at -40/27/125 degC
    make flow                                 # tupix_ctrl through the stock OpenROAD flow, slow and fast corners
    make datasheet RUN="CI run of commit X" SIGNOFF_OUT=build/signoff   # doc/datasheet.rst from a sign-off run

`.ci/run` is the CI entry: it sets up the venv and runs `make test` (which builds the drawn core first),
then prints the CI's wall time and CPU total.

## Layout of the tree

    spice/    one block a file; tupix_afe.spice wires them      rtl/      tupix_ctrl.sv
    benches/  ngspice decks and the d_cosim wrapper              tupix/    measurement code (Python)
    model/    tupix_model.sv, readout.inc (make readout)        signoff/  configuration, locked limits, pending
    flow/     ORFS configuration and constraints of tupix_ctrl
    doc/      design_review.rst, failures.rst, plots/           tests/    pytest, cases/, faults/
    layout/   core.py (gdstk), pcells.py and plot.py (KLayout)
