====================
Bhasel design review
====================

1. Findings on the plan
=======================

The plan was reviewed before any circuit was drawn, and each finding below
was worked through a concrete case at the worst corner. The table gives the
failing case, its severity, the fix built into the first circuit and the
bench or run that covers it. Rows in the test column are rows of the sign-off
configuration, and a key in signoff/pending names a test whose part is not
built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - After a full-scale sample the falling output slews on the cascode
       branch alone, and Cf stores the reset residue into the next sample.
     - high
     - Cascode branch at 70 uA (the plan had 50), Cc at 4 pF, no CM step
       between phases.
     - settle bench prints residue_pos_mv and residue_neg_mv at ph1e at every
       corner; rows thd and function at slow_cold.
   * - R2
     - A 0.15 V output CM step between phases left the hold CM 20 to 45 mV
       off at slow_cold.
     - high
     - S7 shorts the two C1 input plates in hold, so the output CM is V2 in
       both phases.
     - Rows hold_cm at every corner (cm bench, full-scale tone, CM read at the
       end of ph2).
   * - R3
     - Small bias reference devices gave 13.7 mV sigma of the virtual-ground
       CM.
     - high
     - References are stacks of the units they feed, with 2 to 3.3 times the WL
       of their largest output. Injector gm about 1.4 mS.
     - Row hold_cm_mismatch (20 samples). The 300-sample cm run outside CI has
       not been run, and stands as cm_300_samples in signoff/pending.
   * - R4
     - With Cs half of Ccm the CMFB needed 12 to 14 cycles to start, and the
       short-channel tail-side switches had no overdrive at slow_cold.
     - high
     - Cs = Ccm = 1 pF. Every CMFB switch is a transmission gate, and the
       tail-side NMOS are 1 um long.
     - Rows startup and startup_level at every corner (startup bench from vdd
       and from vss, CMFB capacitors, V2 and C2 uncharged).
   * - R5
     - The noise budget missed the second stage and the opamp factor.
     - medium
     - C2 at 8 pF, tail at 300 uA.
     - Row noise (noise bench at slow_cold, 85 C). Still unmet, listed in
       signoff/pending. Crossings with bcs capacitors are printed by the loop
       bench at fast_hot.
   * - R6
     - At fast_hot the tail falls near 0.40 V and leaves the pair no VDS.
     - medium
     - n-wells of the input and replica pairs at vdd.
     - The operating point at fast_hot with the virtual-ground CM forced to
       -75 mV has not been run, and stands as headroom_fast_hot in
       signoff/pending.
   * - R7
     - The virtual ground kicked below ground made S2, S3 and S5 conduct in
       subthreshold.
     - medium
     - S2, S3 and S5 are 1 um by 0.13 um, and the CM kick is gone.
     - Row thd at fast_hot (tone bench).
   * - R8
     - Hold droop at fast_hot entered a pad reading taken one tck apart.
     - medium
     - The S/H runs again before each reading, so both outputs are read after
       equal dwells.
     - Row pad_reading at every corner (padread bench with the pad load).
   * - R9
     - A controller powered up without reset and test_mode low could hold the
       S/H.
     - medium
     - Every controller output is its decode ANDed with test_mode.
     - The controller is not built. The rule and its Icarus case stand under
       controller in signoff/pending.
   * - R10
     - The input range was misstated, and a 5 ohm limit on the change of S1
       resistance could not be met.
     - low
     - Levels corrected, S1 at 180 um for under 20 ohm at 0.35 V at slow.
     - Row thd at slow_cold. The model's switch term waits for the model
       (model in signoff/pending).

2. Cases from the second review
===============================

A second reading of the plan raised three more cases. Each was checked on
the circuit as built, as the table below shows.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - No.
     - Case
     - Finding and fix
     - Test or run
   * - S1
     - V2 from 10 uA through 40 kohm needs about 38 cycles to charge its
       decoupling and both C2.
     - Held for the plan. V2 is now 50 uA into 8 kohm with 2 pF of
       decoupling, a time constant near 150 ns with both C2 attached.
     - Rows startup and startup_level. The startup bench starts every node
       at zero and counts holds from the supply ramp.
   * - S2
     - A start that leaves the CM loop latched near 1.1 V settles quickly to
       the wrong level, and the cycle count passes it.
     - Held for the plan, and seen in the first circuit (failures list,
       section 1.2). The injectors are now bounded, and an input CM clamp
       breaks the latch (section 1.10).
     - Project row startup_level, the final hold CM from each rail within
       60 mV of 0.40 V.
   * - S3
     - NMOS follower injectors shunt the fold nodes with their gm and take a
       third of the signal current.
     - Held for the plan. The injector current now reaches the fold nodes
       through a PMOS mirror output.
     - Rows settling, pm_hold and thd.

3. Changes from the plan
========================

The first circuit departs from the plan in the points below, each found by
simulation.

- The cmfb cell takes ph1b and ph2b for its transmission gates and no vbn.
- The bias cell has no vbn port. The iref pin is the NMOS reference diode
  and the sinks' gate bias.
- The replica pair is 1/24 of the input pair, a whole number of tail units.
- Cc is 4 pF and the cascode branch 70 uA, for the settling figure.
- The output stage runs at 113 uA, enough for 80 degrees in hold.
- The injector is a bounded differential pair with a PMOS mirror, at
  61 uA per side and 1.4 mS, and the sinks carry eight units.
- An input CM clamp carries the tail into the fold nodes when both gates
  rise above V2, which breaks the start-up latch at slow_cold.
- A start-up kick pulls vbp down at power-up.
- The vbnc and vcmb legs run at 12.5 uA, for the power limit.
- V2 is 50 uA into 8 kohm with 2 pF of decoupling.
