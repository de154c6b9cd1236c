# amebias datasheet

amebias biases a 30-unit npn13G2 common-emitter stage at its third-order null, IC·Ree = VT/2, and
contains that stage. The bias is untrimmed. It is set by two translinear stacks that measure the
emitter resistance of a replica unit on the die, a translinear current divider, and a servo current
mirror on the stage's emitter resistors. Performance against the specification's rows is in the
README's results table.

![gm3 against IC of the stage's DC transfer at typ, schematic, null bench](null_typ.png)

![IIP3 against bias, schematic, make iip3-sweep before the wire loads were added](iip3_sweep.png)

![Bias error against temperature at tt and 3.3 V, extracted core and schematic stage, make temps on commit 7f85110](bias_temp.png)

![IIP3 against tone spacing at typ and slow, extracted core and schematic stage, make iip3-spacing on commit 64d401b, before the stage alone was added; the table below gives the present figures](iip3_spacing.png)

![IC after PD falls at slow with the 2 % band, extracted core and schematic stage, make wake on commit 7f85110](wake_slow.png)

![The drawn core: both stacks, the replica and every R1 segment in common centroid, layout/core.tcl, drawn by make core-png from the GDS of commit 2134c5a](core_layout.png)

The plots are drawn by doc/plots.py (make plots) from the runs named in their captions. The bias
error plot adds a curve of the Python model when build/model_temps.csv exists, and its legend then
names that file.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 3.3 V (3.0 to 3.6) | analog supply |
| VDDD | supply | 1.2 V (1.08 to 1.32) | supply of the control logic |
| VSS | ground | 0 | common ground and substrate |
| VRX | supply | 1.2 V (1.08 to 1.32) | receiver rail; the collector's 4.8 GHz shunt returns here |
| IREF | input | 20 uA, pin near 0.24 V | reference current sunk by the IP |
| PD | input | VDDD logic | power-down, high is off |
| TM | input | VDDD logic | test mode, high routes V3 to ATEST while the bias runs |
| RFIN | input | RF | stage input, DC-blocked (8.4 pF) and terminated in 50 ohm on chip |
| RFOUT | output | RF | stage collectors, into 2 nH of Q 10 to VRX |
| ATEST | output | analog | V3 = IREF·R1 in test mode, open otherwise; for 10 Mohm and 10 pF |

## Operation

- With PD low the bias starts by itself; the reference input, both stacks and the servo each carry
  a start-up path, and IC reaches 2 % of its final value within 1 us of PD falling.
- VDD may rise before VDDD. The level shifters hold EN low and TM off until VDDD-driven logic
  releases them.
- With PD high every mirror and amplifier is off, the follower's base and output are pulled to VSS,
  and the current from VDD, VDDD and VRX is leakage only.
- With TM high (and PD low) a transmission gate connects the top of the replica's lowest R1 segment
  to ATEST. That segment carries I2 = 10·IREF and is a tenth of R1, so ATEST/IREF reads R1. TM has no
  effect while PD is high.

## Electrical characteristics

Figures are from the whole sign-off run of this design named in doc/results.rst, on the extracted
core with every other block simulated from its schematic, unless a line names another run. Min and
max are the worst of the typ, slow and fast corners (ss at -40 C and 3.0 V, ff at 85 C and 3.6 V,
with VRX at 1.2 V plus or minus 10 %).

| Parameter | Condition | Min | Typ | Max | Unit | Bench |
|---|---|---|---|---|---|---|
| Collector current IC | 27 C, tt, 3.3 V | | 1.009 | | mA | null |
| Null current of the stage | 27 C, tt | | 0.996 | | mA | null |
| Bias error against the gm3 null | three corners | +0.95 | +1.21 | +1.25 | % | null |
| Bias error against the gm3 null | four crossings (make crossings) | +0.48 | | +2.02 | % | null |
| Bias error, mismatch | 30 fixed seeds at typ | -10.46 | +1.54 (mean) | +9.47 | % | null, sigma 5.74 % |
| Largest npn13G2 VCE | three corners | | 1.18 | 1.30 | V | null |
| Two-tone IIP3, tones 20 MHz apart | 2.40 GHz, -30 dBm a tone from 50 ohm | -2.20 | +0.87 | | dBm | iip3 |
| The same, stage alone at the IP's VB | | +4.37 | +8.51 | | dBm | iip3 |
| Two-tone IIP3, tones 2 MHz apart | typ and slow | -10.08 | -7.60 | | dBm | iip3, spacing 2 MHz |
| The same, stage alone at the IP's VB | typ and slow | +4.78 | +8.75 | | dBm | iip3, spacing 2 MHz |
| IM3 sideband from IC drift | IIP3 window, 20 MHz | | -87.4 | -81.5 | dBc | iip3 |
| Impedance of VB, 1 MHz and 20 MHz | three corners, no tones | 56.7, 294 | 81.1, 360 | 101, 419 | ohm | vbz |
| Impedance of VB, 2.4 and 4.8 GHz | three corners, no tones | 12.6, 6.4 | 13.6, 7.0 | 15.0, 7.8 | ohm | vbz |
| ATEST reading of R1 | TM high, 10 Mohm and 10 pF | -0.35 | -0.31 | -0.20 | % of R1 | atest |
| ATEST reading of R1 | four crossings (make crossings) | -0.61 | | +0.26 | % of R1 | atest |
| IC change with TM raised | | | 0.0000 | 0.0001 | % | atest |
| Wake-up to 2 % of IC | slow, from PD falling | | | 0.826 | us | wake |
| IC peak at wake-up over final | three corners | 1.12 | 1.14 | 1.17 | | wake |
| Wake-up after a 100 ns PD pulse | slow and fast | 0.62 | | 0.66 | us | modes |
| IC 6 us after a 100 mV VDD step | slow and fast | +0.08 | | +0.12 | % | modes |
| Bias supply current, VDD and VDDD | typ, PD low, stage excluded | | 0.805 | | mA | supply |
| Power-down current, VDD, VDDD and VRX | fast, PD high, stage and IREF source included | | | 0.037 | uA | supply |
| Phase margin, stacks A and B | three corners | 53.9 | 59.5, 78.1 | | deg | stab |
| Phase margin, servo and IREF input | three corners | 53.3 | 54.5, 53.8 | | deg | stab |
| Model against transistors, null error | three corners | 0.68 | 0.86 | 0.97 | pp | model |

## Main values

| Quantity | Value |
|---|---|
| Stage | 30 units of npn13G2 (Nx = 1), each with R1 of ten 36 ohm rsil segments |
| Replica current I2 | 10·IREF = 200 uA |
| Stack ratio A | 10, with R = 4.6·R1 in both stacks |
| Divider | IBIAS = I1·x/(x + D), D = 0.46·(IB - I1), x = I2/10 |

## Model

amebias.model computes I1, IB, IBIAS, IC and the null of the stage from the design's equations,
with device parameters fitted to single npn13G2 units, R1 and the base network's parts simulated at
the same corner (doc/results.rst, Model against transistors). `python -m amebias.model --temp
-40:85 --mc 500` sweeps temperature and 500 mismatch draws. On a fresh clone it reads the committed
amebias/model_params.json, written by `make model-params-committed` from the model bench at typ and
the recorded injection coefficients, and with build/model_params.json present it reads that file.
Its bias error agrees with the transistors' within 1 pp at the three corners. Its IIP3 leaves out
the base-collector capacitance and the servo's response to the beat and reads far above the iip3
bench, so it is used for trends only.

## Known limits of this cut

- The core is drawn and extracted; the stage, the amplifiers and the other blocks are simulated
  from their schematics.
- The servo follows the beat of two tones up to its 4 MHz crossover, through VB. IIP3 is therefore
  6.6 to 9.1 dB under the stage alone's with the tones 20 MHz apart and 15 to 16 dB under it with
  the tones 2 MHz apart (-7.60 dBm at typ, -10.08 dBm at slow). A slow mode after the wake-up is
  needed; the two built so far were not kept (doc/failures.rst, signoff/pending).
- VB is fed by an npn follower at about 90 uA, 57 to 101 ohm at 1 MHz and 294 to 419 ohm at
  20 MHz; the stiff feed is not built.
- A 100 mV VDD step in 100 ns moves IC by 19 to 26 % for some tens of nanoseconds at every corner
  and crossing; IC is back within 0.12 % 6 us later (modes bench).
- The replica's self-heating adds 0.67 to 0.93 pp of bias error with every bias junction's heating
  counted (make heat, extracted core, before the repaired I2 copy).
- At the crossings slow_high and slow_bcs IC peaks at 1.39 and 3.79 times its final value for some
  10 ns at wake-up (make crossings, doc/results.rst).
- At the crossing fast_wcs the drift of IC puts sidebands at -78.8 dBc on the IM3 bins with the
  tones 2 MHz apart, over the -80 dBc held at the locked corners (make crossings, doc/results.rst).
- The model's IIP3 is far above the transistors' and moves by up to 6.4 dB over temperature at typ,
  so the stretch row model_iip3_flat is missed (doc/results.rst).
