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
