Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each row below is one
of their findings, or a case from a second reading of the plan, with the failing case, its
severity, what the design does about it, and the run that now covers it. Bench figures are from
signoff runs on the extracted core unless a row says otherwise, and make-target figures from the
runs in doc/results.rst, which name their core.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 36

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 1
     - A large base decoupling capacitor charged by the servo at slow, -40 C, 3.0 V needs more
       than 1 us to wake.
     - critical
     - No large capacitor in the servo loop. An npn13G2 follower drives the bases through the
       50 ohm termination; its output carries 4.5 pF of cap_cmim as RF ground.
     - wake bench on the extracted core, printing slew_us and settle_us apart: settle 0.826 us
       at slow (row wake, CI run of this design).
   * - 2
     - The bias supply current comes to about 1.0 mA at typ.
     - critical
     - Stack B's cancel branch is 10 R1 at I2/10, and the divider runs at a tenth of scale.
     - supply bench at typ, printing I1, I2, IB, IBIAS and the VDDD current: idd_ma 0.805 (CI
       run of this design).
   * - 3
     - IIP3 at the DC null misses the rows: no base termination, second harmonic on the coil.
     - critical
     - 50 ohm rppd termination to the RF-grounded follower, a cap_cmim from the collector to VRX
       that tunes the coil, and a low base impedance at the tone spacing.
     - iip3 bench at the three corners with the tones 20 MHz apart, printing vbase_tone_mv and the
       stage alone beside the IP: +0.74, -2.22 and +0.46 dBm at typ, slow and fast (CI
       run of this design). make iip3-sweep records IIP3 against a bias offset of -15 % to +15 %.
   * - 4
     - The replica at 200 uA and 1.4 V heats by 3.2 K and biases the extraction by +6.4 %.
     - major
     - The replica's collector sits under a cascode whose gate is a replica VGS over 0.55 V of
       rppd, so its VCE is 0.46 to 0.54 V (row 18).
     - make heat on the extracted core, with every bias junction's heating switched together:
       0.77, 0.93 and 0.67 pp at typ, slow and fast (doc/results.rst), against 1.58, 1.80 and
       1.45 pp with the replica diode-connected.
   * - 5
     - The mismatch budget left out RE moving with the area draw and the gain of the D copies.
     - major
     - N = 30 and R1 = 360 ohm. The divider's I1 copies are 960 and 440 um2. The PMOS copies of
       IB and IREF into D stay single devices of 37 and 18 um2: make inject measured 0.39 and
       0.42 pp of bias error per % of copy error (a gain near 0.4, not the 1.5 of the finding),
       so they add 0.11 and 0.12 pp of sigma. At 400 um2 with their references they would put
       about 7 pF on stack B's amplifier output, which sets the wake-up.
     - bias_error_mc row (30 fixed seeds at typ) in every CI run; make mc SEED=7, make mc-split
       and make inject recorded in doc/results.rst.
   * - 6
     - A cross-coupled level shifter is undefined with VDDD absent, and the bias starts with
       TM closed.
     - major
     - Single-ended shifters whose weak pull-up holds EN low and TM off, with a cap_cmim so that
       a fast VDD ramp does not lift the node.
     - startup bench ramps VDD with VDDD up before it and then 4 us after it, at every corner.
       sequence bench at slow and fast holds VDDD and then VDD at 0 V for 50 us with PD high:
       4.3 nA and 29 nA from every supply during the hold (row seq_hold), ATEST under 0.16 mV
       (seq_atest), and IC after each sequence at 1.000 of a normal start (seq_start).
   * - 7
     - A reference kept flowing in power-down breaks the PD row; gated, its node is slow.
     - major
     - The bench source is a PD-gated PMOS copy whose output device leakage counts in ipd; the
       input is a low-impedance follower with a wake-up device that dumps IREF onto the mirror
       gate.
     - supply bench at fast: ipd_ua 0.034. wake bench switches the source with PD.
   * - 8
     - A cascode gate at the emitter plus 1 V leaves VCE near 0.1 V at slow.
     - major
     - Diode-connected junctions everywhere in the stacks; the divider's collectors sit under
       cascodes whose gate is a replica VGS over 1.2 V of rppd.
     - null bench prints vce_max_v and vce_min_v: 0.41 V to 1.30 V at fast. The smallest VCE
       is under the planned 0.5 V at fast. In make crossings the null bench stopped at fast,
       hot, 3.0 V (doc/results.rst); a rerun with a 5 ns maximum step read 0.40 V to 1.30 V
       there.
   * - 9
     - The source's 1 Mohm at a pin near 0.8 V takes 3 to 4.5 % of IREF.
     - minor
     - The regulated input holds the pin near 0.24 V.
     - atest bench prints iref_ua: 19.85 to 19.87 uA over the corners. r1_error_pct reads +5.5 to
       +5.7 %, mostly the I2 copy (doc/failures.rst); it was +0.43 to +0.60 % in the first cut.
   * - 10
     - The IIP3 window opens before the servo has taken up the tones' rectified current, so
       the drift's sidebands land on the IM3 bins.
     - major
     - Held: in one 400 ns run at typ (doc/results.rst) the window at 30 ns saw a drift of
       -1.13 % and read -1.38 dBm, against +0.75 dBm from 150 ns on. The window opens at 150 ns with 5 ps steps.
     - iip3 bench prints ic_drift_pct and drift_sideband_dbc; row iip3_drift holds the sideband
       at -80 dBc or less at every corner.
   * - 11
     - The regulated IREF input is a fourth loop with no phase-margin measurement.
     - major
     - Held: the first input, an OTA, had 1.8 degrees at typ in the stab bench. It is now a flipped voltage
       follower with the dominant pole on the mirror gate.
     - stab bench prints pm_ref_deg (54.9 to 55.5 degrees); row pm_ref holds it at 45 degrees or more
       at every corner.
   * - 12
     - Nothing makes the null and wake rows use the extracted core or checks its DRC and LVS.
     - major
     - layout/core.tcl draws the core; signoff/amebias.toml simulates its extraction in every bench.
     - signoff run signoff/core.toml: DRC clean, LVS match, core_ptat row, layout fault caught
   * - 13
     - Start-up not from zero charge: each startup transient could begin from the full-supply
       operating point, because each supply is written dc V pwl(0 0 ...).
     - major
     - Each transient sets the DC value of VDD, VDDD and VRX to 0 V before it starts, and the
       bench prints the supplies and IC at its first point. The ngspice on this machine already
       took the PWL value at time 0 for the transient's initial point, so the ratios did not move.
     - startup bench at every corner: vdd_initial_v, vddd_initial_v and vrx_initial_v read 0,
       and every ratio 1.000 at typ, slow and fast and at the four corners of make crossings.
   * - 14
     - Swept copy's own mismatch: in the mismatch run the null is that of the second stage
       instance, which draws its own mismatch.
     - minor
     - Stated in the null bench. make mc prints the mean, sigma, least and greatest of inull_ma
       and bias_error_pct over the samples.
     - make mc SEED=7 (doc/results.rst): the copy's null moves by 0.19 % sigma, against 5.4 %
       for the bias error.
   * - 15
     - Mismatch spread near the row: sigma 8.0 %, worst seed +16.7 %; MOS alone 6.1 %.
     - major
     - Servo pair 2560 um2 in weak inversion with a cascoded 64 um2 mirror, stack amplifier pairs
       320 um2 with degenerated mirrors, divider I1 copies 960 and 440 um2. MOS now 2.15 %; the
       single replica and cancel junctions (npn13G2 6.1 %) dominate, so the 4 % aim is missed.
     - make mc SEED=7 (schematic core: sigma 5.24 %, -9.70 to +12.44 %), make mc-split, make
       inject, bias_error_mc on the extracted core in every CI run (its 30 samples: sigma 5.88 %,
       -10.70 to +12.76 %)
   * - 16
     - Wake-up margin: 0.97 us at slow against 1 us.
     - major
     - Replica cascode, faster reference gate (8 uA follower bias, 1.05 pF), servo start-up
       switches. 0.815 us extracted; the 0.8 us aim is missed by 2 % after the attempts in
       doc/results.rst.
     - wake bench at slow on the extracted core
   * - 17
     - Servo offset trimmed by RS4 0.6 % short, good at one corner only.
     - major
     - RS4 equals RS3 and cascodes hold the mirror drains equal. The pair's own drain difference
       leaves -0.13 to -0.15 mV, about 1 % of IC, printed at every corner.
     - null bench prints servo_offset_mv at typ, slow and fast
   * - 18
     - Replica self-heating of 1.45 to 1.80 pp with the replica diode-connected.
     - major
     - The replica's collector sits under a cascode with its gate at a replica VGS over 0.55 V, so
       its VCE is 0.46 to 0.54 V.
     - make heat on the extracted core: 0.77, 0.93 and 0.67 pp at typ, slow and fast, with every
       bias junction's heating switched together (1.58, 1.80 and 1.45 pp diode-connected); the
       0.5 pp aim is missed
   * - 19
     - Stack A phase margin 49.0 degrees at fast.
     - minor
     - Left-half-plane zero (30 k) and 1.5 pF Miller after the wider pair.
     - stab on the extracted core: 54.1 degrees at fast
   * - 20
     - IIP3 lost in the base network (+9.3 dBm alone, +1.15 dBm held by the servo).
     - major
     - Not fixed. Past its 4 MHz crossover the servo still moves VB with the beat at VE (VB/VE
       0.575 at 20 MHz, 2.36 at 5 MHz, 7.32 at 2 MHz, bench iip3_beat at typ), which takes away
       part of the emitter degeneration at the beat. Three attempts on the servo were reverted;
       the best (Miller 1.5 pF, follower sink 45 uA) read +2.05, -0.85 and +1.71 dBm but a wake
       peak of 1.35 at slow (doc/failures.rst).
     - iip3 at every corner: +0.78, -2.31 and +0.39 dBm at 20 MHz spacing; make iip3-spacing at
       typ and slow: -7.63 and -10.06 dBm at 2 MHz, -6.79 and -9.66 dBm at 5 MHz

   * - 21
     - IC burst at wake-up: with the servo's Miller capacitor floating in power-down, VB
       overshot to 0.88 V before IBIAS existed, and IC reached 5.5 times its final value for
       about 20 ns. One mismatch sample of the CI run stopped there with a time step too small.
     - major
     - Start-up switches in the servo (MSO, MKON, MND1): the Miller capacitor rests empty with
       N1, E2 and OUT at 0 V in power-down, and M6 is a diode during the start-up pulse
       (doc/failures.rst).
     - wake bench at every corner, row wake_peak (1.3 at most): 1.15, 1.14 and 1.17 at typ,
       slow and fast; bias_error_mc, all 30 samples of the CI draw
   * - 22
     - The model as planned reads I1, IB, I2, IC and the null, and leaves out the servo's
       systematic offset. At typ that offset is -0.125 mV over IBIAS·R1 of 12.2 mV, so IC sits
       1.0 % under 30·IBIAS, and the model read 1.82 pp from the transistors against the 2 pp
       of model_null.
     - minor
     - The servo's offset from the null run is an input of the model (IE = 30·(IBIAS +
       offset/R1)).
     - model bench at every corner: 0.77, 0.87 and 0.59 pp at typ, slow and fast; fault
       d_copy_wide fails model_null at every corner (3.55 to 4.76 pp)
   * - 23
     - The servo sets IIP3 at close tone spacing. The stage alone, biased by an ideal source at
       the design's IC, reads +9.04 and +8.75 dBm at typ with the tones 2 and 20 MHz apart; the
       IP reads -7.63 and +0.78 dBm, because the servo follows the beat (VB/VE 7.3 at 2 MHz).
     - critical
     - Not fixed. Four slow modes were built and measured and none is kept (rows 33 to 39 and
       doc/failures.rst): a switched 202 pF Miller capacitor precharged from a replica of M6
       stepped IC by +0.16, +5.1 and -5.0 % at the change at typ, slow and fast; a lag network in
       the sense path froze an error that the loop can only remove in milliseconds; a lag behind
       the integrator with a PMOS follower never settled in the fast phase. The fourth, the same
       lag with a follower amplifier around a replica of QF, worked in every transient bench, but
       its operating points at slow do not converge (row 38).
     - iip3 with the stage alone beside it (iip3_alone_dbm, iip3_loss_db) at every corner;
       make iip3-spacing at 1, 2, 5 and 20 MHz; figures in doc/results.rst
   * - 24
     - The ATEST reading regressed to +5.5 % at the corners and +12.5 % at ff, 85 C, 3.0 V,
       because the I2 copy ran 3 to 13 % high.
     - major
     - The copy path repeats the regulated input: MSDC puts MSD's drain at the pin, and a replica
       of the input follower (MNC, MIB3, MSX2) holds MN1's drain at the pin while driving MP1's
       gate, so every copy sees the reference side's drain voltage by construction.
     - atest at the three corners: -0.31, -0.35 and -0.20 %; at the crossings fast_low,
       slow_high, slow_bcs and fast_wcs: +0.26, -0.61, -0.16 and -0.44 %
   * - 25
     - The model command stops on a fresh clone, because build/model_params.json is missing.
     - major
     - amebias/model_params.json is committed, generated by make model-params-committed, which
       names itself and its inputs in the file; the model reads build/model_params.json when
       present and the committed file otherwise, and says which it read.
     - pytest case running ``python -m amebias.model --temp -40:85 --mc 500`` on the committed
       file with no build folder
   * - 26
     - Rows 1 to 4 of this table gave the first cut's figures.
     - minor
     - Rows 1 to 4 now give the present design's figures and name their runs.
     - reading
   * - 27
     - A servo input stage starved into weak inversion for its slow mode passes the mirror's
       threshold mismatch to the input one to one, about 10 % sigma of IC.
     - critical
     - Held in both slow modes tried: neither changed the input stage's currents or its
       degeneration. The Miller attempt instead stepped IC by the replica's mismatch (row 33).
     - the wake bench's ic_step_pct over five seeds in the Miller attempt: -8.1 to +5.6 %
   * - 28
     - In a slow mode the loop would take up the tones' rectified current over microseconds, a
       drift of -64 to -78 dBc across windows at 1 to 5 MHz.
     - major
     - Partly. A 30 ns run of the stage alone gives the rectified current and the slope under
       the tones, and the stage alone runs at the VB that cancels it. Holding the servo's OUT
       and N1 there with .ic as well (a scratch run with the servo frozen then read -104.8 dBc
       of drift at typ and 20 MHz) found no operating point at slow_bcs, so the IP now starts
       from its own operating point and the window opens at 250 ns, after the present fast
       servo has taken up the rectified current. A slow servo needs the held start back.
       The fourth slow mode's iip3 bench (branch servo4) balanced its loop by a current equal to
       the rectified shift into the tied emitters during the operating point only: drift -86.1
       dBc at 20 MHz and -90.0 dBc at 2 MHz at typ.
     - iip3 prints ic_drift_pct, vb_shift_mv and drift_sideband_dbc; row iip3_drift at every
       corner; make iip3-spacing at 1, 2, 5 and 20 MHz
   * - 29
     - A stiff feed at 0.1 mA cannot be 50 ohm at every frequency and still wake in time.
     - major
     - Not built. The vbz bench measures VB's impedance of the present follower: 75.7 ohm at
       1 MHz, 353 ohm at 20 MHz, 13.6 ohm at 2.4 GHz and 7.0 ohm at 4.8 GHz at typ.
     - vbz bench (recorded; its rows come with the stiff feed)
   * - 30
     - A timer with a 2:1 spread holds close-spacing IIP3 low for up to 3 us after each wake.
     - major
     - An R·C timer was built in the Miller attempt: it read 1.17, 1.41 and 0.98 us at typ, slow
       and fast. rppd and cap_cmim corners spread R·C by about 1.46 to 1 and its comparator adds
       0.1 to 0.2 us, so the 1.0 to 1.3 us window cannot hold with an rppd resistor alone.
     - the wake bench's slow_us, with the slow mode
   * - 31
     - The drawn stage in every bench would change what the locked IIP3 rows measure.
     - minor
     - The stage stays schematic in signoff/amebias.toml; its drawing is later work with a
       configuration of its own.
     - the stage's configuration, when it is drawn
   * - 32
     - Crossing misses at slow_bcs: IC peaks at 3.97 times final at wake-up, and stab finds no
       operating point.
     - major
     - stab converges at slow_bcs with the repaired reference. The wake peak at slow_high and
       slow_bcs (1.39 and 3.79) is not fixed: a mend that slowed the servo's hand-over to QC (CPO)
       met the peak everywhere but lost the operating points at slow (doc/failures.rst).
     - make crossings (doc/results.rst)
   * - 33
     - Slow mode by a switched Miller capacitor: a mismatch draw between M6 and its replica
       (6.5 by 2 um each, sigma of their difference about 2.7 mV, with MPL against MPLR about
       3.2 mV at N1) steps IC by 8 to 10 % sigma at the change, and the slow loop takes about
       20 us to remove it.
     - critical
     - The attempt is not kept. Any slow integrating capacitor must be joined at the loop's own
       voltage within about 0.1 mV, which no replica holds.
     - the attempt's wake bench over five seeds: -8.1 to +5.6 % (doc/failures.rst)
   * - 34
     - The same attempt's slow loop gain stays flat near 0.05 from 0.4 to 6 MHz, because QC2's
       emitter resistance and MSN put about 1.9 kohm in series with the 202 pF.
     - major
     - Not kept (row 33). A forward lag network keeps its resistances out of the integrator.
     - stab bench, servo_gain_1mhz_slow: 0.050, 0.048 and 0.052 at typ, slow and fast
   * - 35
     - The R·C timer cannot land in 1.0 to 1.3 us at every corner (rppd 234 to 286 ohm a square,
       cap_cmim 0.9 to 1.1 times typ).
     - major
     - Open: the window is to be derived from the kit's spread, or the change timed from the
       loop having settled.
     - wake bench, slow_us at every corner and crossing
   * - 36
     - The wake bench's final IC, averaged 14 to 15 us after PD, is not final while a slow loop
       still removes a step with a time constant near 6.5 us.
     - major
     - To be measured against IC just before the change, with the step and its recovery printed
       apart, when a slow mode lands.
     - wake bench
   * - 37
     - The Miller attempt's bias supply current is 0.880 mA at typ, over the 0.85 mA aimed at, and
       the stiff base feed was neither built nor budgeted.
     - major
     - Not kept (row 33).
     - supply bench at typ
   * - 38
     - The fourth slow mode's only DC path to Q is its pseudo-resistor pair, which carries 25 fA
       with 0.3 V across it at slow (20 pA at typ, 1.2 nA at fast), under the benches' 1 Tohm
       shunt on every node. The stab, startup, vbz and iip3 benches found no operating point at
       slow, and so did the stab bench with the timer removed when the pair and the dummy MDM were
       both in.
     - critical
     - The attempt is not kept. A DC path to Q that outweighs any node shunt at -40 C and keeps the
       lag's zero under the slow crossover at 85 C, and a timer whose DC state needs no
       comparator gain, come first in the next design.
     - stab, startup and iip3 at slow on the fourth design (doc/failures.rst)
   * - 39
     - With QF's base off OUT, QC, CC and M6 ring near 250 MHz in slow mode, with E2 no longer
       damped by CB: a 0.4 ns pulse of 0.1 mA on VB grew into 79 mV at OUT, and the iip3 bench read a floor
       of -49 dBc, sidebands 250 MHz from the tones.
     - major
     - 5 kohm and 1 pF from E2 to VSS damp it in the fourth design (fast-loop margin 50.4 against
       50.5 degrees at typ), with QR at 1.25 uA to hold the wake peak at slow (1.04); 0.1 pF on
       OUT also did, but raised the wake peak at slow to 1.67.
     - iip3 at typ, floor_dbc: -49 dBc without the damper, -120 dBc with it
   * - 40
     - Rows 40 to 44 are one reviewer's reading of the fourth slow mode's schematic and benches,
       with figures worked by hand, not runs. The timer's filters (RIBT with CIBT, RNBT with
       CNBT) charge from IBP and NB at every wake-up. 10 uA holds only 0.98 V across RIBT against
       the 1.29 V that IBPT must fall at slow, so every copy on IBP and NB sits near zero for 30 to
       80 ns and then rises with 0.1 us.
     - major
     - Not kept (row 38). The timer's filters must hang on copies of their own.
     - reading; wake on the fourth design
   * - 41
     - Review: VB is not stiff in the fourth design. The follower amplifier holds QR's emitter, not
       VB, so VB sees QF's own 250 to 370 ohm from -40 to 85 C, about 6 % of Ree through the base
       at the beat.
     - major
     - Not kept. The fourth design's iip3 at typ lost 5.76 and 5.92 dB to the stage alone at 20
       and 2 MHz spacing with the servo slow, which points at the feed: the stiff base feed is the
       next lever.
     - iip3 with the stage alone beside it; vbz
   * - 42
     - Review: the timer's R·C does not track across the crossings. rsil (plus and minus 14 %,
       +3100 ppm/K) against cap_cmim (plus and minus 10 %) gives 0.61 at slow_bcs and 1.48 at
       fast_wcs, a 0.35 us spread in the charge phase alone, and MTC (1 by 8 um) does not match
       MTR (4 by 2 um).
     - major
     - Open. Timing the change from an event of the wake-up (the preset's release, or the servo
       having settled) is the fix asked; wake at the four crossings must cover it.
     - wake at every crossing, when a slow mode lands
   * - 43
     - Review: the benches' 1 Tohm shunt on every node, not the pseudo-resistor pair, sets Q in slow
       mode: at -40 C it draws about 110 times the pair's current, and at typ and fast it moves E2
       and OUT away from the state that the wake transient reaches. The stab bench has no break in
       the follower amplifier's loop.
     - major
     - Part of row 38. Shunts only where the extracted core needs them, and a break in every new
       loop in the stab bench, come with the next slow mode.
     - stab and iip3 at every corner
   * - 44
     - Review: the timer is neither latched nor switched off. A PD pulse of about 10 ns leaves CT
       over RT, so the servo turns slow again during the wake-up; in slow mode the timer keeps
       15 uA and the new parts add about 56 uA, for an idd near 0.86 mA at typ.
     - minor
     - Not kept. A latch set by the comparator and reset by PD, the timer's currents cut once it
       has fired, and the follower amplifier at 10 to 20 uA.
     - modes (PD pulse) and supply, when a slow mode lands
