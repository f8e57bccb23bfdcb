Design review
=============

The channel plan was reviewed before design work by reviewers who saw only the requirements and
the plan. Each finding below is a case that failed in the plan as first written, with the fix that
the design carries and the bench that covers it. The severities are the reviewers' own. Figures in
the failing cases are hand estimates from the review, not simulation results.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 20 mV supply step lifts the folded-cascode PMOS's Vsg through body effect and moves the
       fold node, which injects 1.3 to 3 fC through the input device's gds and Cgd.
     - serious
     - The folded cascode (xm3) sits in an n-well tied to its source with a ground-referred gate
       (g3, a current into rppd, filtered to ground). The input-branch source's gates are filtered
       to VDD. An NMOS cascode on the input device (xm1c) further isolates it from the fold node.
     - supply bench at every corner, with fold_mv and input_uv printed beside shift_mv
   * - R2
     - The 200:1 mirror of the reference carries its supply sensitivity and noise into the input
       branch.
     - serious
     - Cascoded reference sinks in the bias block. The source's gate is filtered by 100 kohm into
       10 pF plus the 15 pF gate of xm2 to VDD. The cascode gate gets a 10 kohm filter, since its
       noise hardly reaches the drain.
     - supply and noise benches with the bias block in transistors; startup bench with both ramps
   * - R3
     - Peaking time leaves the window at the slow corners once the preamplifier's output
       resistance and amplifier delays are added to 2 tau.
     - serious
     - Passive tau centred at 11.5 ns, with the preamplifier's closed-loop output resistance
       counted in the differentiator.
     - pulse bench at every corner, and once outside CI with ff transistors on worst-case passives
   * - R4
     - The passive table contradicted the gain split, giving 13.3 mV/fC at tt.
     - serious
     - Every passive is sized in its cell with the gain split.
     - pulse bench at tt
   * - R5
     - Unbudgeted gain losses put the slow corners under 16 mV/fC.
     - serious
     - The loop-gain losses are centred at tt, and stage 2 uses high resistances for loop gain.
     - pulse bench at ss_cold, ss_hot and ff_cold
   * - R6
     - No shaper baseline fitted both ss_cold and ff_hot with a PMOS follower.
     - serious
     - NMOS follower whose Vgs matches the lowpass 2 amplifier's input, so the comparator baseline
       is ground-referred.
     - levels bench at every corner; linearity and channel benches at ss_cold and ff_hot
   * - R7
     - Phase margin fails with an unbonded 1 pF strip, since the fold-node pole sits near the
       crossover.
     - serious
     - The cascode branch carries 0.5 mA, and the input device's drain is kept off the fold node
       by its NMOS cascode.
     - stability bench at 1 pF and 10 pF at every corner
   * - R8
     - The start-up row could not fail on a generator that never starts.
     - serious
     - start_us is the time until the supply current settles within 5 % of the current of a
       run started in the operating state, with every start-up branch off. A run that never gets
       there prints its length after 90 % of the supply as a lower bound, which fails the row.
     - startup bench with both ramps; the planted fault that removes the bias start-up device
   * - R9
     - The noise budget left out the shaper resistors, so a preamplifier-only model would read
       about 8 % low.
     - serious
     - The noise bench integrates the whole channel's output noise.
     - noise bench at every corner

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With a 1 us supply ramp the preamplifier input charges only through Rf, about 50 us, and
       the 20 pF gate filter starts the input-branch source at zero Vsg.
     - serious
     - A start-up branch in the preamplifier (node st) shorts Rf and the gate filters while the
       input-branch source is starved or the fold node is high, and turns fully off once the loop
       regulates (st below 0.15 V, checked in every bench).
     - startup bench with both ramps at every corner

Review of the first cut
-----------------------

The landed first cut was read cell by cell and run at tt and ss_hot, with the branch currents of
the supply step saved in a transient, a per-device noise listing and the preamplifier's loop gain
from the stability bench. The figures in the failing cases are from those runs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A 20 mV supply step moved the input-branch current by 3.8 uA against 0.6 uA, and the shaper
       output by 39 mV at tt and 82 mV at ss_hot. The source's gate, the cascode's output
       conductance (xm2 in triode) and xm2c's gate-drain charge each contribute.
     - serious
     - xm2 out of triode, MIM gate filters to VDD, filter resistors' bodies on VDD, boosted fold
       node that settles within 10 ns. The shaper output still moves 22 to 58 mV on the extracted
       core, so the row stays open with its attempts in the design notes.
     - supply bench at every corner, printing branch_ua and sink_ua beside shift_mv
   * - S2
     - The input device carried 14 % of the output noise power. ENC was 817 e at tt and 965 e at
       ss_hot against a budget of 430 and 480 e.
     - serious
     - Resistor level sinks and a new gain split in the shaper, MIM filter capacitors, a saturated
       input-branch source. ENC is 576 to 689 e on the extracted core and the input device's
       share 24 to 27 %. The input-branch source is still the largest other source, so the
       project's own 50 % row stays open.
     - noise bench at every corner, with the per-device listing and input_share_pct
   * - S3
     - A0·Cf/Ctot was 5 to 10, so the charge gain moved between 0.85 and 0.91 and the decay
       constant between 1.10 and 1.18 Rf·Cf over the corners.
     - serious
     - Boosted output sink and folded cascode, longer input cascode. A0·Cf/Ctot is 54 to 124 over
       the corners, and the pole-zero network uses five Rpz units for five Cpz units.
     - stability bench at every corner, printing loop_gain_midband
   * - S4
     - levels was -0.5 mV at ff_cold, settling 1.97 % at ss_hot, the channel's gain 15.5 mV/fC
       at ss_hot, and mismatch ran at tt only.
     - serious
     - Fold reference with a negative temperature coefficient, shaper recentred with the
       follower's gain counted, lowpass 2 at twice the impedance for the 16 fC swing.
     - every row at every corner; make mismatch at tt, ss_hot and ff_cold (doc/mismatch.md)
   * - S5
     - Only the pulse bench had run at the crossings.
     - minor
     - make crossings runs start-up, stability, supply, pulse and levels at every crossing.
     - doc/crossings.md

Review of the changed plan
--------------------------

The boosters, the fold reference and the new shaper split changed the architecture, so the
specification and the changed plan went to one more reviewer, who worked by hand. The
"Covered by" column gives the run that answers each case on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - A resistor level sink makes the lowpass 1 baseline proportional to Vgs, and at ff_hot the
       16 fC swing of about 0.4 V would take out1 under its 0.12 V floor.
     - serious
     - 119 kohm level resistor. The levels bench holds out1 2 mV over its 0.1 V floor at ff_hot,
       so the case is met with no margin to spare.
     - levels bench at ff_hot (lowpass1_low)
   * - V2
     - With 7.5 to 7.9 ns passives the plan's own formula puts the peak at 16.9 ns and the gain at
       25.9 mV/fC at tt, unless the preamplifier's rise is counted.
     - serious
     - The preamplifier's rise and the booster's settling are measured, not budgeted. Peaking
       time is 19.4 to 27.8 ns and gain 19.3 to 23.6 mV/fC over the corners.
     - pulse bench at every corner
   * - V3
     - With snk at the booster's Vgs and the output at the input's Vgs, the output sink's
       cascode would have 40 to 90 mV.
     - serious
     - The output sits about 50 mV over the input (the Rf level shift), so the cascode keeps 18 to
       61 mV over its 0.1 V allowance at every corner.
     - levels bench (sink_cascode)
   * - V4
     - A fold reference built from two threshold voltages rises 0.12 V at ss_cold and squeezes
       the source cascode there.
     - serious
     - The reference is a weak-inversion diode and 3.8 kohm under the PMOS replica. The source
       cascode keeps 48 mV at ss_cold and 12 mV at ss_hot over its allowance.
     - levels bench (source_cascode)
   * - V5
     - xm2 at gm/ID near 10 and its 100 kohm gate filter make about 380 e together, more than the
       input device.
     - serious
     - Not fixed. The input device's share is 24 to 27 %, and the project's own 50 % row stays
       open.
     - noise bench, input_share_pct
   * - V6
     - A MIM bottom plate on the source's gate adds about 55 fF to the substrate, which alone
       moves the input branch by 3.6 uA in a supply step, and no bench sees it while the
       periphery stays schematic.
     - serious
     - Both gate-filter MIMs have their bottom plate on VDD. The periphery is not drawn, so this
       stands unchecked by extraction.
     - not covered until the periphery is drawn
   * - V7
     - The fold reference has about 15 kohm and no filter, adding about 100 e.
     - minor
     - 5 pF MIM on the reference node.
     - noise bench
   * - V8
     - The wider cascodes put the fold pole at about 2.2 times the 1 pF crossover.
     - minor
     - Kept. The phase margin at 1 pF is 54 deg or more on the extracted core.
     - stability bench at every corner

Review of the drawn core and the model
--------------------------------------

The channel with its drawn and extracted core was read cell by cell, and the supply step was taken
apart at every corner in copies with one mechanism at a time made ideal. The figures in the
failing cases are from those runs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S6
     - The supply step moved the shaper output by 22 to 59 mV, and by 168 mV at ss transistors on
       best-case passives, hot, where the source cascode leaves saturation. The source cascode's
       filtered gate, src's lag through the cascode's gain and 16 to 20 fC pushed into fold each
       take a part, and the floor with every preamplifier mechanism ideal is under the limit.
     - serious
     - Not fixed. A gain-boosted source cascode was built in three attempts and cut the figure to
       10 to 17.5 mV (18.5 to 33.5 mV once its own loop had 68 deg), but raised ENC by 29 %, so it
       was not adopted (design note on the boosted source cascode). The row stays open.
     - supply bench at every corner with branch_20ns_ua and branch_400ns_ua; make supply-budget
       (doc/supply_budget.md); make crossings
   * - S7
     - The input-branch source carried 38 % of the output noise power at tt and the input device
       26.5 %. ENC was 612 e against about 315 e for the input device alone.
     - serious
     - Not fixed. Cutting xm2's noise needs a lower gm/ID, and with it a larger Vsd, which the
       source stack does not have at ss_hot. The boosted cascode made it worse. The project's own
       50 % row stays open.
     - noise bench at every corner, input_share_pct and the per-device listing
   * - D2
     - At ss_hot the supply current settled 9.7 us after 90 %, but the comparator input was still
       4.3 mV from its idle level at 11 us. The ramps left the detector's 1 uF noise capacitor at
       0 V, so its resistor drew about 5 nA from the input.
     - serious
     - The detector's noise resistor returns to a low-pass copy of the input level. The startup
       bench prints ready_us, held by a row of the project's own to 10 us. It reads 13 to 20 us
       on the fast ramp, because the source's gate filter settles last after the start-up branch
       releases, so the row stays open (design note on start-up readiness).
     - startup bench at every corner, ready_us
   * - D3
     - The least level margin was 1.8 mV at ff_hot, and ff transistors on worst-case passives,
       hot, missed by 7 mV, while the baseline's sigma is 9 mV.
     - serious
     - make mismatch runs the levels bench at ss_hot and ff_hot over its 16 seeds and records the
       least margin with its window.
     - make mismatch (doc/mismatch.md); make crossings (doc/crossings.md)

Review of the boosted source cascode
------------------------------------

The boosted source cascode changed the architecture, so the specification and the changed plan
went to one reviewer, who worked by hand. The severities are the reviewer's own. The structure was measured on a working copy of the
cells and then dropped for its noise, so most cases are answered by those measurements, which the
design note on the boosted source cascode lists.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S8.1
     - With nothing at y the booster loop has no phase margin (estimate −13 deg).
     - high
     - Measured 8 deg at tt and 23 deg at ss_hot through a series probe at the pair's gate. With
       0.3 pF from y to VDD it crosses at 25 to 60 MHz with 68 to 80 deg. Not in the cells.
     - loop-gain runs on the working copy; a booster probe in the stability bench if the structure
       returns
   * - S8.2
     - The plan's own figures miss 5 mV at every corner, and its budget undercounts the return
       factor (0.029, not 0.02). The fold share needs under 0.13 pF of capacitance to nodes that
       follow VDD, less than xm2c alone.
     - high
     - Agreed. The row stays open. The next step in the design note is a replica of the fold
       charge driven by an inverted copy of the step.
     - supply bench at every corner
   * - S8.3
     - The level of refa is not defined, and gcfilt sits near the follower sink's saturation
       limit at ss_cold.
     - high
     - refa is the drain of xm2r in the self-biased cascode reference, 0.16 to 0.30 V under VDD over the corners.
       The follower sink had 0.13 V at ss_hot against 0.16 V of saturation voltage in attempt 3.
     - operating points of the working copy at every corner
   * - S8.4
     - The pair's drain-source voltage does not track VDD and falls into triode at fs, cold.
     - medium
     - Seen at three corners in the first sizing and mended by higher-density pair devices. The
       crossings were not run on the working copy.
     - not covered, since the structure was dropped
   * - S8.5
     - The booster's noise is missing from the ENC budget (estimate 160 e).
     - low
     - Measured larger: ENC 789 to 873 e against 612 to 680 e, with the booster's four devices at
       38 % of the output noise power. This is why the structure was dropped.
     - noise bench on the working copy at every corner
   * - S8.6
     - Bookkeeping. The plan's power figure, the cascode's current density and the gate filter's
       time constant did not add up.
     - low
     - Corrected in the design note. The working copy drew 3.94 mW at tt.
     - power bench on the working copy

Review of the second supply structure
-------------------------------------

The supply section of the plan was rewritten around room in the input-branch stack, and one
reviewer who saw only the specification, the plan and the landed cells and records worked it
through by hand. The severities are the reviewer's own. The design note on room in the
input-branch stack holds the stack budget, the sweep of xm2 and the three recorded attempts.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The freed swing does not reach xm2, which would sit about 20 mV over saturation with
       1.8 mS of output conductance.
     - high
     - Cf of 200 fF, the fold reference rebuilt from two weighted legs that follow the output's
       16 fC peak plus xm3's saturation voltage, xrc lowered, xm2c and xm3 widened and the
       branch density lowered by 17 %. These figures were first taken from an operating point
       that had not settled. From the settled one, xm2c holds 18 mV over its saturation voltage
       at ss_hot at the 16 fC peak against 50 mV, and xm2 40 mV with 0.57 mS, so the levels row
       is listed as open at ss_hot and at the crossings (design note on the levels from the
       settled operating point).
     - levels bench with per-device windows at every corner (signoff run) and at the crossings
       (make crossings)
   * - P2
     - A small source cascode has no gain at its real Vsd, so src lags.
     - high
     - xm2c at 3000 µm / 0.5 µm, gm/gds 38 at ss_hot and 75 or more at the other corners; its
       gate filter at about 150 pF of MOS capacitance in an n-well on VDD. On the extracted core
       src lags 1.5 % at tt and 2.8 % at ss_hot 20 ns after the edge, against the aim of 2.5 %.
     - supply bench (src_lag_pct) and levels bench (cascode_gain) at every corner
   * - P3
     - Doubling Cf doubles the shaper's own share.
     - high
     - The amplifiers' input device is cascoded and the lowpass stages rescaled. The shaper,
       follower and bias alone move the output by 1.94 to 2.34 mV over the corners on the
       final cells against the aim of 1 mV. Still open.
     - supply budget's output copy at every corner (make supply-budget)
   * - P4
     - The loop at 1 pF loses margin when β doubles.
     - medium
     - 1.8 pF of MIM from the preamplifier output to ground.
     - stability bench at every corner (signoff run) and crossing (make crossings)
   * - P5
     - The shaper's table was not rescaled for 200 fF, so the gain and the peaking time leave
       their rows.
     - medium
     - Rd lowered with Cpz doubled and the gain split over both stages.
     - pulse bench at every corner (signoff run) and crossing (make crossings)
   * - P6
     - The replica's diode cuts off on falling edges at the slow corner.
     - low
     - The diode's standing current raised to 95 µA at tt and 61 µA at ss_cold, 3.6 and 2.3
       times the sensed peak, which also brings its time constant near 1 ns. The replica
       removes 94 to 104 % of the fold charge on falling edges and 110 to 119 % on rising ones.
     - supply budget's replica rows at every corner (make supply-budget)
   * - P7
     - The power table was out of date.
     - low
     - The branch density was lowered, which pays for the replica's standing current.
     - power bench at every corner (signoff run)
   * - P8
     - A longer xm2 slows its gate filter and the start-up.
     - low
     - The start-up current settled after about 21 µs at tt against 10 µs, because the
       reference slewed the source and cascode gate filters with 10 µA. Fixed by the reference
       at 100 µA with a timed hold on the filter switches (Q1 to Q7 below).
     - startup bench at every corner (signoff run) and crossing (make crossings)

Review of the preamplifier reference at 100 µA
----------------------------------------------

The bias block's preamplifier output was raised from 10 µA to 100 µA and the preamplifier's start-up
got a timed hold on its filter switches, which changes the plan's ports and budget, so the
specification and the changed plan went to one reviewer, who worked by hand. The severities are the
reviewer's own. The design note on the reference current for start-up holds the variants that were
run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - The plan's power table leaves out the new reference, so with the fold replica the total
       reaches 4 mW.
     - serious
     - The replica is already in the cells and inside the measured figure. The power bench gives
       3.61 mW at tt with the new reference (signoff run on a clean clone of commit 281ea77). The plan's as-built table is older than both.
     - power bench at every corner (signoff run)
   * - Q2
     - An NMOS half of the switch on xm2's gate puts a ground-referred junction and overlap on a
       node that must follow VDD (estimate 2 to 6 mV at the shaper).
     - serious
     - Dropped. xm2's gate keeps its PMOS switch only, whose junctions sit in the n-well on VDD.
       The NMOS stays on the cascode's gate, whose 160 pF dilutes it and which reaches the branch
       only through xm2's output conductance.
     - supply bench at every corner (signoff run) and crossing (make crossings)
   * - Q3
     - Both halves of the CMOS switch may be near threshold at ss_cold, so the switch cannot
       beat the filter resistor.
     - moderate
     - Not measured as a resistance. The start-up current settles within 5 % at every corner and
       crossing, which it cannot while the cascode's gate is left to its 10 kΩ filter.
     - startup bench at every corner (signoff run) and crossing (make crossings)
   * - Q4
     - A fixed 2 µs hold may open mid-slew at the slow corners, and its spread is not given.
     - moderate
     - The hold is a weak pull-up into a MOS capacitor followed by two inverters, and opens 3.7
       µs (tt) to 6.4 µs (ss_hot) after the start-up signal falls, on the startup bench's fast
       ramp. It does not track C/I. A longer hold was tried and kept the switches partly on past
       the end of the bench's run, so it was not used.
     - startup bench at every corner (signoff run) and crossing (make crossings)
   * - Q5
     - The filter resistor's noise is not budgeted, and the plan's argument that the
       reference's noise share is unchanged is wrong (it falls tenfold).
     - moderate
     - Agreed on the argument, which the design note now states correctly. In the per-device
       noise listing at tt, xrg carries 0.6 % of the output noise power and the reference's
       devices less than 0.1 %.
     - noise bench at every corner (signoff run), per-device listing
   * - Q6
     - A fast supply collapse drives the cascode's filtered gate under ground, which
       forward-biases the new NMOS switch's junction, and a short drop-out may not re-arm the
       hold.
     - moderate
     - Not run. The hold's capacitor is discharged through the inverter's NMOS whenever the
       start-up signal rises, so it re-arms with the start-up branch. No bench drops the supply
       and restores it.
     - none
   * - Q7
     - The mirror ratio of 1:20 gives 2.0 mA, not the 2.48 mA that the plan lists as built.
     - minor
     - The reference is 1/20.8 of xm2's width at 0.83 of its density. The currents record gives
       xm2's current at every corner.
     - make currents
