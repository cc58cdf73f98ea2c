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
the OTA's offset makes of each half. The readout centres the band: mu = (N1 + 1/2)/N. The precise range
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
real-number model: not built yet). "CI" is `.ci/run` on a clean clone of commit CI_COMMIT with an empty
HOME (`signoff run` on signoff/core.toml and signoff/tupix.toml; the conversions there use the extracted
core); "signoff sim" is `signoff sim signoff/tupix.toml BENCH --corner C`; "own run" is
`python -m tupix.conv` (schematic core) outside CI.

| figure | value | limit | corner | tag | run |
|---|---|---|---|---|---|
CI_FAST_ROWS
| fast_error, five mismatch draws (conv_fast at 27 degC) | 0.16, 2.88, 2.88, 0.16, 2.88 degC (seeds 1-5; N1 = 119 or 120, one count = 2.7 degC) | <= 6 degC | tt | schematic | own runs, `python -m tupix.conv --range fast --corner tt --seed S` |
| mirror_err_mv (VINT after the mirror cycle against 2*VREF1 - VINT) | CI_MIRROR; mismatch draws -7.9 to -36.3 mV | (about +-20 mV, plan) | all | schematic | CI; own runs |
| conv_fast cost a cycle | CI_COST | (plan: about 900 iterations) | all | schematic | CI |
| precise_tt, power (conv_precise) | not run: about 4 hours in one run | <= 2 degC, <= 100 uW | tt | schematic | signoff/pending |
| supply_shift (fe_supply.shift_c) | 0.075 degC tt, 0.187 slow_cold, 0.058 fast_hot | <= 0.5 degC | all | extracted | CI (signoff/core.toml) |
| drawn core (tupix_core) | 3327 um2, 70.5 fF of wiring; 0 DRC errors, LVS match (21 devices) | | | extracted | CI (signoff/core.toml) |
| ota_gain (ota_ac.gain_db) | 74.4 dB tt, 76.8 slow_cold, 71.6 fast_hot | >= 60 dB | all | schematic | signoff sim ota_ac |
| ota_phase_margin (ota_ac.pm_deg) | 70.8 deg tt (loops 78.2 / 70.8 / 86.2), 68.1 slow_cold, 66.9 fast_hot | >= 55 deg | all | schematic | signoff sim ota_ac |
| bias_settle (bias_start.settle_us) | 0 us at every corner | <= 20 us | all | schematic | signoff sim bias_start |
| bias_dip (bias_dip.settle_us) | 0 us tt, 0.92 slow_cold, 0 fast_hot (dips to 0 V and to the highest level that stops the loop) | <= 20 us | all | schematic | signoff sim bias_dip |
| fast_fe_mismatch (front end, 30 samples) | CI_FEMM | <= 6 degC | tt | schematic | CI |
| clk_gap / clk_early / clk_ctl_window | 7.66 / 1.50 / 7.49 ns tt; 8.47 / 1.67 / 8.14 slow_cold | 5-30 / >= 1 / >= 3 ns | all | schematic | signoff sim clk_gap |
| cmp_offset (30 samples) / cmp_delay | -2.73..+3.43 mV / 4.4 ns tt, 10.5 slow_cold | +-5 mV / <= 30 ns | tt / all | schematic | signoff sim cmp_offset |
| int_step alpha_eff (half 0 / 1) | 10.051 / 9.997 | (model input) | tt | schematic | python -m tupix.intstep --corner tt |
| int_step q0, q1 (half 0 / 1) | -0.127, +0.306 / +0.009, -0.136 mV at VINT | (model input) | tt | schematic | python -m tupix.intstep --corner tt |
| int_step ref_residual_uv, reset_err_mv | 0.006 uV, 0.85 mV | <= 20 uV (budget) | tt | schematic | python -m tupix.intstep --corner tt |
| crossings (slow and cold, fast at 1.08 V and hot, passives against MOS) | every row holds; the OTA misses its 70 dB design target at ff, 1.08 V, 125 degC | | | schematic | doc/crossings.rst |

CI_SUMMARY
Every row of the specification is judged by the CI run at every corner; what is not met or not built
stands in `signoff/pending`, which CI prints. The cause of the first landing's stopping transients
(design review R9), the cost of a conversion and the simulator stops that remain are in
doc/failures.rst; the review's rows with the runs that cover them in doc/design_review.rst.

## Set-up (two commands)

    make convert RANGE=fast TEMP=27     # one whole fast conversion on transistors at typical (about 30 min of CPU)
    make test                           # the drawn core, pytest, then signoff run on every configuration

`make test` needs the tool `signoff` (the project's sign-off, on PATH). Only its last line
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.
The kit (ihp-sg13g2 under $PDK_ROOT), ngspice 45 with d_cosim, Icarus Verilog and python3 are used as
installed on the machine; Python packages go into `.venv` in the clone (`make setup`).

## Other targets

    make size CORNER=tt                       # operating points: VDS - VDSAT margin and gm/ID per device
    make bench CORNER=ss VDD=1.08 TEMP=-40    # the block benches at one point
    make convert RANGE=precise TEMP=125       # a precise conversion (about 4 hours of CPU; not run yet)
    make readout                              # refit model/readout.inc at typical (generated file)
    make core                                 # drawn core: GDS, the kit's DRC, LVS, extraction (about 40 s)
    make core-plot                            # doc/plots/core_layout.png from the built GDS

`.ci/run` is the CI entry: it sets up the venv and runs `make test` (which builds the drawn core first),
then prints the CI's wall time and CPU total.

## Layout of the tree

    spice/    one block a file; tupix_afe.spice wires them      rtl/      tupix_ctrl.sv
    benches/  ngspice decks and the d_cosim wrapper              tupix/    measurement code (Python)
    model/    readout.inc (generated by make readout)           signoff/  configuration, locked limits, pending
    doc/      design_review.rst, failures.rst, plots/           tests/    pytest, cases/, faults/
    layout/   core.py (gdstk), pcells.py and plot.py (KLayout)
