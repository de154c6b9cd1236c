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

All figures come from schematic simulation of the whole circuit (every block as transistors, ctrl
as kit standard cells). The core is not drawn yet, so rows that ask for the extracted core are met
here on its schematic only (see signoff/pending). Figures are from the CI run, `bash .ci/run` on a
clean clone, whose `signoff run signoff/amebias.toml` judges each row at its own corners. Figures
marked * are corners that the row does not judge; they come from `signoff sim
signoff/amebias.toml wake supply --corner typ,slow,fast --samples 0` on the same netlists.

| Row | Limit | typ | slow | fast | Status |
|---|---|---|---|---|---|
| bias_error_typ, IC against the gm3 null | ±10 % | +2.87 % | | | met |
| bias_error, every corner (extracted core asked) | ±10 % | +2.87 % | +3.46 % | +2.29 % | met on the schematic core |
| bias_error_mc, 30 fixed seeds at typ | ±20 % | -14.28 to +16.67 % | | | met |
| npn_vce, largest VCE | ≤ 1.5 V | 1.18 V | 1.07 V | 1.30 V | met |
| iip3_typ, two tones at -30 dBm | ≥ 0 dBm | +1.15 dBm | | | met |
| iip3, every corner | ≥ -5 dBm | +1.15 dBm | -1.68 dBm | +0.67 dBm | met |
| iip3_high (stretch) | ≥ +10 dBm | +1.15 dBm | | | missed, gates nothing |
| atest_r1, R1 read at ATEST | ±10 % | +0.60 % | +0.43 % | +0.57 % | met |
| atest_ic_shift, IC change with TM | ±1 % | 0.000 % | 0.000 % | 0.000 % | met |
| wake, to 2 % of final IC (extracted core asked) | ≤ 1 us at slow | 0.84 us* | 0.97 us | 0.73 us* | met on the schematic core |
| pm_stack_a | ≥ 45° | 51.6° | 54.6° | 49.0° | met |
| pm_stack_b | ≥ 45° | 74.1° | 76.9° | 71.0° | met |
| pm_servo | ≥ 45° | 62.4° | 62.1° | 61.7° | met |
| start_stack_a, ratio after a supply ramp | 0.98 to 1.02 | 1.000 | 1.000 | 1.000 | met |
| start_stack_b | 0.98 to 1.02 | 1.000 | 1.000 | 1.000 | met |
| start_servo | 0.98 to 1.02 | 1.000 | 1.000 | 1.000 | met |
| idd, bias supply current | ≤ 0.9 mA at typ | 0.749 mA | 0.728 mA* | 0.784 mA* | met |
| ipd, power-down current | ≤ 1 uA at fast | 0.002 uA* | 0.001 uA* | 0.034 uA | met |
| model_null, model against transistors | ≤ 2 pp | | | | pending: no model yet |
| model_iip3_flat (stretch) | ≤ 3 dB | | | | not built, gates nothing |
| logic_bench, logic_reset | 0 | | | | pending: no logic bench yet |
| flow_slack_slow, flow_slack_fast, flow_violations | ≥ 0 ns, 0 | | | | pending: no flow run yet |

The project adds two rows of its own:

| Row | Limit | typ | slow | fast | Status |
|---|---|---|---|---|---|
| pm_ref, regulated IREF input | ≥ 45° | 54.9° | 55.0° | 55.5° | met |
| iip3_drift, sidebands of IC drift in the IIP3 window | ≤ -80 dBc | -94.8 dBc | -86.9 dBc | -82.4 dBc | met |

The signoff verdict of this first cut is SIGNOFF OPEN: the rows and parts above marked pending are
listed in signoff/pending. Longer records (mismatch spread, self-heating, IIP3 against bias, the
wake-up attempts) are in doc/results.rst.

## Running it

On a fresh machine with the tools below, two commands do all the set-up and the work:

    make typ     # builds the netlists and the logic, then prints IC, the null current and the error
    make test    # builds everything, runs pytest and the whole sign-off (what CI runs)

Other targets: `make corners`, `make mc SEED=7`, `make wake`, `make testmode`, `make heat` and
`make iip3-sweep`; `make plots` redraws the datasheet's plots from the last typ and sweep runs.
`make core` stops with a message, because the core is not drawn yet.

The tools are ngspice, xschem, Yosys (with read_slang built in), signoff, GNU make, and Python 3.11
with numpy, scipy and pytest. `.ci/run` installs make and the Python packages when they are
missing. signoff is the project's sign-off tool; its last line is its verdict, and only SIGNOFF
PASS is signed off. Rows not met yet and parts not built yet stand in signoff/pending.

## Layout of the project

| Path | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics (core, stack_amp, stack_bias, ref, muldiv, servo, stage, lshift, tgate) |
| spice/amebias.spice | top level, hand-written SPICE |
| rtl/, syn/ | the PD and TM decode in SystemVerilog, its Yosys script and the SPICE writer for the mapped cells |
| bench/ | ngspice benches, one a figure group |
| amebias/ | the product's measurement code: the gm3 null and two-tone IIP3 |
| tests/ | pytest cases, with their inputs in tests/cases/ |
| signoff/ | the locked limits, the project's configuration and the pending list |
| doc/ | datasheet, design review, results of the recorded runs, design failures, plots |
