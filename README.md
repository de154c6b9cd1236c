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

RESULTS_TABLE

## Running it

On a fresh machine with the tools below, two commands do all the set-up and the work:

    make typ     # builds the netlists and the logic, then prints IC, the null current and the error
    make test    # builds everything, runs pytest and the whole sign-off (what CI runs)

Other targets: `make corners`, `make mc SEED=7`, `make wake`, `make testmode`, `make heat` and
`make iip3-sweep`. `make core` stops with a message, because the core is not drawn yet.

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
| doc/ | design review, results of the recorded runs, design failures |
