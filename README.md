# amebias

amebias is the bias generator and transconductor at the mixer input of a duty-cycled 2.4 GHz
receiver on IHP SG13G2. It holds a degenerated npn13G2 common-emitter stage at its third-order null,
IC·Ree = VT/2, where Ree is the stage's total emitter resistance. The stage is 30 units of one
npn13G2 with 360 ohm of rsil degeneration, so it runs near 1 mA at 27 C, and IC follows absolute
temperature and the emitter resistance of the die.

The emitter resistance is found on each die by two translinear stacks. Stack A compares plain
junctions and gives a PTAT current I1. Stack B carries a replica of the stage's unit at 200 uA and
gives IB, which differs from I1 by the replica's own RE. A translinear current divider splits I1 by
that difference into IBIAS = VT/(2·(RE + R1)), and a servo current mirror sets the stage's emitters
to the same drop over R1/30 as IBIAS makes over R1.

```
 IREF 20 uA ─> ref ──┬─> stack A   8 + 80 junctions, 46 R1 segments ──── I1 ───┐
 (regulated input)   │                                                          ├─> muldiv ─> IBIAS ─┐
                     ├─> stack B   replica unit + R1 at I2 = 10 IREF ─── IB ───┘   (divider)        │
                     │             lowest R1 segment ─ tgate ─> ATEST                                │
 PD, TM (VDDD) ─> ctrl ─> lshift ─> EN, ENB, TM                                                     v
                                                   RFIN ─||─ base <─ 50 ohm ─ follower <─ servo <─ IBIAS
                                                             stage (30 units) ─> RFOUT ─> 2 nH, Q 10 ─> VRX
```

## Results

The core (both stacks, the replica and every R1 segment) is drawn by layout/core.tcl, and every
bench simulates its extraction; the stage and the other blocks are schematic. `signoff run
signoff/core.toml` passes DRC, LVS, its own row and its layout fault on the drawn core. The
figures below are from `bash .ci/run` on a clean clone of this design (extracted core), which ended
SIGNOFF PASS on both configurations with every binding and project row met and the two stretch
rows missed (commit 2134c5a; 30 minutes and 164 CPU-minutes on 8 cores, 87 minutes and 169
CPU-minutes on 2, over the 120 CPU-minutes that CI is held to); the typ, slow and fast split is that
run's.

| Row | Limit | typ | slow | fast | Status |
|---|---|---|---|---|---|
| bias_error | ±10 % | +1.21 % | +1.25 % | +0.95 % | met |
| bias_error_mc, 30 samples at typ | ±20 % | -10.46 to +9.47 % (sigma 5.74 %) | | | met |
| npn_vce | ≤ 1.5 V | 1.18 V | 1.07 V | 1.30 V | met |
| iip3_typ, iip3 (tones 20 MHz apart) | ≥ 0 dBm typ, ≥ -5 dBm | +0.87 dBm | -2.20 dBm | +0.57 dBm | met |
| the same, stage alone at the IP's VB (recorded) | | +8.51 dBm | +4.37 dBm | +9.54 dBm | loss 6.6 to 9.0 dB |
| iip3_high (stretch) | ≥ +10 dBm | +0.87 dBm | | | missed, gates nothing |
| atest_r1, atest_ic_shift | ±10 %, ±1 % | -0.31 %, 0 % | -0.35 % | -0.20 % | met |
| wake | ≤ 1 us at slow | | 0.826 us | | met |
| wake_peak (project) | ≤ 1.3 | 1.14 | 1.12 | 1.17 | met |
| pm_stack_a, pm_stack_b | ≥ 45° | 59.5°, 78.1° | 66.1°, 83.8° | 53.9°, 72.9° | met |
| pm_servo, pm_ref | ≥ 45° | 54.5°, 53.8° | 53.3°, 55.5° | 54.0°, 54.3° | met |
| start_stack_a, start_stack_b, start_servo | 0.98 to 1.02 | 1.000 | 1.000 | 1.000 | met |
| idd | ≤ 0.9 mA at typ | 0.805 mA | | | met |
| ipd | ≤ 1 uA at fast | | | 0.037 uA | met |
| iip3_drift (project) | ≤ -80 dBc | -87.4 dBc | -81.5 dBc | -88.7 dBc | met |
| seq_hold, seq_atest, seq_start (project) | 1 uA, 1 mV, 0.98 to 1.02 | | 4.2 nA, 125 uV, 1.000 | 29.3 nA, 151 uV, 1.000 | met |
| modes_pd_settle, modes_tm, modes_vdd (project) | ≤ 1 us, ±2 %, ±2 % | | 0.62 us, 0.0000 %, +0.12 % | 0.66 us, 0.0001 %, +0.08 % | met |
| logic_bench, logic_reset (Icarus, RTL and mapped netlist) | 0 | 0 failures, 0 unknown | | | met |
| flow_slack_slow, flow_slack_fast, flow_violations | ≥ 0 ns, 0 | +0.190 ns, +0.081 ns, 0 | | | met |
| model_null (model against transistors) | ≤ 2 pp | 0.86 pp | 0.97 pp | 0.68 pp | met |
| model_iip3_flat (stretch) | ≤ 3 dB | 6.38 dB | | | missed, gates nothing |

With the tones 2 MHz apart, the close spacing of a receiver's intermodulation test, the IP reads
-7.60 dBm at typ and -10.08 dBm at slow against +8.75 and +4.78 dBm for the stage alone (signoff
sim runs recorded in doc/results.rst): the servo follows the beat and costs 15 to 16 dB there. Its
slow mode after the wake-up and a stiff VB feed are not built. Two slow modes were built and
measured and are not kept (doc/failures.rst), and CI judges the locked IIP3 rows at 20 MHz, because
one 2 MHz run with the stage alone takes about 30 CPU-minutes a corner.

The mismatch split, injection runs, crossings, wake attempts, IIP3 against tone spacing and beside
the stage alone, VB's impedance, the base network attempts, the model's sweeps and the layout are
recorded in doc/results.rst. Only SIGNOFF PASS is signed off. What is not met or not built stands in
signoff/pending, which CI prints: the stretch rows, the servo's slow mode and stiff feed, IIP3 at
2 MHz, two crossing cases (the wake peak at two crossings, the drift of the iip3 run at 2 MHz at
one), and CI's own length, over its budget of 120 CPU-minutes.

## Running it

On a fresh machine with the tools below, two commands do all the set-up and the work:

    make typ     # builds the netlists and the logic, then prints IC, the null current and the error
    make test    # builds everything, runs pytest and the whole sign-off (what CI runs)

Other targets: `make corners`, `make mc SEED=7`, `make wake`, `make testmode`, `make heat`,
`make temps`, `make crossings` (every whole-circuit bench at four crossing corners, iip3 with the
tones 2 MHz apart), `make iip3-sweep` and `make iip3-spacing` (IIP3 at typ and slow with the tones
1, 2, 5 and 20 MHz apart, the stage alone beside each run); `make plots` redraws the datasheet's
plots from the last runs of those targets, and needs matplotlib (`pip install .[plots]`).
`python -m amebias.model --temp -40:85 --mc 500` (or `make model`) runs on a fresh clone: it reads
build/model_params.json when present and otherwise the committed amebias/model_params.json, which
`make model-params-committed` regenerates. `make inject` and then `make model-params` write
build/model_params.json from the model bench at typ and the injection runs.
`make core` draws and extracts the core and reruns the null bench on it.
`make logic-bench` runs the Icarus testbenches of ctrl on the RTL and on the mapped netlist, and
`make flow` places and routes the mapped netlist with OpenROAD-flow-scripts into build/flow (about
40 s) and prints its slack at both Liberty corners and its routing and antenna violations.

The tools are ngspice, xschem, Magic, Netgen, KLayout, Yosys (with read_slang built in), Icarus
Verilog, OpenROAD with OpenROAD-flow-scripts (in $FLOW_HOME), signoff, GNU make, and Python 3.11
with numpy, scipy and pytest. `.ci/run` installs make and the Python packages when they are
missing. signoff is the project's sign-off tool; its last line is its verdict, and only SIGNOFF
PASS is signed off. Rows not met yet and parts not built yet stand in signoff/pending.

## Layout of the project

| Path | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics (core, stack_amp, stack_bias, ref, muldiv, servo, stage, lshift, tgate) |
| spice/amebias.spice | top level, hand-written SPICE |
| rtl/, syn/ | the PD and TM decode in SystemVerilog, its Yosys script and the SPICE writer for the mapped cells |
| tb/ | Icarus testbenches of ctrl (input sequences, power-down reset) and their runner |
| flow/ | OpenROAD-flow-scripts configuration, constraints and final timing and antenna checks for ctrl |
| bench/ | ngspice benches, one a figure group |
| amebias/ | the product's measurement code (the gm3 null, two-tone IIP3, the routed logic's figures) and the model of bias error and IIP3 |
| tests/ | pytest cases, with their inputs in tests/cases/ |
| signoff/ | the locked limits, the project's configuration and the pending list |
| doc/ | datasheet, design review, results of the recorded runs, design failures, plots |
