Design failures
===============

Each entry is a failure met while the first cut was built, with its cause and the fix that is now in
the design. Figures come from schematic simulation at the corner named.

Reference input amplifier had no phase margin
---------------------------------------------

The first regulated IREF input was a one-stage OTA driving the gate of the input NMOS. The stab bench
measured 1.8 degrees at typ. The pin is a high-impedance node (the source's 1 Mohm and 1 pF and a
drain), so the loop held two integrators, one at the pin and one at the gate. We replaced it with a
flipped voltage follower: the pin sits at the source of MF, a low-impedance node, and the gate node
alone sets the dominant pole. The loop now has 87 degrees at typ.

Reference cascode built upside down
-----------------------------------

An intermediate version put a cascode between the pin and the mirror diode, with the pin at the
cascode's source. The current enters at the pin, so the pin is the drain and the device turned into
a follower; the pin rose to 3.25 V and nothing started. The flipped voltage follower above replaced
it.

Reference locked in a zero state
--------------------------------

With vref made from a copy of the mirror current, the gate of MF followed vref, and a low vref left
the copy in triode, which kept vref low. In the whole circuit the wake bench found IC at zero after
PD fell, while the reference alone started. vref now comes from the 3 uA that MG already carries,
through 67 k, so it no longer depends on the loop it sets.

IIP3 window opened before the servo settled
-------------------------------------------

With the window at 30 ns, the rectified collector current was still being removed by the servo. The
fit gave an IC drift of -1.13 % across the window, whose sidebands (-54.9 dBc) land on the IM3 bins,
and the reading was -1.38 dBm at typ. From 150 ns on the drift is under 0.01 % and the reading is
+0.75 dBm. The window now opens at 150 ns, and the drift and its sideband level are printed and held
by a row of their own.

Operating point with self-heating
---------------------------------

ngspice found no operating point for the whole circuit with every supply up while the kit's npn13G2
self-heating was on ("The temperature limiting function received NaN"). Transients that ramp every
supply and input from 0 V start without trouble. The benches that need an operating point (stab,
iip3, startup) therefore set bias_selft and stage_selft to 0 and say so; the others run with
self-heating on.

Supplies and inputs at their final value at t = 0
-------------------------------------------------

With VRX, PD and the reference source's gate signal already up at t = 0 while VDD was at 0 V, the
transient's first operating point failed on the same self-heating limit. Every supply and input now
starts at 0 V in the transient benches.

Level shifter glitch on a fast VDD ramp
---------------------------------------

With VDDD at 0 V, a 10 ns VDD ramp drove EN to 2.4 V at typ and 2.8 V at fast, because the 1.5 uA
pull-up cannot move the internal node as fast as VDD. A 5 um by 5 um cap_cmim from that node to VDD
now carries it along; the peak is 84 mV at fast.

Synthesised outputs left unbuffered
-----------------------------------

ABC mapped en onto a bare inv_1, and its load-driven sizing gave erratic results. The synthesis
script now splits each output port from its driver and inserts a buf_2. Yosys's check also needed
the standard cells' directions, so the Liberty file is read with -lib.

Third derivative of simulator data
----------------------------------

An 11 mV fit window found false gm3 crossings near 10 mA on data rounded to 7 digits, and a cubic
fit over 40 mV moved the null by 1 %. amebias.null uses a quintic Savitzky-Golay fit over 21 mV and
fails when 15 mV and 31 mV windows disagree by more than 0.5 %.

Standard cells missing from the sign-off netlist
------------------------------------------------

Sign-off drops a deck's own include of the kit's standard-cell file and only brings in cells that
the deck instantiates itself, so the synthesised ctrl netlist found no sg13g2 cells. The generated
ctrl netlist now includes the kit's file itself.

Servo: PMOS bodies at VSS
-------------------------

The first servo schematic tied the PMOS bodies to VSS, which forward-biased their wells. Every PMOS
body is now at VDD, or at its source where that matters.

Servo: floating RFIN node
-------------------------

The node between the bench's DC block and the stage's own had no DC path, and DC runs stopped on a
singular matrix. The stage now holds RFIN with 19.6 k of rppd to VSS, which loads the termination by
0.25 %.

Servo: wake held back by its own mirror
---------------------------------------

A large NMOS mirror, sized for low offset, put a pole at 3 to 5 MHz and charged slowly, and the
Miller capacitor wound up meanwhile: wake took 0.45 to 1.4 us. The servo now uses buffered Miller
compensation (an npn buffer feeds CC), a degenerated mirror, and a preset switch that shorts CC
until a half-size replica of the mirror diode reports it charged. The replica trips only with MR at
half of M3, RSR at twice RS3 and the pull-up at 70 % of MR's balanced current; these ratios must be
kept if M3 changes. A quarter-size MR never tripped and left an offset of -4.5 mV.

Servo: systematic offset from the mirror drains
-----------------------------------------------

The two mirror drains sat at different voltages, which gave -0.3 to -0.45 mV of offset against an
emitter drop of 12 mV. RS4 is 0.6 % shorter than RS3 to cancel it (+0.003 mV at typ). Layout will
move the drain difference, so this is a schematic-level correction.

Servo: follower sink short of its ratio
---------------------------------------

A 1 um wide bias diode against a wide sink lost current to narrow-width effects (72 uA instead of
100 uA). The sink is now 18 fingers of the diode's own geometry.

Servo: follower collector at VDD
--------------------------------

With its collector at VDD, the follower's VCE was 2.1 to 2.9 V, well into the model's avalanche
region and over the 1.5 V of the npn_vce row. The collector now goes through an NMOS whose gate
sits one PMOS VSG above the follower base, so the VCE of QF and QC stays at 0.5 to 0.75 V. A
diode-connected PMOS tried first as the collector drop limited the transient current, saturated the
follower during wake and stopped one run with a time step too small.

Servo: other attempts dropped
-----------------------------

A 15 uA tail pushed the input pair out of saturation at slow and the loop stuck, so the tail stays
at 10 uA. Boosting the mirror current during preset made IC peak at 4.9 mA. A large nulling resistor
gave a flat gain above crossover and a crossover that jumped between corners.

Collector capacitor retuned the wrong way
-----------------------------------------

With 0.1 pF of estimated wire load added at RFOUT, the collector capacitor was cut from 37 um to
36 um square to keep the tank's resonance, and IIP3 at typ fell from +0.60 to +0.35 dBm. A sweep at
typ gave -1.18, +0.35, +1.15 and +1.01 dBm for 35, 36, 37 and 38 um; the capacitor is back at 37 um.

Null sweep fixed in voltage
---------------------------

The swept stage first ramped its base drive from 0.70 to 0.85 V at every corner. At slow the null
lies near 0.84 V and at fast near 0.71 V, so amebias.null found no crossing inside the fit margins
and failed at both. The ramp now spans 150 mV centred on the follower's output at the bias point of
the same run.

Largest VCE read from unfilled vector entries
---------------------------------------------

The null bench built its VCE list with vector(12) and filled nine entries. ngspice's vector(n) holds
0 to n - 1, so the unfilled entries read 9, 10 and 11 V and vce_max_v printed 11 V. The vector now
has exactly one entry for each npn13G2 VCE it lists, the servo's two included.

Self-heating switch for one stage instance
------------------------------------------

The null bench needs the swept stage isothermal while the main stage self-heats, but xschem writes
no subcircuit parameters for a cell netlisted on its own. The npn13G2 instances of the cells take
selft and dtemp from global parameters (bias_selft, stage_selft, stage_dtemp) set in the top level,
and the null bench changes stage_selft and stage_dtemp with alterparam between its two transients.
A bench that sets such a parameter from the sign-off command must use it in the deck itself, so the
null bench maps heat onto bias_selft.

Sign-off of several corners needs a schematic key
-------------------------------------------------

signoff sim with more than one corner stopped with "stage has no schematic" while the netlist key
alone served one corner. [library] and the ctrl cell now name the built netlists as schematic too.

Servo phase margin at the crossing corners
------------------------------------------

make crossings read 44.3 degrees for the servo loop at ss, -40 C with VDD at 3.6 V and 42.0 degrees
at ss with the bcs passives, against 45.4 degrees at the slow corner. The crossover rises from 5.2
MHz to 5.4 and 6.4 MHz while the phase there falls, so a loop that only just holds 45 degrees at
slow cannot hold the crossings. This is not fixed yet: the loop needs more margin at slow, from a
lower crossover or a higher second pole. The servo's Miller capacitor is now 1.0 pF, which gives
52.9 degrees at slow and 54.1 at typ; make crossings has not been rerun since.

Start-up transients stopped by the kit's self-heating
-----------------------------------------------------

With the bias junctions' self-heating on, null, supply and atest stopped with a time step too small
0.46 us after PD falls at ff, 85 C, 3.0 V, and the null bench stopped in the same way on two of 30
mismatch samples at typ. At ss, -40 C, 3.6 V atest found no initial operating point, because the
self-heating received NaN with every supply at 0 V. The circuit starts in each case: the same
decks with a 5 ns maximum step, and atest with uic as well, ran to the end in scratch reruns.
Every supply starts at 0 V in these benches, so uic skips only an operating point whose answer
is zero. null, supply, atest, wake and sequence now use uic, with a 5 ns step limit, and 1 ns on
the wake-up transient of null and supply, because one supply run at typ and one of 30 mismatch
samples still stopped at the wake-up event with 5 ns.

Core layout: collector and base shorted to the substrate
--------------------------------------------------------

In a trial array of npn13G2 cells, a diode joined to its row's upper track by a Metal1 stub from the
collector strip sat under a diode joined to the lower track by a stub from its base strip. Magic put
every collector, base and the VSS ring on the substrate node, and LVS reported A_L, a2 and VSS
shorted. Each stub alone extracted correctly, and the cause inside Magic was not isolated further.
layout/core.tcl now places a Via1 on the strip itself and rises to the track in Metal2, so no
Metal1 leaves the kit cell's strips.

Core layout: first kit cell missing
-----------------------------------

In the same trial, the first getcell of the run placed nothing, because Magic had no box yet after
the GDS was read ("Box tool must be present"). The script now sets a box before its first placement.

Core layout: empty resistor cell
--------------------------------

The first full layout deleted the device generator's own rsil instance and renamed its cell before
placing the array. The cell that reached the GDS was empty, and LVS found no rsil at all. The
generator's instance is now kept as the first site of the array, and the cell is renamed after
every site is placed.

Core layout: Via1 on a resistor head
------------------------------------

The rsil generator's Metal1 over a head is 0.16 um tall in the GDS, the height of its contacts, so a
0.19 um Via1 on it broke V1.c and V1.c1 at the 14 heads where a via lands on the bare head. Each Via1 now has a Metal1
pad of 0.4 by 0.3 um.

Core layout: stale cell in the fault's copy
-------------------------------------------

The planted layout fault is built in a copy of build/. A core_rsil.mag left there by an earlier run
made the rename fail and Magic wrote no GDS, so the fault's build failed instead of reaching LVS.
The script no longer writes .mag files, and make core-gds removes any before it runs Magic.

Core bench: operating point at -40 C
------------------------------------

core_ptat on the extracted core took about two minutes at slow, with singular-matrix warnings and
gmin stepping in the operating point, against 10 s at typ. A 1 Tohm shunt at every node
(rshunt=1e12), which draws under 1 pA, brings all three corners under 3 s together, and the figure
moves by less than 1e-4 %.

Servo ringing after the wider pair
----------------------------------

With the servo pair at 2560 um2 and its second stage made of two mirror devices over half the
source resistor (to hold the pair's drains equal), the stab bench read 28 degrees at typ and the
wake bench never settled. The second stage put 0.6 pF on N1 and lost half its gm, so the second
pole fell near 5 MHz. The mirror drains are now held equal by cascodes and the second stage is the
original small device.

Servo second stage stalled at -40 C
-----------------------------------

A second stage sized for a VGS equal to D1 (1.2 V at slow) needed more than the pair's tail leaves
at -40 C (1.39 V), so the operating point failed at slow and the wake bench never settled. It was
reverted, and the pair's drain difference is left as a printed systematic offset of about 0.13 mV.

Stack amplifier margin after the wider pair
-------------------------------------------

The 320 um2 pair doubled the stack loops' crossover, and stack A fell to 36.7 degrees at fast. A
30 k zero resistor (left-half-plane zero) and a 1.5 pF Miller capacitor bring it to 54.1 degrees.
A 30 uA tail with 1.2 pF gave a faster wake-up but 35.7 degrees at fast and was reverted.

Operating point with the extracted core
---------------------------------------

The stab and startup benches found no operating point at slow for more than ten minutes once the
core was extracted, whose dummy nets float. A 1 Tohm shunt at every node (rshunt=1e12) in the
benches that need an operating point brings the stab bench at slow back to under two minutes.

Collector current spike at wake-up
----------------------------------

The full run stopped in mismatch sample 12 at typ with a time step too small in the servo follower
QF, 0.46 us after PD fell, also with a 1 ns step limit. The wake bench at typ showed the cause on
every sample: IC rose to 5.5 mA (5.5 times its final value) for about 20 ns, before IBIAS existed.
In power-down the servo's Miller capacitor floated with both plates near 1.2 V. At wake-up MNC pulled
E2 down and CC dragged N1 with it, and the start-up switch MSW shorted N1 to E2 while the pair's tail
came up, so M6 turned off and the 10 uA load charged OUT, a node of about 0.1 pF, at 100 V/us. VB
overshot to 0.88 V.

Wake runs at typ and slow of other mends (peak IC, settle at slow): MSW removed, 5.0 mA and 1.17 us;
MSW removed and E2 held low in power-down, 1.24 mA and 1.21 us; E2 held low alone, 5.6 mA; 0.5 pF on
OUT, 5.7 mA and 0.96 us; 0.5 pF on OUT and E2 held low, 7.6 mA; 1 pF on OUT and E2 held low, 1.5 mA
and 1.13 us.

The fix has three small switches. MSO (1 um by 0.5 um, OUT to N1) closes with MSW, so during the
start-up pulse M6 is a diode, OUT stays near 1 V and VB near 0.1 V, and CC keeps its operating charge
(N1 - E2 near 0 V). MKON, a PMOS in place of the NMOS that held the pulse off, closes both switches in
power-down, so N1, E2 and OUT rest at 0 V and nothing is dragged at wake-up. MND1 holds D1 low in
power-down, so MR cannot draw current through MKON (without it, ipd read 2.9 uA at fast). MSO alone
left a 1.5 mA spike at fast. With all three the wake bench peaks at 1.15, 1.14 and 1.17 times the
final IC at typ, slow and fast (row wake_peak), and settles in 0.815 us at slow (0.814 us before).

An intermediate version that held E2 low in power-down instead of MKON and MND1 made the stab and
startup operating points fail at slow and stopped atest and sequence at fast with a time step too
small in the stage, so it was not kept. The startup bench now limits its step to 2 ns, because the
servo follower stopped it at fast during the VDD ramp with the default step.

ATEST reading off after the reference bias change
-------------------------------------------------

The crossings read atest_r1 at +12.5 % at fast_low (ff, 85 C, 3.0 V) against the specification's
10 %, and the locked corners +5.5 to +5.7 %, where the first cut had read +0.4 to +0.6 %. The I2
copy ran 6 to 13 % above ten times IREF. When the reference follower's bias MIB went from 4 to 8 uA
for the wake-up, MF's density doubled, while the cascode MNC above the copy MN1 stayed at 1 uA/um. The
IREF pin sits at gc - VGS(MF) and dn1 at gc - VGS(MNC), so MN1 saw a larger drain voltage than MIN
and copied high. With MNC at 10 um (MF's 2 uA/um) atest_r1 read +3.7, +1.5 and +4.7 % at typ,
slow and fast, and +6.5 % at fast_low and +4.1 % at slow_bcs. The CI run on that netlist then
found no operating point at slow in the stab, startup and iip3 benches (time step too small in the
transient operating point), so MNC is back at 20 um and the ATEST error at fast_low is listed in
signoff/pending.

Flow: power straps wider than the logic core
--------------------------------------------

The first OpenROAD-flow-scripts run of ctrl stopped at the power grid with PDN-0185 (insufficient
width to add straps on TopMetal1). The platform's grid places TopMetal1 and TopMetal2 straps 75.6 um
apart from an offset of 13.6 um, and ctrl's core is 17.3 um wide. flow/pdn.tcl keeps the platform's
ring and Metal1 rails, places TopMetal1 straps 8 um apart and leaves TopMetal2 to the ring. The flow
then ran to the end with no routing or antenna violation.


Model: servo offset left out
----------------------------

The first model bench read model.null_error_diff_pp at 1.82 pp at typ against the row's 2 pp. The
model's IBIAS was within 0.7 % of the probed one, but IC on transistors sat 1.1 % under 30·IBIAS.
The servo's systematic offset (-0.125 mV, printed by the null bench) holds the stage's emitters
below IBIAS·R1. With the offset read from the null run as an input, the model agrees within 0.77,
0.87 and 0.59 pp at typ, slow and fast.

Model bench: DC sweep after a transient
---------------------------------------

The unit deck first measured its two cap_cmim with a short transient and then swept VBE. Every
junction current in the sweep came out with about 0.1 uA of noise of either sign, so the fits read
n near 0.8 and RE in kilohms at the low currents of stack A. The same sweep without the transient
before it was clean to picoamperes. The transient now runs after the sweeps.

Model bench: a warning read as a figure
---------------------------------------

A NumPy warning on the model bench's standard error carried the source line
"impedance = np.where(...)", which signoff read as a figure named impedance. The base network's
impedance is now computed without dividing by zero at DC, so the bench prints nothing but its
figures and its errors.

Servo follower at 30 uA: no operating point at slow
---------------------------------------------------

With the follower's sink cut from 90 to 30 uA (MNS at six fingers) and the Miller capacitor at
1.5 pF, the iip3 bench read +3.02 dBm at typ and +2.74 dBm at fast, but at slow ngspice found no
operating point. Gmin and source stepping failed, and the transient operating point then stopped
with a time step too small, with singular-matrix warnings at a junction of the extracted core. The
cause was not traced further in this run. An attempt without a figure at every corner cannot be
kept, so the sink went to 45 uA (nine fingers) in the next attempt.

IIP3 at close tone spacing
--------------------------

make iip3-spacing read -7.63 and -6.79 dBm at typ and -10.06 and -9.66 dBm at slow for tones 2 and
5 MHz apart, against +0.78 and -2.31 dBm at 20 MHz. At those spacings the beat lies at or below the
servo's crossover, so the servo moves VB by several times the beat at VE and far from opposite
phase. The emitter impedance that the stage sees at the beat is then no longer the one that sets
the DC null. No fix is in this cut. It would need the servo to follow
only frequencies below the closest spacing, which the 1 us wake at slow does not allow with the
present loop.

Servo follower at 45 uA: wake peak at slow
------------------------------------------

With MNS at 45 uA and the Miller capacitor at 1.5 pF, IIP3 rose by 1.3 to 1.5 dB at every corner
(+2.05, -0.85 and +1.71 dBm at typ, slow and fast) and the servo's phase margin rose to 59 to 60
degrees, but the wake bench at slow read a peak IC of 1.35 times its final value, over the 1.3 of
wake_peak (1.14 before). The likely cause is that the weaker sink and the slower servo both let VB
run further above its final value before the loop pulls it back, but the two were not run apart.
The change was reverted. A fix would have to limit VB during wake, for example by a stronger sink
switched on only while PRE is high.

Model bench: no parameters at 27 C off typ
------------------------------------------

The first model bench runs at slow and fast stopped with "parameter file holds no 27 C". The unit
deck swept -40 to 85 C in steps of 12.5 C and added only the corner's own temperature, so 27 C,
the reference of iip3_dev_db, existed at typ alone. The deck now always adds 27 C.

ATEST reading: the I2 copy away from the pin's voltage
------------------------------------------------------

With MNC back at 20 um, atest_r1 read +5.5 to +5.7 % at the locked corners and +12.5 % at fast_low.
Device currents saved at the end of a shortened atest transient showed two errors of one sign between the pin
and MP1. MSX took back about 6 % less than MF's bias, because its drain sat at the pin (0.15 to
0.22 V) while MSD, its diode, sat at its own VGS (0.63 to 0.81 V), so MIN carried 2.3 to 3.9 % more
than the pin's current. MN1 then copied MIN 1.1 to 8.9 % high, because dn1 sat 40 to 104 mV above
the pin, where MIN is at the edge of saturation. MI2 against ten times MP1 read only +0.13 to
+0.29 %, the same as MR1 against MP1, so the cancellation in stack B was never off.

Both NMOS copies now see the pin's voltage by construction. MSDC, a copy of MF at MF's current,
takes MSD's drain down to gc - VGS(MF), which is the pin. The copy side repeats the input: MNC, MIB3
and MSX2 copy MF, MIB and MSX, and MP1's gate is driven by that follower instead of being a diode,
so dn1 sits at the pin and MP1 carries what MIN carries. MF, MSDC and MNC are 2 um long, because at
1 um MNC's drain at pd against MF's at G left dn1 5 to 14 mV above the pin (MN1 1.7 % high at
fast_low). At 2 um the gap is 3 to 7 mV. The copy loop crosses over near 4 MHz with 86 to 87
degrees of margin at typ, slow, fast, fast_low and slow_bcs (AC runs of the ref cell alone with
MP1's gate opened, schematic). pm_ref fell from 59.6 to 53.8 degrees at typ with MF 2 um long.

atest_r1 now reads -0.31, -0.35 and -0.20 % at typ, slow and fast, and +0.26, -0.61, -0.16 and
-0.44 % at fast_low, slow_high, slow_bcs and fast_wcs. The largest part of what remains is the bench
source's 1 Mohm: iref_ua reads 19.82 to 19.88 uA while the reading divides by 20 uA.

The other copies did not need the change. MR1, MR2, MR4 and MRG share pd and drain voltages near
I2's, so they follow I2 down by 5.5 %: at typ IR1, IR2 and IR046 sit 0.00, -0.07 and +1.06 % from
their ratios to I2 before and 0.00, -0.06 and +1.06 % after. The 10 uA pulls from G fell with MIN's
current, from 9.73 to 9.34 uA at typ, and only bias the amplifiers. bias_error_pct reads +1.20,
+1.25 and +0.95 % at typ, slow and fast (+1.30, +1.30 and +1.08 % before), idd_ma 0.805 mA at typ
(0.821 mA) and wake 0.826 us at slow (0.815 us).

Low-voltage cascode under the IREF pin
--------------------------------------

The first mend put a cascode MINC between the pin and MIN and gave MINC and MNC one size and one
gate, gc, so that MIN and MN1 would share a drain voltage. In DC runs of the ref cell alone (outputs
held at their operating voltages, schematic, seven corners) dn1 still sat 12 to 26 mV above MIN's
drain with cascodes 2, 4 and 8 um long, and MN1 copied 0.4 to 2.6 % high. MINC was not saturated.
With the pin and MINC's source both hanging from gc, the pin sits only VGS(MINC) - VGS(MF) above
MINC's source (0.12 to 0.14 V with MF at 40 um), which is under MINC's saturation voltage. Raising
the pin would cost the reading instead, because the bench source's 1 Mohm takes about 1 % of IREF
for every 0.2 V at the pin. The replica of the input follower above replaced the cascode.

Servo slow mode, first attempt: a switched Miller capacitor
------------------------------------------------------------

The servo must follow the beat of close tones no longer once it has woken: fast during the
wake-up, then at least 100 times slower. The first attempt kept the amplifier, its currents and CC
as they are and joined a 202 pF Miller capacitor (CBIG, 24 cap_cmim of 75 by 75 um, P to E2C, with
E2C driven by a second follower QC2 from OUT) to N1 through MSN (20 by 0.5 um) once an R·C timer
(a 5 uA copy into 4.8 pF against the same copy into 200 kohm of rppd, with a PMOS comparator) had
fired. While the servo was fast, MSR held P at a replica of M6's gate (M6R, MPLR, QCR). The entries
below record what the attempt met, in order. It was not kept: its netlists are not in the tree, and
its figures come from signoff sim runs of its own schematic servo and timer with the extracted core.

The replica was meant to leave CBIG carrying N1 - E2C when it is joined.
With MPLR an exact copy of MPL the replica sat 1.9 mV above N1 at typ, because M6 runs at MPL's
current less the base currents of QC, QF and QC2 (about 4 % of 10 uA), and the step at the change was
several per cent of IC. MPLR is 3.95 um wide instead of 4 um, which nulls the difference at typ
(0.1 mV) with MNCR at 20 uA. The correction rests on the npn current gain and does not hold over the corners; a copy
that loads ROUT with the same base currents would cost about 100 uA of supply current.

Servo slow mode: replica ringing once released
----------------------------------------------

With MSR open, the replica loop (M6R, ROUT, QCR) had no dominant pole and rang, and the wake bench
stopped with a time step too small 1.25 us after PD fell. CRO (1 pF on ROUT) makes ROUT the dominant
node.

Servo slow mode: flat loop gain above the switch zero
-----------------------------------------------------

With MSN at 2 um the stab bench read a slow crossover of 25 kHz but a loop gain of 0.195 at 1 MHz,
because MSN's on-resistance (about 6 k) in series with CBIG puts a zero near 130 kHz. MSN is now
20 um (about 600 ohm).

Servo slow mode: precharge too slow at the slow corner
------------------------------------------------------

With MSR at 2 um and QC2 at 5 uA, P still lagged N1 by 4.6 mV when the mode changed at slow, and IC
stepped by +15 %. The charging path of CBIG (MSR, the replica and QC2's emitter resistance) had a
time constant near 2.5 us. MSR is now 20 um and QC2 runs at 20 uA.

Servo slow mode: gate ramps coupling into N1
--------------------------------------------

With the precharge within 0.4 mV, IC still fell by 3 % at typ as soon as SLOW rose, before MSN
conducted. The rising gate of the 20 um MSN couples into N1 through its overlap capacitance, and
the fast loop holds an error for as long as the ramp lasts. Dummies of half MSN's width on N1 and on
P, whose gates fall as MSN's rises, cancel the channel and overlap charge. Falling from the start of
the change, they pushed IC 13 % up during the change, so their ramp now starts only once MSN's gate
passes an inverter threshold.

Servo slow mode: bias nodes kicked by the ramps
-----------------------------------------------

The precharge on CBIG was captured 1 to 2 mV off, and IC dipped by 3 % as SLOW rose, because the
ramp sinks switched on with their drains at 0 V and kicked NB (which also biases the 90 uA follower
sink and the replica's sink) while MSR was still closed. MFX, MGX and MDX now carry the ramp currents
while the servo is fast, so that NB and IBP see no step. With this, ic_step_pct read +0.10 % at typ.

Servo slow mode: replica switched off
-------------------------------------

Switching the replica off once MSN conducted (a PMOS in series with MPLR's drain and an NMOS with
MNCR's) saved 25 uA in slow mode, but MPLR's drain stepped to VDD and kicked IBP, which carries MPL.
OUT fell by 19 mV for about 20 ns and IC by 14 %, which set settle_us at 1.67 us at typ. The replica
now stays on.

Servo slow mode: open at the slow and fast corners
--------------------------------------------------

On the design of this entry the wake bench (signoff sim signoff/amebias.toml wake --samples 0;
schematic servo and timer, extracted core) reads ic_step_pct +0.16 % at typ, +5.1 % at slow and
-5.0 % at fast. Three causes remain. The replica's trim of MPLR holds at typ only, because the
followers' base currents and N1 - E2 (-15 mV at typ, +21 mV at slow, -52 mV at fast) change with the
corner. While MSR opens, the main loop still answers the first part of MSN's gate ramp, so E2C moves
under CBIG and the captured voltage is off by 1 to 2 mV at slow; opening MSR fast instead put 1 mV
of its channel charge on P and read +0.66 % at typ. The same ramp holds IC 2 to 3 % low for about
0.3 us before MSN conducts, which sets settle_us at 1.52 us at typ and 5.0 us at slow against the
1 us of the wake row. Five mismatch seeds at typ (wake --samples 5 --seed 7) read ic_step_pct from
-8.1 to +5.6 %, because the replica's devices do not match M6 and MPL to the 0.1 mV that the step
needs.

The timer reads slow_us 1.17, 1.41 and 0.98 us at typ, slow and fast. RT is 17 % higher at slow and
13 % lower at fast than at typ, and the comparator adds 0.1 to 0.2 us, so the 1.0 to 1.3 us window
cannot hold with an rppd RT alone.

The stab bench reads 54.3, 53.2 and 53.7 degrees at 3.80, 4.13 and 3.61 MHz in fast mode at typ,
slow and fast, and 92.2, 92.0 and 92.4 degrees at 24.5, 27.0 and 23.8 kHz in slow mode, with a loop
gain of 0.050, 0.048 and 0.052 at 1 MHz (CBIG is too small, and MSN's 600 ohm puts a zero near
1.3 MHz). The
supply bench reads idd_ma 0.880 at typ, 59 uA over the design before the slow mode.

Stab bench: no operating point at slow with the slow mode
---------------------------------------------------------

With the timer and the slow-mode nodes added, the stab bench found no operating point at slow
(transient operating point, time step too small). Nodesets for P, NR, E2C, ROUT, the gate ramps,
the mode and the timer's capacitor let it converge.

Servo slow mode, second attempt: a lag network in the sense path
----------------------------------------------------------------

The second attempt left the amplifier and CC alone and slowed the loop in the path that senses the
stage's emitters: Rf (32 Mohm of rppd, 16 segments of 2 Mohm at 0.5 um) from VE to GS with Cf
(0.47 pF) across it, and CB (about 110 pF of cap_cmim) from GS to VSS, so that the loop sees VE
through alpha = Cf/(Cf + CB) = 1/234 above 1/(2 pi Rf Cf). An identical network sat on the IBIAS
input, since a lag on one input alone passes IBIAS to VE with a gain of up to 1/alpha. MS1 shorted
Rf, MS3 held CB at the input and MS2 joined CB to GS at the change, with a 290 ns gate ramp. The
timer was the first attempt's with a 3.6 pF CT. It was not kept: its netlists are not in the tree,
and its figures come from signoff sim runs of its own schematic servo and timer with the extracted
core.

The first network put Rf (32 Mohm of 0.5 um rppd in 16 segments) from VE to GS and Rz (150 k)
in series with CB (101 pF) from GS to VSS. The stab bench (signoff sim signoff/amebias.toml stab
--corner typ --samples 0, schematic) read -64.9 degrees at 13.0 kHz in slow mode and a loop gain of
2.2e-7 at 1 MHz. The kit's rppd carries 90 aF/um² and 25 aF/um to the substrate, about 5.9 pF over
the 32 Mohm, so Rf is an RC line with its corner near 1 kHz, and VE reached GS only through it.

Taking the attenuation from a capacitor instead (Cf = 0.47 pF across Rf, CB joined to GS, alpha =
Cf/(Cf + CB)) gave the right gain at 1 MHz (0.0205), but near 7 kHz the line's lagging current
cancelled Cf's and the loop crossed at 7.2 kHz with -1.9 degrees. A scratch run with ideal
resistors in place of the rppd segments read 65.6 degrees at 22.8 kHz. A capacitor CK from the
input to node k of Rf, 0.37 pF x (16 - k)/k, restores the resistive division at every node, and the
same stab run then read 65.5 degrees at 22.8 kHz with 0.0205 at 1 MHz. Each network carries 14 pF
of CK for this.

Timer off in slow mode: gate-line switch
----------------------------------------

The first way to turn the timer's currents off in slow mode switched their gate line from IBP to
VDD (a PMOS pass from IBP, gate SLOW, and a PMOS pull-up, gate FB). Both conduct for a moment while
FB falls, so VDD reached IBP, the servo's own bias line. In a scratch wake run at typ (ideal
resistors for Rf) IC fell from 0.99 to 0.20 mA at the change and then rose to 30 mA in slow mode.
The timer's four current sources now keep their gates on IBP and take their sources from a rail VT
that MGS cuts in slow mode, and a weak MFL latches FB low. CVT (2 pF) on VT lets the sources' gate
charge leave IBP over about 0.4 us; without it IC still jumped to 4.3 mA for a few ns at the change.

Servo slow mode: the state at the change
----------------------------------------

With both inputs behind matched lag networks, the wake bench at typ (wake --corner typ) read
ic_step_pct -9.8 %, and IC then fell to 0.13 uA by 25 us. A scratch run of the same circuit saving
the network nodes shows the cause. When the switches opened, 1.36 us after PD fell, the fast loop
had not yet brought VE to IBIAS (11.89 against 12.04 mV) and MS3 left CV 0.8 mV behind VE, so GS and
GR were frozen 40 uV apart. In slow mode the loop can move GS only through Cf, that is by moving VE
234 times as far, and 40 uV asks for 9.4 mV at VE, which cuts the stage off. IC had not recovered
25 us later.

For 0.3 % of IC the two networks' states at the change must agree to alpha x 0.3 % x 12.9 mV,
about 0.17 uV. The fast loop's own tracking error 1.3 us after PD, the switches' charge (a scratch
run of one 0.5 um switch alone, its gate ramped over 10 us, left 5.6 uV on 100 pF) and the mismatch
between the two sides' switches each exceed that by one to two orders of magnitude. A lag in the
sensing path is therefore not a usable slow mode at this alpha, whatever the precharge. The same lag also leaves
the amplifier's own input noise and offset drift with the forward gain of the fast loop (about 37
at 100 kHz, from its 3.7 MHz crossover) between the slow and fast crossovers, where the fast loop
held them at unity. No noise run has been made of this. None of this is fixed in this design.

With the super-follower feed in place and CT at 3.6 pF, the wake bench (wake, schematic servo and
timer, extracted core) reads ic_step_pct +11.3, +14.4 and +9.2 % at typ, slow and fast, with IC
still drifting 20 us after the change, and slow_us 1.10, 1.25 and 0.98 us. The stab bench reads
the fast loop at 56.9, 55.6 and 56.3 degrees (3.75, 4.09 and 3.52 MHz) and the slow loop at 64.3,
68.4 and 60.3 degrees (21.6, 23.3 and 21.3 kHz), with a slow loop gain of 0.019, 0.021 and 0.018
at 1 MHz, so the loops themselves are sound and the change alone fails.

Servo slow mode, third attempt: a lag network behind the integrator
--------------------------------------------------------------------

A lag placed after the amplifier's integrator cannot freeze an error into the bias, because the
integrator takes up whatever the lag's state holds. The third attempt therefore kept the amplifier
and fed QF through a capacitive divider driven from E2: MSL (NMOS, 1 by 0.5 um) joined E2 to Q while
the servo was fast, Cf (3 um square cap_cmim, about 20 fF with the parasitics) and a pair of
diode-connected PMOS as a pseudo-resistor joined them in slow mode, and CB (66 um square, 6.5 pF)
hung on Q through RZ (60 k of rppd), which MSZ shorted in slow mode. A PMOS follower MF1 (10 uA)
from Q drove QF's base, so that no base current flows through the divider. The timer charged 3 pF
with 0.6 uA against 10 uA into 20 k of rsil, through a PMOS comparator, a second stage and a
current-limited fall of MSL's gate. By the kit's corner values, rsil's sheet and temperature
coefficient cancel the cap_cmim corners within 10 % at typ, slow and fast, but the timer was run at typ
only. It was not kept: its netlist was written by hand for the runs
below and is not in the tree. The figures come from signoff sim runs at typ (slow where named) of
that netlist with the extracted core, the loop forced to either speed through the timer capacitor.

- The stab bench read 47.2 degrees at 3.57 MHz in fast mode with CC at 26 um, and 50.5 degrees at
  3.19 MHz (50.3 degrees at 3.51 MHz at slow) with CC at 28 um. The loads on E2 and the extra
  follower cost about 6 degrees against the present servo.
- In slow mode it read 88.2 degrees at 27.6 kHz and a loop gain of 0.027 at 1 MHz with Cf at 4 um
  and CB at 58 um. Cf's parasitics (the pseudo-resistor's gates and wells) set a third of the
  division. With RZ left in series with CB the gain at 1 MHz was 0.056.
- The timer's gate fell through MSL's threshold about 1.3 us after PD.
- The wake bench never settled. The fast phase became a relaxation oscillation, with IC swinging
  between 0 and 10 to 18 mA every 0.2 to 0.4 us, and the change to slow mode then froze whatever
  IC held. The start-up preset (MSW, MSO and PRE) assumes VB = OUT - VBE. With MF1 in the chain VB
  sits about 0.55 V under OUT, so VB stays high while the preset holds OUT at M6's VGS, and every
  overshoot that saturates the pair fires the preset again. Pulling MF1's source low during the
  preset did not stop it. The same netlist with QF's base back on OUT settled in 1.45 us with a
  peak of 2.2.

The slow loop and the timer behaved as sized in these runs at typ, though the division was still
too small. A fourth design must first give the start-up
preset a VB that is low by construction (for example a preset that acts on Q and CB, not on OUT),
and win back the fast loop's phase margin.

Servo slow mode, fourth design: a lag behind the integrator with a follower amplifier
--------------------------------------------------------------------------------------

The fourth design keeps the third's lag (Cf against CB behind the integrator, a PMOS
pseudo-resistor pair as its DC path, MSL shorting it while fast) and its R·C timer, and replaces the
PMOS follower that fed QF's base with a follower amplifier: a PMOS-input pair (MA1, MA2, 40 uA)
that drives QF's base and holds the emitter of QR, a replica of QF at a lower current, at Q. VB
then sits a VT·ln ratio under Q, as it sat under E2 when QF's base was on OUT, so the start-up
preset still leaves VB under its final value. The entries below record what the design met on the
way, in order. Figures come from signoff sim runs of the servo netlist (hand-edited, then the
schematic) with the extracted core.

Follower amplifier closed around QF: ringing at 50 MHz
......................................................

With the amplifier sensing VB itself, VB's 4.5 pF and the amplifier's output pole sat close
together and the wake bench at typ rang near 50 MHz after the preset (IC between 0 and 3.7 mA).
COB, 0.3 pF at the amplifier's output, settled it, with 43 degrees in the servo's fast loop at
20 uA of tail and 52 degrees at 40 uA. Sensing QR's emitter instead of VB (next entry) also takes
VB out of the amplifier's loop.

Follower amplifier with equal inputs: preset above the final VB
...............................................................

With VB = Q plus the amplifier's small offset, the preset (E2 held at N1) left VB 70 mV over its
final value, and IC peaked at 3.9 to 5.0 times its final value at typ. A deliberate offset from
unequal input devices (16 against 4 um) came out at 290 mV, in strong inversion. QR, a copy of QF
at a lower current, gives the offset as a VT·ln ratio by construction. At 2.5 uA the peak read
1.05, 1.25 and 1.15 at typ, slow and fast, and 1.68 at slow once the damper below was in, because
at slow E2 leaves the preset above its final value. At 1.25 uA, with the damper, it reads 1.08,
1.04 and 1.16.

CB charged through MSL: a slow tail in the fast phase
.....................................................

CB first tracked Q through RZ with its current through MSL. While the wake moved E2, that
current set a drop across MSL, and IC settled with the 0.4 us time constant of RZ and CB. CB now
tracks E2 through its own switch MSR and a 5 kohm RZ, so MSL carries almost no current.

Timer edges on the servo's bias lines
.....................................

When the comparator fired, IC jumped by 3 to 4.5 % for about 50 ns. The drains of the timer's
current sources (MK2, MKBL, MGL), whose gates hung on IBP and NB, swing rail to rail, and their
gate-drain capacitance kicked the lines that bias the servo's tail, its load and the follower sink.
The timer's gates now hang on IBPT and NBT, behind 100 kohm and 1 pF, and the kick is gone.

Channel charge of the switches: -0.3 to -1.3 % at the change
............................................................

With MSL at 0.5 by 0.5 um, MSR at 0.5 to 2 um wide and a 0.5 us ramp on GSL, IC stepped by -0.3,
-1.3 and -0.5 % at typ, slow and fast, because the switches leave electrons on Q and CB as they open. Doubling CB and
Cf halved the step at slow but loaded E2 so that IC peaked at 2.95 times final at slow. A dummy
MDM (0.42 um, source and drain on Q) whose gate GSLB rises as GSL falls takes the charge back.

Ringing near 250 MHz in slow mode
.................................

With QF's base off OUT, a small current pulse on VB in slow mode started a growing oscillation
near 250 MHz in QC, CC and M6 (79 mV at OUT, 0.2 mV at VB), which the iip3 bench saw as sidebands
250 MHz from the tones: floor_dbc read -49 dBc and IIP3 +2.9 dBm at typ at 20 MHz spacing, against
+8.5 dBm for the stage alone. In fast mode RZ and CB damp E2 and the pulse dies away. Base
resistors on QR, QC or QF did not stop it. 0.1 pF on OUT did, but cost 2.6 degrees of fast-loop
margin and raised the wake peak at slow to 1.67. 5 kohm and 1 pF from E2 to VSS (RDE, CDE) damp
it for 0.1 degree of margin; they too raised the wake peak at slow (1.68 with QR at 2.5 uA), which
QR at 1.25 uA brings back to 1.04.

Fourth design: figures, and operating points at slow
....................................................

The design as it stands (commit abc0b19 on the branch servo4, schematic servo and extracted core):

- wake, at typ, slow and fast: settle_us 0.817, 0.857 and 0.973; peak_ratio 1.08, 1.04 and 1.16;
  the change (GSL at half the supply) at 1.20, 1.24 and 1.13 us after PD; ic_step_pct, IC over the
  0.3 us from 0.2 us after the change against IC over the 0.1 us before GSL leaves the supply,
  +0.23, +0.81 and +1.72 %. At slow and fast the fast phase is still settling when the ramp starts
  (IC 0.7 and 1.8 % under its final value); IC after the change lies within 0.19 % of IC at 15 us
  at every corner.
- stab, with the speed forced through the timer capacitor, at typ and fast (QR at 2.5 uA): 50.4
  and 49.5 degrees at 2.93 and 2.77 MHz fast; 78.5 and 77.8 degrees at 10.2 kHz slow, with a loop
  gain of 0.0098 and 0.0097 at 1 MHz. With 2.5 uA in QR and no damper: supply idd_ma 0.855 at typ, null
  bias_error_pct +1.01 % at typ and +1.33 % at slow, modes and atest met at typ and slow, sequence
  met at slow and fast.
- iip3 at typ, with the loop balanced for the tones by a current into the tied emitters during the
  operating point: +2.78 and +2.86 dBm with the tones 20 and 2 MHz apart, against +8.54 and
  +8.78 dBm for the stage alone (losses of 5.76 and 5.92 dB), floor_dbc -120 and -112 dBc,
  drift_sideband_dbc -86.1 and -90.0 dBc. Before the damper
  (QR at 2.5 uA) it read +2.90 and +2.88 dBm at 20 and 2 MHz spacing, against +8.53 and
  +8.76 dBm alone, with the 250 MHz ringing at -49 dBc. The present design reads +0.87 and
  -7.60 dBm. The slow mode thus removes the dependence on spacing, and what remains at both
  spacings is close to the cost that the plan's section on the base network gives for VB's own
  impedance: the vbz bench read 361 and 303 ohm at 1 and 20 MHz at typ in slow mode (QR at
  2.5 uA, no damper).
- No operating point at slow. The stab, startup and vbz benches, which start from an operating
  point, stopped at slow with "timestep too small" in the transient operating point, and so did
  the iip3 bench with the servo forced fast. The transient benches (null, supply, atest, wake,
  modes, sequence) ran at every corner. Removing parts one at a time did not isolate a cause: with
  the timer taken out, the stab bench converged at slow with the pseudo-resistor pair alone or the
  dummy MDM alone, and not with both. An operating point by transient with the supplies ramped
  (optran) gave the fast-mode margins at slow once (50.1 degrees at 3.21 MHz), and never the
  slow-mode one. In slow mode the only DC path to Q is the pseudo-resistor pair, which carries 20 pA
  at typ, 1.2 nA at fast and 25 fA at slow with 0.3 V across it (an operating point of the pair
  alone), so the benches' 1 Tohm shunt on every node outweighs it at -40 C. With the shunt at
  1000 Tohm (iip3 bench), or 10 Gohm added across the pair (stab and iip3 benches), the operating
  point at slow still did not converge. These operating-point runs had QR at 2.5 uA.

The design is not kept: three rows that CI judges at slow (the loop margins, start-up and the
IIP3) cannot be measured with it. The next step is an operating point that converges at slow by
construction: a DC path to Q that outweighs the benches' shunt at -40 C and still leaves the lag's
zero well under the slow crossover at 85 C, and a timer whose state at DC is defined without the
comparator's gain.

Stiff base feed: super follower
-------------------------------

QF's collector now feeds X, a node under RX (40 k) from VDD, through the cascode MXC, and X drives
MPS, a PMOS from VDD into VB, with the 90 uA sink MNS kept. An AC run of the whole IP on the stab
deck, with 1 A into vb at the slow-mode operating point, read 61 ohm from 0.5 to 5 MHz, 67 ohm at
20 MHz, 13.8 and 7.1 ohm at 2.4 and 4.8 GHz, and a peak of 950 ohm at 126 MHz. With a resistor at X,
gm(QF) x RX equals VSG(MPS)/VT, about 31, so the low-frequency impedance is 1/(31 gm(MPS)) whatever
RX is, and the peak shows the inner loop near its edge (the X pole near 13 MHz under VB's own).

A scratch run of the feed alone, OUT held by a source, read 35 and 45 ohm at 1 and 20 MHz with the
sink at 130 uA and MPS at 80 um, but with that set the wake bench at typ oscillated near 8 MHz in
the fast phase (IC swinging between 0 and 23 mA). With the 90 uA set the fast phase settles, but IC
peaks at 12.1 mA, twelve times its final value, for about 5 ns 0.37 us after PD falls, while MPS
charges VB. The feed meets neither the 50 ohm from 0.5 to 20 MHz nor the wake peak, and is not
fixed in this design.

Wake peak at the slow crossings: the hand-over to QC
----------------------------------------------------

At slow_bcs the wake bench read a peak of 3.79 times the final IC. Nodes saved in a copy of that
run (schematic servo, extracted core) show the cause. During the start-up pulse MSO and MSW carry
MNC's 5 uA from OUT, so M6 carries only half of MPL's current and OUT sits a VBE below the level at
which QC conducts. When PRE falls the switches open within about 2 ns, MNC discharges E2 and N1
together, M6 turns off and OUT rises at about 100 V/us. QF then charges CVB faster than MNCAS can
feed VC, VC falls under E2, and QC conducts in reverse and drags E2 down by a further 0.3 V, so OUT
runs to 1.82 V (1.68 V final) and VB to 0.91 V before the Miller loop closes. IBIAS is still near
zero at that point.

CPO, 38 fF of cap_cmim from OUT to PRE, now slows the hand-over. OUT rising lifts PRE, which keeps
the switches conducting, so PRE falls only as fast as MR can discharge CPO and QC takes E2 over
without the run-away. In scratch wake runs at slow_bcs, CPO at 4 um and 6 um square peaked at 1.16
and 1.24, and 8 um at 1.55, because the slower PRE leaves the switches half on when IBIAS arrives. The results of the
change, from signoff sim on the schematic servo and the extracted core:

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - slow_high
     - fast_low
     - slow_bcs
     - fast_wcs
   * - wake.peak_ratio
     - 1.08
     - 1.12
     - 1.14
     - 1.17
     - 1.11
     - 1.06
     - 1.09
   * - wake.settle_us
     - 0.722
     - 0.825
     - 0.742
     - 0.854
     - 0.759
     - 0.677
     - 0.884
   * - stab.pm_servo_deg
     - 53.2
     - 51.9
     - 52.8
     - 51.1
     -
     - 48.4
     -
   * - modes.pd_peak_ratio
     -
     -
     -
     - 1.19
     - 1.13
     - 1.11
     - 1.09

The servo's margin was 53.3 to 54.5 degrees at typ, slow and fast before, and 52.6 and 50.0 degrees
at slow_high and slow_bcs. At typ startup.servo_ratio reads 1.000, supply.idd_ma 0.805 and
null.bias_error_pct +1.21 %, as before.

Wake peak: separate collector supply for QC
-------------------------------------------

With QC's collector on its own cascode (1 um by 0.5 um from GC), so that the collapse of VC could
no longer reach E2, the scratch wake run at slow_bcs read a peak of 2.25. With its own PMOS
follower and bias for that cascode as well it read 2.19, and MPG four times wider read 2.42. VC
recovers in each case, but MNC still pulls E2 and N1 down once the switches open, so M6 still
turns off and OUT still rises at MPL's full current. None was kept.

Wake peak: switch from OUT to E2 and diode in the preset path
-------------------------------------------------------------

An NMOS from OUT to E2 on PRE (4 um by 0.5 um), meant to feed MNC until QC conducts, opened
within a few nanoseconds of MSW, and the scratch run at slow_bcs read 5.00. A diode-connected
npn13G2 in series with MSO, meant to hold OUT a VBE above N1 during the pulse, read 7.15 (Nx = 1)
and 5.31 (Nx = 8), because OUT could no longer pull N1 and E2 to 0 V in power-down and they rested
at 1.24 V. A 38 fF capacitor from GC to OUT read 5.08. All were reverted.

Wake peak mend: no operating point at slow
------------------------------------------

With CPO in the servo, the whole sign-off run on a clean clone (commit c5cee45) found no operating
point at slow in the startup bench's started state and in the iip3 bench (transient operating
point, time step too small), although the wake, modes and stab benches had run at every corner.
Both benches start from an operating point with every supply up, where CPO couples OUT and the
preset node that the start-up switches hang on. CPO was taken out again, so the wake peak at the
crossings slow_high and slow_bcs stands as before (signoff/pending); a mend must also hold the
operating points at slow.
