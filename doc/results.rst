Recorded runs
=============

These runs are too long or too many for CI, or were run once while the first cut was built. Every
figure is from schematic simulation of the whole circuit in ngspice, on the netlists that the build
makes from cells/ and spice/, with the corners of the locked limits.

The runs below were made before the estimated wire loads were added to the top level and the
stage. Those loads are capacitors, so the DC figures (mismatch, self-heating) do not move; the null
bench gives the same bias errors to four digits. The wake-up, window and sweep figures may move a
little, and the CI figures in the README are the ones with the loads.

Mismatch at typical
-------------------

``make mc SEED=7``: the null bench over 30 fixed-seed samples of the kit's mismatch libraries.

.. list-table::
   :header-rows: 1

   * - Samples
     - Mean
     - Sigma
     - Least
     - Greatest
   * - 30
     - +1.76 %
     - 8.0 %
     - -15.53 %
     - +13.13 %

Every sample is inside the 20 % of the bias_error_mc row, but the spread is larger than the plan's
5.4 %. The D copies are single devices of 18 to 37 um2 and not yet the planned common-centroid
array, and the replica and the divider's junctions are single instances. No run with MOS mismatch
alone and no injection run has been made yet, so the split between the terms is not measured.

A sample with the strongest start-up kick tried (2 um by 0.5 um) stopped with a time step too small
in the replica during start-up. The kick in the design (1 um by 0.5 um) runs all 30 samples.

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

Self-heating of the bias devices
--------------------------------

``make heat``: the null bench with the bias devices' self-heating on (as everywhere else) and off.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bias error, heating on
     - Bias error, heating off
     - Difference
   * - typ
     - +2.87 %
     - +1.30 %
     - 1.58 pp
   * - slow
     - +3.46 %
     - +1.67 %
     - 1.80 pp
   * - fast
     - +2.29 %
     - +0.84 %
     - 1.45 pp

The replica is diode-connected at 200 uA, so it dissipates about 0.18 mW at typ and runs about 2 K
above the junctions around it. Holding its VCE at 0.5 V, as the plan asks, is not built yet.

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

The last line meets the 1 us of the wake row with little margin, on the schematic core. Stack B is
the slowest part: its amplifier output leaves the rail about 0.3 us after the reference is up.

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

CPU time of the iip3 run
------------------------

One iip3 run (the whole circuit, 200 ns at 5 ps steps) took 212 s of CPU at typ on this machine.

Crossings
---------

``make crossings`` runs every whole-circuit bench except iip3 once at four crossing corners, on the
schematic. The corners are defined in bench/crossings.toml, which holds no rows and is not run by
CI: ss at -40 C with VDD at 3.6 V (slow_high), ff at 85 C with VDD at 3.0 V (fast_low), and ss and
ff at their own temperature and supply with res, cap and hbt at the other extreme (slow_bcs,
fast_wcs). VDDD and VRX stay at the MOS corner's value. iip3 is left out for its run time (212 s of
CPU a run). The run took 8 minutes on three cores. Each figure is read against the specification's
limit by hand, and the limit column gives the row's own corner where it has one.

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
     - +1.86
     - stopped
     - +0.56
     - +2.04
   * - null.ic_ma
     -
     - 0.842
     - stopped
     - 1.095
     - 0.926
   * - null.inull_ma
     -
     - 0.827
     - stopped
     - 1.089
     - 0.908
   * - null.vce_max_v
     - 1.5 or less
     - 1.069
     - stopped
     - 1.068
     - 1.303
   * - null.vce_min_v
     -
     - 0.520
     - stopped
     - 0.429
     - 0.425
   * - null.servo_offset_mv
     -
     - -0.102
     - stopped
     - -0.109
     - -0.130
   * - supply.idd_ma
     - 0.9 or less (typ)
     - 0.784
     - stopped
     - 0.828
     - 0.753
   * - supply.ipd_ua
     - 1 or less (fast)
     - 0.0024
     - stopped
     - 0.0024
     - 0.036
   * - stab.pm_stack_a_deg
     - 45 or more
     - 66.4
     - 53.9
     - 59.6
     - 59.8
   * - stab.pm_stack_b_deg
     - 45 or more
     - 84.2
     - 73.2
     - 78.2
     - 78.9
   * - stab.pm_servo_deg
     - 45 or more
     - **44.3**
     - 47.1
     - **42.0**
     - 49.2
   * - stab.pm_ref_deg
     - 45 or more
     - 47.8
     - 52.9
     - 48.5
     - 49.6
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
     - stopped
     - stopped
     - +1.08
     - +0.15
   * - atest.ic_shift_pct
     - -1 to +1
     - stopped
     - stopped
     - 0.000
     - 0.000
   * - wake.settle_us
     - 1 or less (slow)
     - 0.87
     - 0.81
     - 0.80
     - 0.82
   * - sequence.hold_na
     - 1000 or less
     - 4.1
     - 29.3
     - 4.4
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

The servo loop misses 45 degrees at slow_high and slow_bcs. At the slow corner it has 45.4 degrees
with its crossover at 5.2 MHz (stab bench, same netlists). The crossover moves to 5.4 MHz with VDD
at 3.6 V and to 6.4 MHz with the bcs passives (cap_cmim 10 % and rsil 14 % under typical, IC 30 %
higher), where the loop's phase is 1.2 and 3.4 degrees lower. The loop has too little margin at
slow to hold the crossings, and the case is listed in signoff/pending.

Three benches stopped, none of them on a failure of the circuit:

- At fast_low, null, supply and atest stopped with a time step too small at 2.46 us, 0.46 us after
  PD falls, in an npn13G2 of the core with the bias junctions' self-heating on. wake and sequence
  start the same circuit at this corner with self-heating on. In scratch reruns with a 5 ns
  maximum step the null bench read +0.59 % (IC 1.192 mA, VCE 0.401 V to 1.302 V), and supply read
  idd_ma 0.807 and the same IC.
- At slow_high, atest found no initial operating point: with every supply at 0 V and -40 C, the
  kit's self-heating received NaN. A scratch rerun with uic and a 5 ns maximum step read
  r1_error_pct +0.66 and an IC shift under 0.001 %, and +0.98 % at fast_low.

The smallest npn13G2 VCE falls to 0.40 to 0.43 V at fast_low, slow_bcs and fast_wcs, under the
planned 0.5 V and at the edge of the model's range.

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
     - 1,095 fF of wiring, capacitance only
   * - core_ptat
     - within 5e-5 % of n VT ln(10) over 46 segments at typ, slow and fast (limit 1 %)
   * - faults
     - core_few_swapped caught by lvs (7 and 81 junctions against 8 and 80)

core_ptat reads I1 of 37.02 uA at typ, 31.95 uA at slow and 43.02 uA at fast, with R1 at 358.6,
319.5 and 371.6 ohm. The kit's junctions have an effective n of 1.025, 1.015 and 1.035 between the
two current densities, so against VT ln(10) alone I1 is 2.5 %, 1.5 % and 3.5 % high. The run ended
SIGNOFF FAIL on its lock check alone, because signoff/amebias.limits.toml differs from the locked
copy in its first comment line.

The null bench with the extracted core, from a copy of signoff/amebias.toml that gives core its
layout, read a bias error of +1.3027 % at typ against +1.3027 % on the schematic core. It took 2
minutes 21 seconds against 1 minute 20 seconds.
