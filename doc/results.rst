Recorded runs
=============

These runs are too long or too many for CI, or were run once while the design was built. Every
figure is from simulation of the whole circuit in ngspice, on the netlists that the build makes
from cells/ and spice/, with the corners of the locked limits. Each section says whether the core
was its schematic or its extraction from layout/core.tcl; the extracted core gives the same bias
error as its schematic to four digits at typ.

The IIP3 window and IIP3 against bias sections were run on the first cut, before the estimated wire
loads were added, and have not been rerun since. The sections on tone spacing and the base network
are from the design before the repaired I2 copy; IIP3 beside the stage alone and the crossings of
the present design are from the present one.

Whole sign-off run of the present design
----------------------------------------

``bash .ci/run`` on a clean clone of commit 2134c5a (extracted core with the M1.e spacing at the
diodes' side bars, the repaired I2 copy, the shortened benches), with a copy of the specification's
lock beside it and an empty HOME, ran twice on one machine of 8 cores at 2.0 GHz with nothing else
running. Both runs ended the same: pytest passed 181 cases, signoff/core.toml ended SIGNOFF PASS
(lock, DRC, LVS, its row and the layout fault), and signoff/amebias.toml ended SIGNOFF PASS with
LOCK PASS, 32 of 32 spec items met and faults 3 of 3 caught. The stretch rows iip3_high
(+0.87 dBm) and model_iip3_flat (6.38 dB) were missed and gate nothing. The README's table gives
the first run's figures; the second gave the same.

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
     - CPU (user and system, from ``/usr/bin/time`` around the script)
     - spec group
     - faults group
   * - all 8 cores
     - 29 min 34 s
     - 164.5 CPU-minutes (9811 s and 58 s)
     - 1473 s
     - 209 s
   * - ``taskset -c 0,1``, 2 cores
     - 86 min 47 s
     - 169.1 CPU-minutes (10088 s and 57 s)
     - 4838 s
     - 286 s

Both are over the 120 CPU-minutes that .ci/run is held to, so that it fits a machine of 2 cores;
the 2-core run still ended inside the 120-minute stop. From the run folders' file times in the 2-core run
(two simulations at a time, so about one core each), iip3 took about 59 minutes for its three
corners, the null bench about 44 minutes for its 33 runs (three corners and 30 mismatch samples),
startup 11, supply, modes and sequence about 7.5 each, wake 7, stab 6 and atest 6. The same benches
took 99 to 102 CPU-minutes in the clean-clone runs of commits d5ba2d9 and 60d9201. On this machine
the null bench alone at typ took 56 CPU-seconds, as recorded below, while an iip3 corner took about
20 minutes against the 11.4 CPU-minutes recorded below.

The earlier design's clean-clone runs (commits c95bbaa, 16645d0 and eba1659) took 41 minutes
44 seconds, 35 minutes 26 seconds and 35 minutes 56 seconds, with the review's estimate of about
250 CPU-minutes. The CPU went down as follows, each bench measured with ``signoff sim`` at one
corner on the same machine: the null bench from 6.2 to about 0.9 CPU-minutes (the bias point ends
at 12 us with a 5 ns step limit, and the swept stage's transfer runs in its own circuit without
the IP, over 2 us instead of 20 us; the null current agrees within 0.002 %), supply from 5.9 to
2.6 (PD rises at 12 us, a 2 ns step limit), startup by about a third (both ramps end at 12 us
instead of 20 us),
sequence from 5.6 to 2.2 (a 20 ns step limit through the 50 us holds), and iip3 from 11 to 11.4
CPU-minutes a corner at 20 MHz, now with the stage alone beside the IP at 7.5 ps steps. No settle
that a row reads was cut: IC, the figures of the rows and the null agree with the longer runs.

Whole sign-off run with the reference cascode at 10 um
------------------------------------------------------

``bash .ci/run`` on a clean clone of the design with MNC at 10 um took 45 minutes with other runs
sharing the machine. signoff/core.toml ended SIGNOFF PASS and signoff/amebias.toml SIGNOFF FAIL:
the stab, startup and iip3 benches found no operating point at slow, and model_null has no bench
yet. Every other row was met, among them bias_error +1.06 to +1.26 %, bias_error_mc -10.88 to
+12.78 %, atest_r1 +1.54 to +4.69 %, wake 0.817 us, wake_peak 1.14 to 1.17, idd 0.816 mA, ipd
0.037 uA and the logic and flow rows, and both planted faults of that configuration were caught.
MNC went back to 20 um after this run (doc/failures.rst).

Mismatch at typical
-------------------

``make mc SEED=7``: the null bench over 30 fixed-seed samples of the kit's mismatch libraries, on
the schematic core. The first line is the first cut; the second is the design after the changes
below, before the core was drawn. The CI figure on the extracted core is in the README.

.. list-table::
   :header-rows: 1

   * - Design
     - Samples
     - Mean
     - Sigma
     - Least
     - Greatest
   * - first cut
     - 30
     - +1.76 %
     - 8.0 %
     - -15.53 %
     - +13.13 %
   * - after the changes
     - 30
     - +0.41 %
     - 5.24 %
     - -9.70 %
     - +12.44 %

The CI's own 30 samples (signoff's default draw, extracted core, after the servo's start-up
switches of doc/failures.rst) read a mean of +1.06 %, a sigma of 5.88 % and -10.70 to +12.76 %, in
``signoff sim signoff/amebias.toml null startup iip3``. Before those switches, sample 12 of that draw
stopped at the wake-up spike.

We sized the changes from a run with the MOS mismatch of one block at a time: the null bench at typ
with every device outside that block, and every npn13G2 and passive, drawn with mm_ok=0. This run
was made with a scratch variant of the bench that is not part of the project (make mc-split splits
by device group only), on six to eight seeds a block, so its sigmas are rough.

.. list-table::
   :header-rows: 1

   * - Block (MOS mismatch only)
     - Sigma, first cut
     - Sigma, after
     - Change
   * - servo
     - 3.07 %
     - 1.54 %
     - pair 640 to 2560 um2 in weak inversion, cascoded 64 um2 mirror
   * - stack_amp (both)
     - 3.67 %
     - 1.05 %
     - pair 160 to 320 um2, mirror degenerated by 20 k
   * - muldiv
     - 1.30 %
     - 0.45 %
     - I1 copies 56 to 960 um2, D copy 26 to 440 um2
   * - stack_bias
     - 0.59 %
     - not rerun
     - none
   * - ref
     - 0.36 %
     - 0.36 %
     - none

The MOS part now comes to about 2.1 % together. The npn13G2 junctions of the core alone (eight
seeds, the same scratch variant) give 5.8 %, so they are now the largest term. The replica and the
cancel junction QB are single instances, each moving stack B's loop by about 2.6 mV against
I2·(RE + R1) = 78 mV. A parallel QB changes the density ratio of stack B, and with it stack A's
ratio and k, and a replica of several units needs several times I2 for the same signal, so neither
was done here. The sigma of 4 % that we aimed at is not reached, and the worst seed is 12.4 %
against an aim of 12 %. The bias_error_mc row (20 %) is met with 7.6 pp to spare.

Null of the swept copy
----------------------

The null bench finds the null on a second stage instance, which draws its own mismatch, so in a
mismatch run each sample's null is that of the copy. ``make mc SEED=7`` now ends with the spread
of the copy's null and of the bias error over the samples (amebias.spread). In one run on the
current netlists, samples 70013 and 70014 stopped in the second transient with a time step too
small about 0.5 us after PD falls, in the replica and in the divider with the bias junctions'
self-heating on. The same two decks with a 5 ns maximum step on both transients ran to the end,
and the table includes them.

.. list-table::
   :header-rows: 1

   * - Figure
     - Samples
     - Mean
     - Sigma
     - Least
     - Greatest
   * - inull_ma
     - 30
     - 0.9946
     - 0.0019
     - 0.9911
     - 0.9990
   * - bias_error_pct
     - 30
     - +0.33
     - 5.42
     - -9.92
     - +12.70

The copy's null moves by 0.19 % (sigma) against 5.4 % for the bias error, so its own draw adds
little to the spread.

Mismatch split
--------------

``make mc-split``: the null bench at typ on ten fixed seeds (70001 to 70010 with SEED=7) for each
device group, with the kit's mismatch library of that group alone. The command bench
bench/null_variant.py takes the header that signoff writes for each sample, sets the libraries of
the other groups to their plain sections, and runs the null bench's own deck and amebias.null on
it. Before the null bench it simulates two equal devices of each kind (sg13_hv NMOS and PMOS,
npn13G2, rsil, rppd and cap_cmim) under the same header, and it stops unless the pairs of the kept
group differ and every other pair agrees to rounding. These pair figures are printed with every
run in build/mc_split.log. With every group kept, the command gives the null bench's own bias
error to six digits (seeds 70001 and 70002).

A device whose draw has zero sigma takes no random number, so one seed gives other draws in each
group. The groups are therefore compared by sigma, and their sum in quadrature need not match the
spread of ``make mc``. A sigma from ten seeds is uncertain by about 25 %.

Both runs are on the schematic core: the first cut (commit 6c7ce7c) and the design with the larger
amplifier pairs, cascoded servo mirror and divider copies (cells of commit 37f23c3).

.. list-table::
   :header-rows: 1

   * - Group
     - Libraries with mismatch
     - First cut: mean
     - First cut: sigma
     - After: mean
     - After: sigma
   * - MOS
     - mos_tt_mismatch (sg13_hv and sg13_lv)
     - +7.70 %
     - 8.47 %
     - +0.46 %
     - 2.15 %
   * - npn13G2
     - hbt_typ_mismatch
     - +1.55 %
     - 5.65 %
     - +0.18 %
     - 6.10 %
   * - resistors and capacitors
     - res_typ_mismatch, cap_typ_mismatch
     - +3.10 %
     - 0.62 %
     - +1.14 %
     - 0.76 %

Without mismatch the null bench reads +2.87 % on the first cut and +1.30 % after. On the first cut
one MOS seed reached +21.0 %, outside the 20 % of the bias_error_mc row. After the changes the MOS
seeds lie between -3.70 % and +3.42 %, and npn13G2 is the largest group (-8.73 % to +12.78 %).
The run took 10.5 minutes on the first cut and 14.7 minutes after, at three runs at a time.

Injection runs
--------------

``make inject``: DC runs of the null bench at typ without mismatch, one for each injection and one
without (base), on the schematic core. bench/null_variant.py edits the netlist that signoff gives
it:

- Loops: a DC source between a loop's pair of ports of amebias_loops lifts the sensing amplifier's
  input above the node that closes the loop. The step is 1 mV for stack A (A_R_SENSE) and stack B
  (B_R0_SENSE), and 0.1 mV for the servo (VE_SENSE), where 1 mV moves IC by about 8 %.
- Copies: the width of one MOS instance is scaled by 1.01 in a copy of its cell that only this
  instance uses, which raises its current by 1 % at the same terminal voltages. Every
  current-carrying MOS of stack_bias, ref and muldiv is stepped in turn, and so are the input pair
  and load mirror of both stack amplifiers and of the servo. Enable switches and the spare
  stack_bias copies, whose drain is at VDD, are left out.

The coefficient is the change of bias_error_pct over the step. The null current moves by under
0.01 % between runs, so the coefficients are the change of IC itself.

A device's predicted sigma is its coefficient times the sigma of its current at fixed terminal
voltages. That sigma is gm/ID from the base run's operating point (at the end of the bias
transient) times the kit's threshold sigma (sg13_hv PMOS 4.5 mV and NMOS 7 mV over the square root
of W·L in um2), with the kit's current-factor sigma (0.4 % and 0.5 % over the same root) in
quadrature. The current factor adds up to 6 % to a line, on the copies of low gm/ID. Every device
draws on its own, so the lines add in quadrature.

.. list-table::
   :header-rows: 1

   * - Loop
     - Injection
     - First cut: pp per mV
     - First cut: from the pair
     - After: pp per mV
     - After: from the pair
   * - stack A
     - 1 mV at A_R_SENSE
     - -2.89
     - 2.91
     - -2.86
     - 2.92
   * - stack B
     - 1 mV at B_R0_SENSE
     - +1.26
     - 1.24
     - +1.24
     - 1.23
   * - servo
     - 0.1 mV at VE_SENSE
     - -8.37
     - 8.45
     - -8.37
     - 8.54

The columns "from the pair" convert the width steps of the amplifier's own input pair into pp per
mV of threshold (1 mV is gm/ID times 0.1 % of current). They agree with the loop injections within
2 %, which checks the two methods against each other. The same coefficients weigh any other error
of the balanced voltage, such as a junction's VBE in stack B's loop.

Largest predicted contributors on the first cut (commit 6c7ce7c, schematic):

.. list-table::
   :header-rows: 1

   * - Device
     - Part
     - W/L (um)
     - gm/ID (1/V)
     - pp per %
     - Sigma of current
     - Predicted sigma
     - Share of variance, running
   * - xampa.xm3, xampa.xm4
     - stack A amplifier, load mirror
     - 4/4
     - 4.5
     - +4.40, -4.27
     - 0.80 %
     - 3.53, 3.43 pp
     - 52 %
   * - xservo.xm4, xservo.xm3
     - servo mirror, on 120 um rppd
     - 8/5
     - 7.3
     - +2.37, -2.35
     - 0.82 %
     - 1.93, 1.92 pp
     - 68 %
   * - xservo.xm2, xservo.xm1
     - servo input pair
     - 160/4
     - 15.4
     - -5.47, +5.47
     - 0.28 %
     - 1.51, 1.51 pp
     - 78 %
   * - xampb.xm4, xampb.xm3
     - stack B amplifier, load mirror
     - 4/4
     - 4.5
     - +1.87, -1.81
     - 0.80 %
     - 1.51, 1.45 pp
     - 87 %
   * - xmul.xmna
     - muldiv, I1 diode
     - 28/2
     - 7.7
     - -1.76
     - 0.73 %
     - 1.28 pp
     - 91 %
   * - xampa.xm2, xampa.xm1
     - stack A amplifier, input pair
     - 40/4
     - 6.9
     - +4.26, -4.12
     - 0.25 %
     - 1.06, 1.03 pp
     - 96 %
   * - xmul.xmd
     - muldiv, I1 copy into D
     - 12.88/2
     - 7.7
     - +0.78
     - 1.07 %
     - 0.84 pp
     - 97 %
   * - xmul.xmtl
     - muldiv, tail copy
     - 28/2
     - 7.8
     - +1.03
     - 0.73 %
     - 0.75 pp
     - 98 %

The other 35 devices give under 0.46 pp each. In quadrature the prediction is 6.81 pp, against the
8.47 % of the MOS group in the split. Stack A's amplifier leads because its load mirror's 1.75 mV
of threshold sigma reaches the input at gm3/gm1 = 0.65 and stack A moves the bias by 2.9 pp per mV.

Largest predicted contributors after the changes (cells of commit 37f23c3, schematic):

.. list-table::
   :header-rows: 1

   * - Device
     - Part
     - W/L (um)
     - gm/ID (1/V)
     - pp per %
     - Sigma of current
     - Predicted sigma
     - Share of variance, running
   * - xservo.xm4, xservo.xm3
     - servo mirror, cascoded, on 120 um rppd
     - 8/8
     - 5.9
     - +1.81, -1.80
     - 0.52 %
     - 0.93, 0.93 pp
     - 29 %
   * - xservo.xm2, xservo.xm1
     - servo input pair
     - 640/4
     - 22.1
     - -3.87, +3.87
     - 0.20 %
     - 0.76, 0.76 pp
     - 49 %
   * - xampa.xm2, xampa.xm1
     - stack A amplifier, input pair
     - 160/2
     - 15.4
     - +1.91, -1.88
     - 0.39 %
     - 0.74, 0.73 pp
     - 67 %
   * - xampa.xm4, xampa.xm3
     - stack A amplifier, load mirror on 76 um rppd
     - 4/4
     - 4.4
     - -0.92, +0.92
     - 0.79 %
     - 0.72, 0.72 pp
     - 84 %
   * - xbiasa.xm2
     - stack A bias copy into A_R
     - 20/4
     - 2.7
     - -2.46
     - 0.14 %
     - 0.35 pp
     - 86 %
   * - xmul.xmna
     - muldiv, I1 diode
     - 120/8
     - 7.5
     - -1.85
     - 0.17 %
     - 0.32 pp
     - 88 %
   * - xref.xmr1
     - ref copy into B_R0
     - 10/4
     - 2.5
     - +1.69
     - 0.19 %
     - 0.32 pp
     - 90 %
   * - xampb.xm1, xampb.xm2, xampb.xm4, xampb.xm3
     - stack B amplifier, pair and load mirror
     - 160/2, 4/4
     - 15.5, 4.4
     - +0.80, -0.79, +0.39, -0.38
     - 0.39 %, 0.79 %
     - 0.31 pp each
     - 96 %

The other 36 devices give under 0.25 pp each. In quadrature the prediction is 2.44 pp, against the
2.15 % of the MOS group in the split. Not injected are the amplifiers' tails, second stages and
start-up legs, the servo's cascodes and follower bias, the level shifters and the bench's IREF
source. Their mismatch is in the split's MOS group only. The run took 14.5 minutes on the first
cut (52 runs) and 27.7 minutes after (55 runs), at three runs at a time.

Self-heating of the bias devices
--------------------------------

``make heat``: the null bench with the bias devices' self-heating on (as everywhere else) and off,
on the extracted core. The first cut had the replica diode-connected; the design now holds its
collector under a cascode at a VCE of 0.46 to 0.54 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Diode-connected replica: on, off, difference
     - Replica under its cascode: on, off, difference
   * - typ
     - +2.87 %, +1.30 %, 1.58 pp
     - +1.30 %, +0.54 %, 0.77 pp
   * - slow
     - +3.46 %, +1.67 %, 1.80 pp
     - +1.30 %, +0.37 %, 0.93 pp
   * - fast
     - +2.29 %, +0.84 %, 1.45 pp
     - +1.08 %, +0.42 %, 0.67 pp

At 200 uA the replica dissipated about 0.18 mW diode-connected and now about 0.1 mW, and the
self-heating share fell by half. The aim of 0.5 pp is missed: the run turns off the heating of
every bias junction, not only the replica's, and a VCE much under the present 0.46 V would take
the replica toward saturation.

Bias error against temperature
------------------------------

``make temps`` runs the null bench at the typical process and passives, VDD at 3.3 V and VRX at
1.2 V, from -40 to 85 C. The corners are defined in bench/temps.toml, which holds no rows and is not
run by CI. The core is its extraction and the stage is schematic. The run below was made on the
design of commit 7f85110. It also writes the figures to build/temps.csv, from which doc/plots.py
draws doc/bias_temp.png.

.. list-table::
   :header-rows: 1

   * - Temperature
     - null.ic_ma
     - null.inull_ma
     - null.bias_error_pct
   * - -40 C
     - 0.954
     - 0.941
     - +1.43
   * - -10 C
     - 0.982
     - 0.969
     - +1.37
   * - 27 C
     - 1.009
     - 0.996
     - +1.30
   * - 55 C
     - 1.026
     - 1.014
     - +1.25
   * - 85 C
     - 1.042
     - 1.030
     - +1.18

The null current rises by 9.5 % from -40 to 85 C. IC tracks it, and the error falls by 0.25 pp over
the range, close to linearly (about -0.002 pp/K). At 27 C the run gives the same null current
(0.996 mA) and bias error (+1.30 %) as the typ corner of the sign-off run.

Wake-up at slow
---------------

The wake bench at slow (-40 C, 3.0 V) went through these attempts. Each line is the whole circuit,
PD falling with the reference source switching on.

.. list-table::
   :header-rows: 1

   * - Change
     - settle_us at slow
   * - first whole circuit (typ only)
     - 1.90 at typ
   * - gate bias of the input follower from 0.6 to 3 uA, mirror gate capacitor from 5.4 to 1.8 pF
     - 1.82
   * - Miller capacitor of the stack amplifiers from 1.4 to 0.9 pF
     - 1.33
   * - wake-up device MSU dumping IREF onto the mirror gate
     - 1.12
   * - start-up kick of 0.5 um by 4 um (weaker)
     - 1.53, reverted
   * - start-up kick of 2 um by 0.5 um (stronger)
     - 0.84, but one mismatch sample failed to converge
   * - start-up kick of 1 um by 0.5 um (in the design)
     - 0.97

The first cut ended at 0.97 us on the schematic core. The changes for mismatch moved it, and we
then aimed at 0.8 us. Each line below is one wake run at slow on the schematic core, in the order
made.

.. list-table::
   :header-rows: 1

   * - Change
     - settle_us at slow
   * - replica cascode alone
     - 0.86
   * - wider pairs in the stack amplifiers and the servo (crossovers doubled, servo at 28 degrees)
     - 10, the servo rang
   * - servo mirror on cascodes, stack Miller 1.5 pF, servo Miller 1.0 pF, reference 1.5 pF
     - 0.89
   * - servo second stage at VGS of D1 (equal pair drains)
     - 10, the servo stalled at -40 C, reverted
   * - reference follower bias 4 to 8 uA, reference gate capacitor 1.5 to 1.05 pF
     - 0.82 (in the design)
   * - stack amplifier tail 20 to 30 uA and Miller 1.2 pF
     - 0.78, but stack A had 35.7 degrees at fast, reverted
   * - servo start-up switches MSO, MKON and MND1 (extracted core, doc/failures.rst)
     - 0.815 (in the design)

The design reads 0.815 us on the extracted core at slow (0.816 us on the schematic core before the
servo's start-up switches), so the aim of 0.8 us is missed by 2 % and the row's 1 us is met with
18 % to spare. The peak IC after PD falls is 1.15, 1.14 and 1.17 times its final value at typ, slow
and fast (wake bench, row wake_peak). In a run at slow that
saved the inner nodes, the reference gate G took 0.3 us to rise, both stacks another 0.2 us, and the
servo the last 0.2 us, with IC overshooting by 12 % before it settled. Stack B still has 73 to 84
degrees of margin at 2 MHz, so it is slower than it needs to be, but it shares its amplifier cell
with stack A, which has 54 degrees at fast with the same compensation.

doc/wake_slow.png plots IC from a ``make wake`` run at slow on the extracted core, on the design of
commit 7f85110, which read the same 0.815 us and peak ratio of 1.14. IC stays under 0.2 uA for the
first 0.34 us, jumps to about 0.69 mA with a fast ringing, falls back to 0.07 mA near 0.6 us, and
then peaks at 0.955 mA at 0.75 us before it enters the 2 % band.

IIP3 window
-----------

One 400 ns transient at typ with 5 ps steps, cut at several window starts by amebias.iip3:

.. list-table::
   :header-rows: 1

   * - Window start
     - iip3_dbm
     - ic_drift_pct
     - drift_sideband_dbc
     - floor_dbc
   * - 30 ns
     - -1.38
     - -1.13
     - -54.9
     - -74.9
   * - 100 ns
     - +0.46
     - -0.008
     - -97.8
     - -95.9
   * - 200 ns
     - +0.75
     - -0.005
     - -102.1
     - -115.1
   * - 300 ns
     - +0.75
     - -0.010
     - -95.6
     - -128.3

The iip3 bench opens its window at 150 ns and runs 200 ns in all.

IIP3 against bias
-----------------

``make iip3-sweep``: the iip3 bench with a DC source between the stage's emitters and the servo's
sense input, which moves IC while the loop still holds it. The offset is given against the DC null
current of the null bench at the same corner (0.996 mA at typ, 0.827 mA at slow). Like the iip3
bench it runs isothermal, which lowers IC by about 1.7 % against the self-heated null bench.

.. list-table::
   :header-rows: 1

   * - Servo offset
     - typ: IC against null
     - typ: iip3_dbm
     - slow: IC against null
     - slow: iip3_dbm
   * - -1.8 mV
     - +16.2 %
     - +2.24
     - +21.9 %
     - +0.88
   * - -1.2 mV
     - +11.2 %
     - +1.78
     - +15.1 %
     - +0.32
   * - -0.6 mV
     - +6.2 %
     - +1.23
     - +8.3 %
     - -0.41
   * - 0
     - +1.1 %
     - +0.60
     - +1.5 %
     - -1.25
   * - +0.6 mV
     - -3.9 %
     - -0.07
     - -5.3 %
     - -2.41
   * - +1.2 mV
     - -8.9 %
     - -0.75
     - -12.1 %
     - -3.52
   * - +1.8 mV
     - -14.0 %
     - -1.43
     - -18.9 %
     - -4.57

IIP3 still rises at +16 %, so the two-tone optimum of the closed loop lies more than 16 % above the
DC null. The stage alone, held at its DC null by an ideal bench source, reads +9.3 dBm at typ; with
the servo holding it, +0.6 dBm in this sweep (+1.15 dBm in the CI run, with wire loads). Two effects were found in scratch runs of the servo and stage: the
follower with its 4.5 pF is a poor RF ground (2.9 dBm with the servo frozen, 9.2 dBm with 104.5 pF),
and the servo follows the 20 MHz beat at VE and moves VB. Halving the servo bandwidth gave +1.5 dBm
and slowed its wake to 0.3 us; neither change is in the design. This is the main open point for the
+10 dBm stretch row and for margin on the 0 dBm row.

IIP3 against tone spacing
-------------------------

``make iip3-spacing JOBS=2`` at commit 64d401b: the iip3 bench at typ and slow with the upper tone 2, 5 and 20 MHz
above 2.40 GHz, on the extracted core with the schematic stage and servo. The run lasts 250 ns plus
one beat period, and the window is that last beat period, so at 20 MHz the bench is the one CI runs
and gives the same figures. The table is build/iip3_spacing.txt.

.. list-table::
   :header-rows: 1

   * - Spacing
     - typ: iip3_dbm
     - typ: drift_sideband_dbc
     - slow: iip3_dbm
     - slow: drift_sideband_dbc
   * - 2 MHz
     - -7.63
     - -86.3
     - -10.06
     - -79.4
   * - 5 MHz
     - -6.79
     - -101.0
     - -9.66
     - -84.4
   * - 20 MHz
     - +0.78
     - -86.2
     - -2.31
     - -80.8

The closer tones miss both IIP3 rows by a wide margin: at 2 and 5 MHz the reading is 7 to 8 dB
under the 20 MHz one at both corners. The beat then lies near or below the servo's crossover of about
4 MHz, so the servo takes the beat at VE for a bias error and moves VB with it. At slow and 2 MHz the
drift sideband also reaches -79.4 dBc, over the iip3_drift row's -80 dBc, because IC still moves
by -0.067 % across the 500 ns window. The rows are judged at 20 MHz only, so make iip3-spacing ends with signoff sim's misses listed and make
returns an error. The 2 MHz runs took 20 to 25 minutes of CPU each.

Base network
------------

The bases are fed from the servo's npn follower (VB) through the 50 ohm rppd XRT, which also
terminates RFIN. The IM3 null at IC·Ree = VT/2 holds for two tones only if the stage sees the same
emitter impedance at the beat and at 2f as at DC. The stage alone at its DC null reads about
+9.3 dBm at typ, and +0.78 dBm at typ, -2.31 dBm at slow and +0.39 dBm at fast with the servo
(iip3 bench, the README's figures).

We first measured how VB answers a signal on the stage's emitters. ``signoff sim
signoff/amebias.toml iip3_beat`` injects an AC current into VE at the iip3 bench's operating point
and prints VB over VE, on the extracted core with the schematic stage and servo:

.. list-table::
   :header-rows: 1

   * - Frequency
     - typ: VB/VE
     - typ: phase
     - fast: VB/VE
     - fast: phase
     - typ, attempt 3: VB/VE
     - typ, attempt 3: phase
   * - 2 MHz
     - 7.32
     - +67°
     - 6.82
     - +66°
     - 4.78
     - +67°
   * - 5 MHz
     - 2.36
     - +49°
     - 2.15
     - +48°
     - 1.54
     - +47°
   * - 20 MHz
     - 0.575
     - +15°
     - 0.551
     - +16°
     - 0.365
     - +10°

The run is ``signoff sim signoff/amebias.toml iip3_beat --corner typ,fast --out build/iip3_beat``
on the present design, and the last two columns are from attempt 3 below. At slow the bench found
no operating point (time step too small in the transient operating point), so slow is missing.

At 20 MHz VB follows VE by more than half and nearly in phase, because the servo is well past its
4 MHz crossover and lags by about 165 degrees. The drive across the stage's junctions at the beat is
then about half of VE, so the stage sees roughly half its emitter resistance at the beat. With less
degeneration at the beat the two-tone optimum moves above the DC null, as make iip3-sweep found. At 2 and 5 MHz VB moves by several times VE, which is why the closer tones of make
iip3-spacing read 7 to 10 dB lower. The follower's output impedance works the other way: a scratch
AC run with a current injected at VB read 353 ohm at 20 MHz (and 7 ohm at 4.8 GHz, where the 4.5 pF
holds VB), and its share through the base current adds degeneration at the beat. Two changes that lower
it (18 pF on VB, the follower at 140 uA) were tried on an earlier tree whose run records were not
kept, and gave no gain. This would explain why: they removed part of the offset. The 2f at the base sees the same 50 ohm as in the stage-alone bench, so
it was not taken as the main cause. No run with the 2f removed or the servo frozen was made.

The attempts therefore slow the servo at the beat and raise the follower's output impedance, so that
the two effects cancel at 20 MHz. Each was run with ``signoff sim signoff/amebias.toml`` on commit
64d401b with cells/servo.sch edited as listed, on the extracted core with the schematic stage and servo, at typ, slow and fast unless a cell says
otherwise.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change and reason
     - typ: iip3_dbm
     - slow: iip3_dbm
     - fast: iip3_dbm
     - Outcome
   * - None
     - the present design
     - +0.78
     - -2.31
     - +0.39
     -
   * - 1
     - Miller capacitor CC from 1.0 to 1.5 pF (26 to 32 um square), to lower the servo's gain at
       the beat (``--out build/attempt1_typ iip3 --corner typ``)
     - +1.00
     -
     -
     - 0.22 dB alone, not kept on its own and carried into attempts 2 and 3
   * - 2
     - CC at 1.5 pF and the follower's sink MNS from 90 to 30 uA (18 to 6 fingers), to raise the
       follower's output impedance at the beat (``--out build/attempt2 iip3``)
     - +3.02
     - no operating point
     - +2.74
     - reverted, doc/failures.rst
   * - 3
     - CC at 1.5 pF and MNS at 45 uA (9 fingers) (``--out build/attempt3 iip3 wake stab null
       supply startup iip3_beat``)
     - +2.05
     - -0.85
     - +1.71
     - reverted: wake_peak 1.35 at slow, over 1.3

Before the second and third attempts the sink current was chosen in scratch runs of the iip3 deck at
typ with the servo netlist edited by hand: 45 uA with CC at 1.0 pF read +1.51 dBm, and 45 uA with
CC at 1.5 pF +2.05 dBm.

The checks of attempt 3, from the same run, were met except wake_peak at slow:

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - null: bias_error_pct
     - +1.31
     - +1.30
     - +1.09
   * - wake: settle_us
     - 0.836
     - 0.887
     - 0.809
   * - wake: peak_ratio
     - 1.07
     - 1.35
     - 1.09
   * - stab: pm_servo_deg
     - 60.3
     - 59.4
     - 59.4
   * - stab: ugf_s_mhz
     - 2.73
     - 2.99
     - 2.61
   * - startup: servo_ratio
     - 1.000
     - 1.000
     - 1.000

The supply bench read idd_ma 0.777, 0.755 and 0.815 (0.821 mA at typ before) and ipd_ua 0.004,
0.003 and 0.037, all met.

No attempt was kept, so the design is unchanged and its figures stand as in the README. The third
attempt shows that 1.3 to 1.5 dB can be had at every corner by balancing the servo's tracking
against the follower's output impedance, provided that the peak IC at wake is held down by other
means. The +10 dBm stretch row needs the servo to stop following the beat altogether, which the
present loop cannot do within the 1 us wake.

Impedance of VB
---------------

The vbz bench drives 1 A of AC current into the IP's vb net at the iip3 bench's operating point,
without the tones, so its voltage reads in ohms. ``signoff sim signoff/amebias.toml vbz --corner
typ --samples 0`` on commit 020296b (extracted core, schematic elsewhere):

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - Against the 50 ohm aimed at
   * - zvb_1mhz_ohm
     - 75.7
     - missed
   * - zvb_20mhz_ohm
     - 353
     - missed
   * - zvb_2g4_ohm
     - 13.6
     - met
   * - zvb_4g8_ohm
     - 7.0
     - met
   * - zvb_beat_max_ohm (0.5 to 20 MHz)
     - 482, at 6.3 MHz
     -

With the repaired I2 copy (commit c0d4c5a), ``signoff sim signoff/amebias.toml vbz --corner
typ,slow,fast --samples 0`` reads 81.1, 56.7 and 101 ohm at 1 MHz, 360, 294 and 419 ohm at 20 MHz,
13.6, 12.6 and 15.0 ohm at 2.4 GHz and 7.0, 6.4 and 7.8 ohm at 4.8 GHz at typ, slow and fast, with
the largest value between 0.5 and 20 MHz 495, 394 and 588 ohm near 6 MHz. The follower meets the
RF figures and misses 50 ohm at the beat everywhere. The bench holds no rows until the stiff feed is
built (signoff/pending).

IIP3 beside the stage alone
---------------------------

The iip3 bench now holds a second stage instance with its own tones, 50 ohm source and coil, whose
VB is an ideal source set to the IP's VB. It prints iip3_alone_dbm and iip3_loss_db (alone minus
IP) beside the IP's figures. The tones are 20 MHz apart unless ``--at spacing`` says otherwise, and
the window opens at 250 ns (see the end of this section).

The run starts balanced for the tones. A 15 ns transient of the stage alone at the operating
point's VB, with its tones 100 MHz apart, gives the rectified current (rect_pct), and a DC sweep of
the same stage gives its slope. VB is then lowered by their ratio (vb_shift_mv) and the servo's OUT
with it, held by ``.ic`` during the transient's operating point with N1 at its own value, so the
Miller capacitance carries the charge of the settled loop. The window opens at 30 ns. With its base
fed from an ideal source the stage's rectified current does not depend on the spacing, so the probe
stands for every spacing.

The runs below are ``signoff sim signoff/amebias.toml iip3 --samples 0``, on the extracted core
with the schematic stage and servo, one or two at a time. The typ runs are on commit 020296b, whose
probe took the stage's slope from a DC sweep; the slow run is on commit 8dad2ac, which takes it
from a 1 mV step under the tones because that DC sweep found no operating point at slow (a
100 MHz run at typ reads the same rect_pct and a vb_shift_mv of -0.697 either way). The last column
is a scratch run of commit 8dad2ac with 10 nF added on the servo's OUT and 2 nF on VB, the review's
stand-in for a slow servo and a stiff feed; neither capacitor is a design value. CPU is ngspice's
user time.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ, 20 MHz
     - slow, 20 MHz
     - typ, 2 MHz
     - typ, 20 MHz, servo frozen
   * - rect_pct
     - 1.74
     - 3.08
     - 1.74
     - 1.74
   * - vb_shift_mv
     - -0.692
     - -0.930
     - -0.692
     - -0.697
   * - iip3_dbm (IP)
     - -0.20
     - -3.38
     - -6.39
     - +8.34
   * - iip3_alone_dbm
     - +8.67
     - +4.43
     - +8.86
     - +8.71
   * - iip3_loss_db
     - 8.87
     - 7.80
     - 15.25
     - 0.37
   * - ic_drift_pct
     - -0.165
     - -0.508
     - -2.14
     - -0.0036
   * - drift_sideband_dbc
     - -71.6
     - -61.8
     - -49.4
     - -104.8
   * - floor_dbc
     - -81.0
     - -76.1
     - -57.8
     - -122.1
   * - im3_alone_dbc, floor_alone_dbc
     - -77.3, -122.3
     - -68.9, -125.1
     - -77.7, -126.6
     - -77.4, -121.9
   * - CPU
     - 6.2 min
     - 5.8 min
     - 28.8 min
     - 5.7 min

With the servo frozen the window at 30 ns is settled: IC moves by 0.004 % across it, the floor is
the integration's own, and the IP comes within 0.37 dB of the stage alone (the review read +8.46
dBm for the same stand-in after 250 ns). The balanced start therefore does what a slow servo needs.

The rectified current is 1.74 % of IC at typ and 3.08 % at slow, somewhat under the review's
estimate, and the stage alone reads within 0.35 dB of the review's figures (+8.75 and +9.04 dBm at
typ, +4.76 dBm at slow). The present servo does
not start settled from the balanced point. It follows the beat and adds a rectification of its own
through VB, so it settles 0.25 mV below the balanced VB at typ and 20 MHz and takes about 200 ns to
get there (a scratch run from 0 to 330 ns, window cut at 30 to 280 ns: ic_drift_pct -0.16, -0.51,
-0.15, +0.02 and -0.007 % at 30, 50, 130, 180 and 250 ns). The IP's floor_dbc of -81 dBc is that
drift leaking into every bin, not the integration. At 2 MHz the present servo moves IC by about
1 % with the beat and is still settling from the start through the whole window, so its -6.39 dBm
is not the settled figure (-7.63 dBm with the former 250 ns settle) and the drift row flags the run.
A servo that does not follow the beat starts settled, which is what the 30 ns before the window was
sized for. With the present servo the window therefore opens at 250 ns again, after the balanced
start (commit c0d4c5a). ``signoff sim signoff/amebias.toml iip3 --corner typ --samples 0`` on that
deck, extracted core, schematic stage and servo, read iip3_dbm +0.74 dBm beside +8.51 dBm for the
stage alone (loss 7.77 dB), ic_drift_pct -0.002 %, drift_sideband_dbc -109.1 dBc and floor_dbc
-97.4 dBc, in 11.4 minutes with two other runs on the machine. The three corners of the CI run of
this design are in the README.

The present design against the stage alone, extracted core and schematic stage and servo. The
20 MHz columns are the CI run of commit d5ba2d9; the 2 MHz columns are ``signoff sim
signoff/amebias.toml iip3 --corner typ`` and ``--corner slow`` with ``--at spacing=2e6`` on the
deck of commit c0d4c5a (about 28 and 30 CPU-minutes, with the window at 250 ns; the post was rerun
by hand with ``--t0 250e-9`` on the typ run, which had started before the post's window was moved).

.. list-table::
   :header-rows: 1

   * - Figure
     - typ, 20 MHz
     - slow, 20 MHz
     - fast, 20 MHz
     - typ, 2 MHz
     - slow, 2 MHz
   * - iip3_dbm (IP)
     - +0.74
     - -2.22
     - +0.46
     - -7.60
     - -10.08
   * - iip3_alone_dbm
     - +8.51
     - +4.37
     - +9.53
     - +8.75
     - +4.78
   * - iip3_loss_db
     - 7.77
     - 6.59
     - 9.08
     - 16.35
     - 14.87
   * - drift_sideband_dbc
     - -109.1
     - -95.3
     - -83.9
     - -93.4
     - -90.1
   * - floor_dbc (IP)
     - -97.4
     - -96.4
     - -95.4
     - -106.1
     - -102.3

The servo costs 6.6 to 9.1 dB at 20 MHz and 15 to 16 dB at 2 MHz, as before the repaired I2 copy.

At slow_bcs the two-tone run's operating point, with the servo's OUT and N1 held by ``.ic`` at the
balanced start, did not converge (make crossings below). The held start only shortens the present
servo's settling, which the 250 ns before the window covers, so the IP now starts from its own
operating point and only the stage alone runs at the balanced VB (commit ad86fb2). ``signoff sim
signoff/amebias.toml iip3 --corner typ,slow,fast --samples 0`` on that deck reads +0.87, -2.20 and
+0.57 dBm beside +8.51, +4.37 and +9.54 dBm for the stage alone, drift sidebands of -87.4, -81.5 and
-88.7 dBc, and ``bench/crossings.toml`` at slow_bcs reads -4.04 dBm beside +5.99 dBm with -101.7 dBc.
The drift row's margin at slow is 1.5 dB, against 15 dB with the held start: a slow servo will need
the held start back, with an operating point that converges at every crossing.
The 1 and 5 MHz spacings were not rerun on this bench; the former bench read -6.79 and -9.66 dBm
at 5 MHz at typ and slow (IIP3 against tone spacing above).

The runs above use 5 ps steps. The bench now steps at 7.5 ps, the largest step tried whose floor
stays 20 dB under the stage alone's IM3 at typ and slow. Each row is a typ or slow run at 20 MHz
with ``--at tmax=...`` on commit 8dad2ac:

.. list-table::
   :header-rows: 1

   * - Step
     - typ: floor_alone_dbc
     - typ: im3_alone_dbc
     - typ: iip3_alone_dbm
     - typ: CPU
     - slow: floor_alone_dbc
     - slow: im3_alone_dbc
   * - 5 ps
     - -122.3
     - -77.3
     - +8.67
     - 6.2 min
     - -125.1
     - -68.9
   * - 6 ps
     - -126.1
     - -77.2
     - +8.62
     - 4.6 min
     -
     -
   * - 7.5 ps
     - -126.9
     - -77.0
     - +8.51
     - 4.1 min
     - -104.3
     - -68.7
   * - 9 ps
     - -95.2
     - -77.5
     - +8.74
     - 3.9 min
     -
     -

At 7.5 ps the tones lose 0.2 % of amplitude to the integration and the stage alone reads 0.16 dB
lower than at 5 ps; the loss against the IP moves by under 0.2 dB. A scratch run from 0 to 330 ns
at 10 ps read -78 dBc, and at 20 ps -42 dBc, and took as long as at 5 ps because the error control
then cut the steps itself. Trapezoidal integration at 10 ps read -60 dBc. ngspice's KLU solver
saved 11 % on a short run and is not used. The two stages' 600 rsil segments dominate the cost of a
step, so the stage alone adds about 60 % to the IP's own run.

CPU time of the iip3 run
------------------------

One iip3 run of the first cut (the whole circuit, 200 ns at 5 ps steps) took 212 s of CPU at typ on
this machine. The run with the stage alone and a 30 ns settle takes 6.2 minutes at 20 MHz spacing
and 28.8 minutes at 2 MHz, against 11 minutes for the IP alone at 20 MHz with the former 250 ns
settle (and 20 to 25 minutes at 2 MHz). The 500 ns window sets the 2 MHz figure. At 7.5 ps the
20 MHz run takes two thirds of its time at 5 ps, so a 2 MHz run should take about 19 minutes, and
CI's three corners at 2 MHz about 60 CPU-minutes of iip3; no 2 MHz run at 7.5 ps is recorded yet.

Crossings
---------

``make crossings`` runs every whole-circuit bench except iip3 once at four crossing corners, on the
extracted core. The corners are defined in bench/crossings.toml, which holds no rows and is not run
by CI: ss at -40 C with VDD at 3.6 V (slow_high), ff at 85 C with VDD at 3.0 V (fast_low), and ss
and ff at their own temperature and supply with res, cap and hbt at the other extreme (slow_bcs,
fast_wcs). VDDD and VRX stay at the MOS corner's value. iip3 is left out for its run time. The run
below is on the design with the servo's start-up switches and the reference cascode MNC at 10 um.
That cascode was then put back to 20 um (doc/failures.rst), which changes the I2 copy and the ATEST
reading only: the run before it, with MNC at 20 um, read atest.r1_error_pct +3.55, +12.5, +7.80 and
+3.95 % and supply.i2_ua 207.1, 225.0, 215.6 and 207.9 at the four crossings.
Each figure is read against the specification's limit by hand, and the limit column gives the
row's own corner where it has one.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - slow_high
     - fast_low
     - slow_bcs
     - fast_wcs
   * - null.bias_error_pct
     - -10 to +10
     - +1.87
     - +0.45
     - +0.52
     - +2.05
   * - null.ic_ma
     - 
     - 0.842
     - 1.190
     - 1.094
     - 0.926
   * - null.inull_ma
     - 
     - 0.827
     - 1.185
     - 1.089
     - 0.908
   * - null.vce_max_v
     - 1.5 or less
     - 1.069
     - 1.302
     - 1.068
     - 1.303
   * - null.vce_min_v
     - 
     - 0.531
     - 0.407
     - 0.442
     - 0.427
   * - null.servo_offset_mv
     - 
     - -0.107
     - -0.208
     - -0.123
     - -0.137
   * - supply.idd_ma
     - 0.9 or less (typ)
     - 0.808
     - 0.864
     - 0.866
     - 0.781
   * - supply.ipd_ua
     - 1 or less (fast)
     - 0.0024
     - 0.035
     - 0.0026
     - 0.037
   * - supply.i2_ua
     - 
     - 205.7
     - 213.0
     - 208.3
     - 205.8
   * - stab.pm_stack_a_deg
     - 45 or more
     - 66.5
     - 54.1
     - see below
     - 59.9
   * - stab.pm_stack_b_deg
     - 45 or more
     - 84.2
     - 73.2
     - see below
     - 78.9
   * - stab.pm_servo_deg
     - 45 or more
     - 52.2
     - 53.8
     - see below
     - 57.0
   * - stab.pm_ref_deg
     - 45 or more
     - 55.4
     - 71.3
     - see below
     - 59.6
   * - startup.stack_a_ratio, stack_b_ratio, servo_ratio
     - 0.98 to 1.02
     - 1.000
     - 1.000
     - 1.000
     - 1.000
   * - startup.vdd_initial_v
     - 
     - 0
     - 0
     - 0
     - 0
   * - atest.r1_error_pct
     - -10 to +10
     - +2.83
     - +6.47
     - +4.13
     - +2.87
   * - atest.ic_shift_pct
     - -1 to +1
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * - wake.settle_us
     - 1 or less (slow)
     - 0.81
     - 0.74
     - 0.74
     - 0.87
   * - wake.peak_ratio
     - 1.3 or less (project row)
     - **1.40**
     - 1.17
     - **3.97**
     - 1.12
   * - sequence.hold_na
     - 1000 or less
     - 4.0
     - 29.3
     - 4.3
     - 29.3
   * - sequence.atest_hold_uv
     - 1000 or less
     - 147
     - 124
     - 125
     - 151
   * - sequence.ic_ratio
     - 0.98 to 1.02
     - 1.000
     - 1.000
     - 1.000
     - 1.000

Three cases miss:

- atest.r1_error_pct at fast_low with MNC at 20 um (+12.5 % against 10 %): the I2 copy runs high
  because the cascode above MN1 sits at half MF's density (doc/failures.rst). Listed in
  signoff/pending.

- wake.peak_ratio at slow_high (1.40) and slow_bcs (3.97, IC 4.3 mA for about 10 ns). At the end of
  the servo's start-up pulse the switches open while QC is still off, MNC pulls E2 down and CC drags
  N1 with it, so OUT rises at the load's full current before QC catches E2. At the locked corners
  the peak stays at 1.14 to 1.17. One attempt, ending the pulse on a copy of IBIAS (IBIAS/10 from
  the divider against the pulse's 1.75 uA) instead of on the pair's current, read 1.37, 2.78 and
  1.07 at typ, slow and fast and 5.58 and 3.05 at slow_bcs and slow_high, and was reverted. The case
  is listed in signoff/pending.
- stab at slow_bcs found no operating point (time step too small in the transient operating point,
  with singular-matrix warnings in the core's junctions); the bench's other corners and the wake,
  startup and sequence benches at slow_bcs start the same circuit from zero.

The earlier crossings run, on the schematic core before the servo's Miller capacitor, the reference
and the bench step limits changed, read pm_servo 44.3 and 42.0 degrees at slow_high and slow_bcs.
The servo now has 52.2 degrees at slow_high. The smallest npn13G2 VCE falls to 0.41 to 0.44 V at
fast_low, slow_bcs and fast_wcs, under the planned 0.5 V.

Crossings of the present design
-------------------------------

``make crossings`` on commit c0d4c5a (extracted core, every other block schematic, the repaired I2
copy) ran every bench below at the four crossings; the iip3 runs at 2 MHz follow the table. Each figure is read against the specification's limit by hand.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - slow_high
     - fast_low
     - slow_bcs
     - fast_wcs
   * - null.bias_error_pct
     - -10 to +10
     - +1.83
     - +0.50
     - +0.48
     - +2.02
   * - null.vce_max_v
     - 1.5 or less
     - 1.069
     - 1.302
     - 1.068
     - 1.302
   * - supply.idd_ma
     - 0.9 at typ
     - 0.799
     - 0.837
     - 0.850
     - 0.774
   * - supply.ipd_ua
     - 1 at fast
     - 0.003
     - 0.036
     - 0.003
     - 0.037
   * - stab.pm_stack_a_deg
     - 45 or more
     - 66.3
     - 54.0
     - 59.6
     - 59.7
   * - stab.pm_stack_b_deg
     - 45 or more
     - 83.9
     - 72.9
     - 78.0
     - 78.7
   * - stab.pm_servo_deg
     - 45 or more
     - 52.6
     - 54.4
     - 50.0
     - 57.4
   * - stab.pm_ref_deg
     - 45 or more
     - 48.2
     - 64.0
     - 58.1
     - 52.9
   * - startup.servo_ratio
     - 0.98 to 1.02
     - 1.000
     - 1.000
     - 1.000
     - 1.000
   * - atest.r1_error_pct
     - -10 to +10
     - -0.61
     - +0.26
     - -0.16
     - -0.44
   * - atest.ic_shift_pct
     - -1 to +1
     - 0.0000
     - 0.0001
     - 0.0000
     - 0.0000
   * - wake.settle_us
     - 1 at slow
     - 0.817
     - 0.770
     - 0.757
     - 0.886
   * - wake.peak_ratio
     - 1.3 or less
     - 1.39
     - 1.17
     - 3.79
     - 1.12
   * - sequence.hold_na
     - 1000 or less
     - 4.0
     - 29.3
     - 4.3
     - 29.3
   * - sequence.ic_ratio
     - 0.98 to 1.02
     - 1.000
     - 1.000
     - 1.000
     - 1.000
   * - modes.pd_settle_us
     - 1 or less
     - 0.718
     - 0.629
     - 0.629
     - 0.688
   * - modes.pd_peak_ratio
     - 
     - 1.40
     - 1.11
     - 3.60
     - 1.06
   * - modes.tm_settled_pct
     - -2 to +2
     - 0.0000
     - 0.0001
     - 0.0000
     - 0.0000
   * - modes.vdd_settled_pct
     - -2 to +2
     - 0.104
     - 0.114
     - 0.093
     - 0.086
   * - modes.vdd_excursion_pct
     - 
     - 25.1
     - 20.8
     - 26.0
     - 19.0
   * - vbz.zvb_1mhz_ohm
     - 
     - 55.3
     - 98.5
     - 39.8
     - 140.0
   * - vbz.zvb_20mhz_ohm
     - 
     - 293
     - 412
     - 296
     - 401
   * - vbz.zvb_2g4_ohm
     - 
     - 12.6
     - 15.0
     - 14.8
     - 12.6
   * - vbz.zvb_4g8_ohm
     - 
     - 6.4
     - 7.8
     - 7.8
     - 6.4

Every figure with a limit is met but the wake peak. The servo's start-up let IC reach 1.39 and 3.79
times its final value at slow_high and slow_bcs (1.40 and 3.60 after the PD pulse of the modes
bench), for about 10 ns, against the project row's 1.3 (signoff/pending). A mend, CPO (38 fF from
OUT to the preset node), read 1.06 to 1.17 at every corner and crossing in the wake bench, but the
whole sign-off run then found no operating point at slow in the startup and iip3 benches, so it was
taken out (doc/failures.rst). The stab bench now
finds its operating point at slow_bcs. The ATEST reading is within 0.61 % of R1 at every
crossing, where the former copy read up to +12.5 %. A 100 mV VDD step in 100 ns moves IC by
19 to 26 % for a moment at every crossing, and it is back within 0.12 % 6 us later.

The second command of ``make crossings`` ran iip3 with the tones 2 MHz apart at the same four
crossings (about 30 CPU-minutes each):

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_high
     - fast_low
     - slow_bcs
     - fast_wcs
   * - iip3_dbm (IP)
     - -10.06
     - -7.20
     - no operating point
     - -6.58
   * - iip3_alone_dbm
     - +4.92
     - +9.08
     - 
     - +7.38
   * - iip3_loss_db
     - 14.98
     - 16.29
     - 
     - 13.96
   * - drift_sideband_dbc
     - -86.8
     - -87.4
     - 
     - -77.8

At slow_bcs the operating point of the two-tone run, with the servo's OUT and N1 held by ``.ic`` at
the balanced start, did not converge (time step too small), while the run's first operating point
and the rectified-current run did. At fast_wcs the drift's sidebands read -77.8 dBc, over the
-80 dBc that iip3_drift holds at the locked corners. Without the held start (commit ad86fb2, before
CPO) ``signoff sim bench/crossings.toml iip3 --corner slow_bcs,fast_wcs --at spacing=2e6`` reads
-10.98 dBm beside +5.55 dBm for the stage alone (loss 16.5 dB, drift -85.9 dBc) at slow_bcs and
-6.59 dBm beside +7.38 dBm (loss 14.0 dB, drift -78.8 dBc) at fast_wcs. The drift at fast_wcs stands
in signoff/pending (cross_iip3).


Model against transistors
-------------------------

amebias.model computes the bias chain from its equations. Stack A gives I1 from
I1·4.6·R1 = VBE(I1/8) - VBE(I1/80), stack B gives IB from IB·4.6·R1 = VBE_R(I2) - VBE_B(I2/10) with
the replica's RE, the divider gives IBIAS = I1·x/(x + D) with D = 0.46·(IB - I1) and x = I2/10, and
the servo sets IE = 30·(IBIAS + offset/R1). The null of the stage is IC·Ree = n·VT/2 for each unit,
with Ree = RE + R1·(1 + 1/beta) + 30·RT/beta and the junction at the stage's own temperature.

The model bench (bench/model_bench.py, a command bench) runs the null bench with probes on the
bias chain, then a deck of single npn13G2 units (the stage's unit at its VCE and heating, the
replica at its VCE and its own rise, a diode-connected junction), ten R1 segments, the termination
RT and the two cap_cmim of the base network, from -40 to 85 C in steps of 12.5 C. It fits n, IS and
RE of each junction near the current at which it runs. The model takes I2, x, the servo's offset and
the follower's current from the null run and every device parameter from the unit deck; I1, IB,
IBIAS, IC and the null come from its equations. The transistors' figure is the null bench's own
bias_error_pct in the same run.

``signoff sim signoff/amebias.toml model --corner typ,slow,fast`` on commit c28cb89 (extracted
core, schematic elsewhere):

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - bias error, transistors
     - +1.30 %
     - +1.30 %
     - +1.08 %
   * - bias error, model
     - +2.07 %
     - +2.17 %
     - +1.67 %
   * - model.null_error_diff_pp (row model_null, 2 pp at most)
     - 0.77
     - 0.87
     - 0.59
   * - I1, model against probe
     - +0.08 %
     - +0.10 %
     - +0.07 %
   * - IB, model against probe
     - -0.28 %
     - -0.26 %
     - -0.25 %
   * - IBIAS, model against probe
     - +0.72 %
     - +0.76 %
     - +0.65 %
   * - null current, model against the swept stage
     - -0.05 %
     - -0.09 %
     - +0.02 %
   * - model.iip3_dev_db (stretch row model_iip3_flat, 3 dB at most)
     - 6.68
     - 4.33
     - 8.66

The model reads high by 0.6 to 0.9 pp. Most of it is the divider. Its equation gives IBIAS 0.7 %
above the probed current at every corner, which the ideal translinear relation leaves out (the
copies' drain voltages and the divider junctions' base currents). The null agrees within 0.1 %.
The same typ run evaluated without the servo's offset (-0.125 mV, which lowers IC by 1.0 %) read
1.82 pp, close to the row, so the offset is an input of the model.

The model's IIP3 is +15.1, +8.1 and +17.1 dBm at typ, slow and fast against +0.78, -2.31 and
+0.39 dBm from the iip3 bench. The model holds the static power series of the units to every
order, the 50 ohm termination, and the base network's impedance from DC to 2f (follower output
resistance, its cap_cmim, RT and the DC block). It has no base-collector capacitance, so it has none
of the second harmonic that the collector feeds back, and it places the two-tone optimum at the
DC null. Its IIP3 near the null swings by 4 to 9 dB over temperature although its bias error stays
within 0.1 pp, so model_iip3_flat is missed at typ with 6.68 dB. The row is a stretch row and gates
nothing; it stays in signoff/pending.

``make model-params`` reran the model bench at typ and added the coefficients of ``make inject``
(the loops' pp per mV and every MOS copy's predicted sigma, rerun on commit 7f85110, whose circuit
is unchanged since, 2.44 pp of
MOS sigma in all); ``make model`` then swept the model (``python -m amebias.model --temp -40:85
--mc 500``). Over temperature the model's bias error stays between +2.04 and +2.10 % at tt and
3.3 V, where ``make temps`` reads +1.43 to +1.18 % on transistors (doc/bias_temp.png draws both).
The model's IC and null both rise by 9.5 % from -40 to 85 C, as the transistors' do.

Its 500 draws at 27 C give a mean of +2.23 %, a sigma of 6.38 % and a range of -16.79 to
+20.96 %, with 99.4 % of draws within the 20 % of bias_error_mc. The draws move each junction
group's area by the kit's 10 % over the root of its instance count, which shifts the stacks'
balance through the loop coefficients and the divider through its equation, and move every
injected MOS copy by its predicted sigma. The 30 samples of bias_error_mc on the extracted core
gave a sigma of 5.88 %, and make mc SEED=7 on the schematic core 5.24 %, so the model is 0.5 to
1.1 pp pessimistic. It leaves out the rsil and rppd mismatch (0.76 % in the split) and the devices
that make inject does not step. The model's median IIP3 over the draws is +8.10 dBm and its
lowest +0.71 dBm.

The model needs a parameter file, and a fresh clone has no build/. amebias/model_params.json is
committed for it, and ``python -m amebias.model`` reads build/model_params.json when present and
the committed file otherwise, naming the file it read. ``make model-params-committed`` writes it:
the model bench at typ on the circuit of commit a8934f3 (unchanged here), with the injection coefficients of
amebias/inject_recorded.json in place of a ``make inject`` run, which takes about 40 minutes at two
runs at a time. That file holds the loops' coefficients and the fifteen largest copies of the
injection table above, and one line for the other 36 copies that brings the quadrature total to the
recorded 2.44 pp. With it the 500 draws at 27 C give a sigma of 6.81 % (-16.76 to +21.91 %) against
6.38 % from the full injection runs.

The planted fault d_copy_wide draws the stack B bank's D copy 10 um wide instead of 9.2 um. In
``signoff run signoff/amebias.toml --only faults`` on commit c28cb89 it failed model_null at every
corner, 3.55 to 4.76 pp. That run was stopped after the faults had run and before its clean rerun
of every row had finished; the CI run reruns it whole.

Core layout
-----------

The core is drawn by layout/core.tcl in Magic and written to build/core/core.gds by ``make
core-gds``. Its junctions are the kit's npn13G2 cell from sg13g2_pr.gds and its R1 segments come
from Magic's rsil generator. doc/core_layout.png is generated from that GDS by ``make core-png``.

.. list-table::
   :header-rows: 1

   * - Part
     - Sites
     - Contents
   * - Stack A
     - 13 by 10 npn13G2
     - 8 junctions on A_L and 80 on a2, with a ring of 42 dummies around them. The 8 sit
       point-symmetric about the array's centre.
   * - Stack B
     - 4 by 3 npn13G2
     - QR and QB side by side in a ring of 10 dummies
   * - R1 segments
     - 25 by 11 rsil
     - RA, RB, RC and RR, 202 segments in 9 rows of 23, with a ring of dummy segments

The resistor rows are, from the bottom, RA, RB, RC, RC, the centre row, RC, RC, RB and RA. The
centre row holds the two runs of five RR segments and the last eight RC segments, which pass through
a shorted dummy at the array's middle site. Each row is its partner turned through 180 degrees
about that site, so the centroids of RA, RB, RC and RR all fall on it. Every dummy npn13G2 has its collector, base
and emitter on VSS, and every dummy segment has its two heads on one net, so LVS drops both.

``signoff run signoff/core.toml`` on the layout as committed:

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - Area
     - 167.2 um by 121.1 um, 20,242 um2
   * - drc
     - no violation in the kit's KLayout deck (antenna and density rules not run)
   * - lvs
     - 292 devices and 8 ports match the schematic
   * - pex
     - 1,082 fF of wiring, capacitance only
   * - core_ptat
     - within 5e-5 % of n VT ln(10) over 46 segments at typ, slow and fast (limit 1 %)
   * - faults
     - core_few_swapped caught by lvs (7 and 81 junctions against 8 and 80)

Each diode-connected junction ties its collector strip to its base strip with two Metal1 bars
0.325 um wide, 0.25 um from the 0.7 um emitter strip, over the 0.22 um that rule M1.e of the kit asks
beside a line wider than 0.3 um over a run of more than 1 um. The kit's deck, as signoff runs it,
reports no M1.e error on this layout. One KLayout space check of Metal1 on build/core/core.gds
(0.22 um, projection metric, runs over 1 um), run outside CI, found no pair.

core_ptat reads I1 of 37.02 uA at typ, 31.95 uA at slow and 43.02 uA at fast, with R1 at 358.6,
319.5 and 371.6 ohm. The kit's junctions have an effective n of 1.025, 1.015 and 1.035 between the
two current densities, so against VT ln(10) alone I1 is 2.5 %, 1.5 % and 3.5 % high. The run ended
SIGNOFF PASS.

On the first drawn core (commit 37efc93), the null bench with the extracted core, from a copy of
signoff/amebias.toml that gives core its layout, read a bias error of +1.3027 % at typ against
+1.3027 % on the schematic core. It took 2 minutes 21 seconds against 1 minute 20 seconds. On the
present layout, ``signoff sim signoff/amebias.toml null --corner typ --samples 0`` with the
extracted core reads +1.2056 %; the schematic core was not rerun beside it.

Control logic
-------------

ctrl is checked in Icarus Verilog 13.0 and placed and routed with OpenROAD-flow-scripts. The figures
come from ``signoff sim signoff/amebias.toml logic flow --corner typ``, which ran both command
benches once, and from ``make logic-bench`` and ``make flow``, which gave the same figures.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - Sequence testbench
     - 210 steps on the RTL and 210 on the mapped netlist with the kit's cell models, 0 failures
   * - Reset testbench
     - 7 checks on each, PD high with TM unknown, floating, low and high, 0 unknown outputs
   * - Floorplan
     - die 52.8 um by 52.9 um, core 17.3 um by 17.6 um, 4 cells (33 um2, 12 % of the core)
   * - Slow Liberty (1.08 V, 125 C), 5 % derate
     - setup slack 1.674 ns, hold slack 0.190 ns
   * - Fast Liberty (1.32 V, -40 C), 5 % derate
     - setup slack 1.865 ns, hold slack 0.081 ns
   * - Routing and antennas
     - 0 router DRC violations, 0 antenna nets on the final layout
   * - Planted fault tm_during_pd
     - caught by logic_bench, 106 failures (53 on each view); the reset testbench also found 6 unknown outputs

The slack figures are OpenSTA's on the final database with OpenRCX parasitics, one Liberty corner at
a time, and each is the smaller of the setup and hold slack. The SDC times both ports against a
virtual 100 MHz clock with 4 ns of input and output delay, so hold is the binding check. The routed
netlist holds exactly the four cells that the analog benches simulate. The flow ran in 48 s and the
Icarus runs in under 1 s.

The fault was run with ``signoff run --only faults``. The patched copy failed logic_bench as listed
above. The comparison run on the unpatched copy repeats the whole specification, so it was stopped,
and the unpatched bench is covered by the signoff sim run above.

The kit's minimal KLayout deck, run once by hand on 6_final.gds through the flow's own drc target,
reported 13 items, all of them density rules (Metal1 to Metal5, active and gate poly) over the whole
die, because the block carries no metal fill. The fill is left to the top level, and these rules are
not part of the violations figure. A trial with decap_4 and decap_8 in the fill gave the same 13
items.
