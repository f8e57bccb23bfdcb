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
   * - S1
     - With a 1 us supply ramp the preamplifier input charges only through Rf, about 50 us, and
       the 20 pF gate filter starts the input-branch source at zero Vsg.
     - serious
     - A start-up branch in the preamplifier (node st) shorts Rf and the gate filters while the
       input-branch source is starved or the fold node is high, and turns fully off once the loop
       regulates (st below 0.15 V, checked in every bench).
     - startup bench with both ramps at every corner
