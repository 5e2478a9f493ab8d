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
     - outp, outn and outp again are read at equal spacing in one freeze,
       and the tester takes the offset as the mean of the outp reads less
       the outn read, so a linear droop cancels.
     - Row pad_reading at every corner (padread bench with the pad load),
       with the controller's own sequence co-simulated in Icarus.
   * - R9
     - A controller powered up without reset and test_mode low could hold the
       S/H.
     - medium
     - Every controller output is its decode ANDed with test_mode.
     - Row logic_reset (the Icarus reset test, which also checks every output
       at 0 with no reset and test_mode low), and the planted fault that
       leaves test_hold ungated.
   * - R10
     - The input range was misstated, and a 5 ohm limit on the change of S1
       resistance could not be met.
     - low
     - Levels corrected, S1 at 180 um for under 20 ohm at 0.35 V at slow.
     - Row thd at slow_cold, and the project row s1_resistance on the model
       bench's S1 sweep at every corner (14.9 ohm at slow_cold), whose
       planted fault draws S1 one finger wide.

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

The revision that closes the corners changes the points below, each
covered in sections 4 and 5.

- vcmb comes from a diode at the injector pair's own density over a triode
  device whose gate is vcmb, so the injector tail rests near 0.26 V.
- The fold cascodes and their bias diode are twice as wide, and the
  injector mirror is 1:3.5.
- The CMFB transmission gates are four times wider, and Cs is 2 pF,
  twice Ccm.
- Each output stage's sink gate follows its source gate through 0.5 pF,
  held at vbn at DC by a long NMOS keeper (class-AB sink).
- The decoupling on vbp and iref is 0.25 pF, for a faster start.
- The drawn core has no wire estimates. Every whole-circuit bench
  simulates it as extracted from its layout.

4. Review of the first circuit
==============================

The first circuit was read as netlists and waveforms, and each case below
was run at the corner named. The table gives the fix built in this
revision and the row or run that covers it. Figures are from the schematic
unless the row says extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R11
     - Start-up trap at slow_cold. The injector pair had 26 to 44 mV of drain
       voltage, S4 opened with the outputs high, and V2 and vbp were slow.
     - high
     - Injector reference at the injector's own density over a triode
       device, so the pair has 0.22 V of drain voltage at slow_cold. Wider
       CMFB gates, smaller bias decoupling, Cs at twice Ccm and a class-AB
       output sink. The start-up attempts are in the failures list.
     - Rows startup and startup_level at every corner. Row headroom, the
       smallest saturation margin of the opamp, CMFB and bias, at least
       25 mV at every corner.
   * - R12
     - The noise estimate integrated the reset output noise to 10 GHz, added
       Cf's kT/C twice and read C1 10 % high.
     - high
     - Reset term read across Cf, each kT/C once from the drawn capacitors,
       flicker stored in reset added linearly, ten largest contributors of
       each phase printed. Three design attempts are in the failures list.
     - Row noise at slow_cold, 85 C, on the extracted core. Still unmet and
       listed in signoff/pending with its best figure.
   * - R13
     - The ADC load was a bare 0.5 pF.
     - medium
     - The ADC sampler of bench/adc.spice (bootstrapped kit NMOS and 0.5 pF
       cap_cmim) loads each output in every whole-circuit bench and in the
       loop and noise benches. Held values are read on its capacitor, and
       its own kT/C is left out of the noise figure.
     - Every whole-circuit bench.
   * - R14
     - The pad stand-in was marked as a fault of signoff.
     - medium
     - See section 2.1 of the failures list for the kit pad in the benches.
     - Row pad_reading at every corner.
   * - R15
     - The settle bench's long hold followed holds of the same sign.
     - medium
     - Each long hold follows a full-scale sample of the other sign, and the
       measurement fails when it does not.
     - Row settling; tests of the settle measurement.
   * - R16
     - The start-up count compared each hold with the last hold alone.
     - low
     - The final value is the mean of the last holds, tested with rippled
       and still-moving cases.
     - Row startup; tests of the startup measurement.
   * - R17
     - Power stood at 1.190 mW against 1.2 mW.
     - low
     - Every repair was checked against the power row. A V2 leg at twice
       the current was dropped because it cost 60 uW.
     - Row power.
   * - R18
     - The CM loop failed at slow_cold even from a correct start.
     - high
     - Injector headroom as for R11. From either rail the hold CM now
       settles and stays, and the loop bench holds the output CM at 0.40 V
       at every corner.
     - Rows hold_cm, settling, thd and function at slow_cold.
   * - R19
     - The hold CM met its limit only because iref tracks rppd.
     - medium
     - The pin table gives iref as a bandgap voltage over an rppd resistor.
       The fixed-iref case is a crossing.
     - make crossings (fixed iref at slow_cold and fast_hot) and make
       mismatch (20 samples at fast_hot), recorded in the datasheet.
   * - R20
     - The loop bench left the outputs off their design level, and the reset
       CM loop was not measured.
     - low
     - One DC network for the loop and noise benches, whose output level is
       stepped to 0.40 V in each phase. The reset CM loop is measured.
     - Row pm_reset_cm, at least 45 degrees at every corner.

5. Review of the revised plan
=============================

The revised plan (sections 1 to 4 above, with the start-up and noise
analysis) was given to a reviewer who had no part in it, with only the
specification and the plan. The reviewer ran its own small decks. Its
findings and the response to each are below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Response
     - Test or run
   * - N1
     - The static hold CM spreads from +33 mV at slow_cold to -42 mV at
       fast_hot, because the needed injection moves from 70 to 62 uA while
       the CM path has about 0.4 mS. With the worst of 20 mismatch samples
       about 25 mV out, fast_hot reaches -67 mV.
     - high
     - Not fixed in this revision. A fold replica that biases the injector
       tail with the sink less the pair half and the load would track the
       need. Listed in signoff/pending as cm_spread.
     - make mismatch (20 samples at fast_hot), row hold_cm.
   * - N2
     - Start-up meets 10 cycles with no margin, V2 setting the count.
     - high
     - A V2 leg at twice the current and a V2 power-up boost were tried
       (failures list) and not kept. The count was set by the hold CM moving
       with the sample and by the CMFB's recovery from its uncharged start.
       The class-AB sink (section 7) and Cs at twice Ccm bring it to 10, 9
       and 9 cycles at typical, slow_cold and fast_hot, extracted.
     - Rows startup and startup_level.
   * - N3
     - A replica source follower for V2 has 0.15 to 0.27 V left for its
       replica current source at slow_cold.
     - medium
     - Not built.
     - None.
   * - N4
     - The ADC track signal, one inverter after the bench clock, can close
       the ADC capacitor before ph1e opens S2 and S3, and its held sample
       then kicks the reset level that Cf stores.
     - medium
     - The bench's track signal is ph2 ANDed with the inverted clock, so it
       closes after ph2 rises and opens before ph2 falls.
     - Settle bench, residue at ph1e.
   * - N5
     - The noise target of the plan holds only with wcs capacitors.
     - medium
     - Noted. The noise row runs at slow_cold (wcs capacitors) and is still
       unmet.
     - Row noise.
   * - N6
     - Power leaves no room for a noise fix, since the fold sinks carry
       about 286 uA per side against 225 in the first budget.
     - medium
     - Noted in the noise analysis of the failures list. A new current
       split has not been made.
     - Rows noise and power.

The reviewer also measured the ADC sampler switch at 340 to 427 ohm at
slow corners, found every device of the revised injector saturated at the
three corners and at fs, sf and ss at 85 C, and found the wider CMFB gates
add at most about 3 mV to the hold CM.

6. Review of the V2 power-up boost
==================================

A power-up boost for V2 (a second leg of twice the current into half the
resistance, ended by a timer capacitor) was given to a second reviewer
with the specification and the plan. Its findings are below. The boost
was also tried in the startup deck and gave 12, 10 and 10 cycles at
slow_cold, typical and fast_hot, worse than without it, so it was not
built.

.. list-table::
   :header-rows: 1
   :widths: 5 45 8 42

   * - No.
     - Failing case
     - Severity
     - Response
   * - B1
     - The switch resistance leaves V2 14 to 22 mV low while the boost is
       on.
     - medium
     - Not built.
   * - B2
     - The boost ends after 2.7 time constants, 26 mV short of V2.
     - medium
     - Not built.
   * - B3
     - On a supply ramp of 1 us or slower the boost never turns on.
     - medium
     - Not built.
   * - B4
     - After a brown-out the timer does not re-arm.
     - medium
     - Not built.
   * - B5
     - Turning the boost off kicks vbp by about 33 mV for 1.5 ns.
     - low
     - Not built.

7. Review of the class-AB sink drive
====================================

The output stage's sink, class A in the first circuit, was given a drive
from the source gate through a capacitor, so that a falling output is
pulled down as hard as a rising one is pushed. The plan of that change
(with a sink gate refreshed to vbn by a switch in reset and a MOS
pseudo-resistor for its DC level) was given to a third reviewer with the
specification and the plan. Its findings and the response to each are
below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Response
     - Test or run
   * - A1
     - The pseudo-resistor cannot hold the sink gate against the sink's own
       gate leakage. In the AC benches, whose hold copy has the switch off,
       the gate sat 69 to 225 mV below vbn and the sink was nearly off, so
       the phase margins of the proposal were read on a starved stage.
     - high
     - Confirmed (the sink gate read 0.16 V against 0.37 V in the loop
       bench). The switch and the pseudo-resistor were replaced by a keeper,
       a 0.15 um by 2 um NMOS with its gate at vdd (about 0.1 Mohm), which
       holds the gate within 0.4 mV of vbn at every corner. The sink carries
       105, 114 and 126 uA at slow_cold, typical and fast_hot.
     - Rows pm_hold, pm_reset, pm_cm and pm_reset_cm on the extracted core;
       row headroom.
   * - A2
     - The refresh switch's resistance puts a pole inside the reset loop's
       band, and through it op's CM reaches vbn.
     - medium
     - The switch is gone. The keeper's corner lies near 2 MHz, under every
       crossing.
     - Rows pm_reset and pm_reset_cm.
   * - A3
     - The refresh switch's noise, stored on Cf through the sink, is about
       0.4e3 uV2 at slow, 85 C.
     - low
     - The switch is gone. The keeper's noise on the sink gate lies below
       2 MHz, where the loop gain is large, and the noise bench counts it.
     - Row noise.

The reviewer also found the charge injection of the refresh switch under
1 mV, and the droop of the floating gate in a frozen hold harmless. Both
points no longer apply to the keeper.

8. Review of the built brief
============================

The whole built circuit was read again as netlists and waveforms: a
clean-clone sign-off run, the padread bench at the three corners, the
startup deck with 24, 40 and 80 holds, long startup runs with the summing
nodes saved, the tone deck at fast_hot with current probes on every
summing-node switch and single-cause copies, and the noise deck at
slow_cold, 85 C with every device's contribution grouped. The findings, the
fix built for each and the test that covers it are given in the table
below. R24, R26 and R28 belong to the noise and CM-injection revision and
to the redrawn core, which are not built yet, and name those as their test.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R21
     - The pad read 0.49, 24.9 and -1.34 mV at typical, slow_cold and
       fast_hot against a running offset under 0.01 mV, while the bench
       compared the pad with the outputs at its own strobes and passed.
       outp and outn were read in two freezes at different output CM, and
       en rose while the synchroniser still let the S/H run.
     - high
     - The controller asserts hold one state before en, lets the pad settle
       on outp for one state, then reads outp, outn and outp again in one
       freeze. The tester takes the mean of the outp reads less the outn
       read. The bench judges that reading against the running input-short
       offset held by the ADC sampler.
     - Row pad_reading at every corner; measurement tests with a known CM
       step between the reads; make padread-mismatch (10 samples at
       slow_cold, datasheet section 8).
   * - R22
     - The start-up count moved with the record (10, 11 and 10 cycles with
       24, 40 and 80 holds at typical), and V2 was 388 mV at cycle 10 at
       slow_cold.
     - high
     - Each hold is compared with the hold at the same place of the 64-hold
       pattern in the last 64 holds of an 81-hold record, and the final level
       is their mean. A pull-up into V2 turns on below 85 % of its level
       and off above 96 %, from a replica of the V2 leg at 1/40. V2 is
       printed at cycles 3 and 10.
     - Rows startup and startup_level at every corner; measurement tests on
       80 to 128 holds, shifted windows and rippled cases.
   * - R23
     - When ph1 rose, S4 joined C2's bottom plate at V2 to an output still
       at its held value, and the low half's summing node fell to -174 mV
       for about 10 ns. S6, S8 and S10 then stored a cubic of the last
       sample in the reset level (THD -61.9 dBc at fast_hot).
     - high
     - A pre-reset shorts the outputs, and inside the core the Miller nodes
       op and on, from the end of hold until a few nanoseconds into ph1, so
       S4 meets an output that already sits at the output CM and Cc holds no
       differential charge to push the outputs apart again. Charge dummies
       on gp and gn take back the charge of S6 and S8 at turn-off.
     - Rows sumnode_reset and sumnode_hold at every corner, with the
       planted fault pre_reset_stuck_low; row thd at every corner.
   * - R24
     - The noise estimate is bound by the architecture (PMOS injector
       mirror, Rz, hold switches), not by pair gm.
     - high
     - Not built in this revision.
     - Row noise, still pending.
   * - R25
     - The output sink M8 is in triode at the low hold extreme at
       fast_hot, and the headroom row checked zero differential only.
     - medium
     - The headroom bench now checks every device with both outputs at
       their hold extremes and the corner's own hold CM. No sizing of the
       sink reaches 25 mV at fast_hot (Bhasel design failures, section
       1.30), because no kit NMOS at its current has a VDSAT below 0.133 V
       at 85 C; the row waits on the spread of the hold CM.
     - Row headroom over the swing, pending at fast_hot.
   * - R26
     - The replica is a separate block beside the input pair, and tail and
       vcmfb are long unshielded rails.
     - medium
     - Not built in this revision.
     - The redrawn core, not built.
   * - R27
     - The CMFB switches are transmission gates at 0.55 to 0.85 V, and S4
       sees about 0.45 V at slow_cold.
     - medium
     - The transmission gates stay. NMOS-only switches clipped vcmfb near
       0.75 V and latched the CM loop at a rail (Bhasel design failures,
       section 1.3), and a PMOS alone has no overdrive at the 0.55 V tail at
       slow_cold. The deviation is stated in the datasheet.
     - Rows startup and headroom at every corner.
   * - R28
     - The hold CM spans +52 to -46 mV over the corners, and a mismatch run
       at fast_hot reached -65 mV.
     - medium
     - Not built in this revision (fold replica for the injection).
     - cm_spread, still pending.
   * - R29
     - The settling figure was mostly the droop of the frozen long hold.
     - low
     - The error is read against the end of the fourth ordinary hold of the
       same full-scale input, and the droop of the frozen hold is printed
       apart (datasheet, section 5).
     - Row settling; tests with 4, 5 and 9 ordinary holds.
   * - R30
     - The mux's lv transmission gates sit on the analog pad of a 3.3 V IO
       cell.
     - low
     - The pin table limits the pad to 0 V to vdd.
     - Datasheet pin table.

The review of the second revision of the plan added five findings. The
table below gives them with their state in this revision.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R31
     - A larger C2 and a pre-reset to V2 slow V2 at start-up; NMOS
       injectors give little pull-up from a start at vss.
     - high
     - The pre-reset is differential (outp to outn and op to on), so it
       never loads V2. The larger C2 and the NMOS injectors are not built.
     - Rows startup and startup_level.
   * - R32
     - The first-stage noise targets cost reset slew and power.
     - high
     - Not built in this revision.
     - Row noise, pending.
   * - R33
     - A smaller Rz cannot take its noise term below about 2e3 uV2.
     - high
     - Not built in this revision.
     - Row noise, pending.
   * - R34
     - The pre-reset's time comes out of a phase, it must not overlap the
       ADC sampler's closing, and a one-shot keyed on clk would fire in a
       frozen hold.
     - medium
     - pr is made from the gated phases (ph2 sensed low, and ph1 not yet
       5 ns old), so it cannot fire while ph2 is held. It overlaps the first
       nanoseconds of ph1 instead of lengthening the gap, so no phase is
       shortened. The timing table is in the datasheet.
     - Rows thd and settling (read on the ADC capacitor); padread in the
       frozen hold.
   * - R35
     - A single 0.1 V limit cannot hold at the start of hold.
     - medium
     - One row for each phase change, each limit derived from the charge
       of the off switches on that node at fast_hot (written beside the rows
       in the sign-off configuration). S7 closes in two steps, a narrow
       device first, so the input plates move at a pace that the opamp
       follows.
     - Rows sumnode_reset and sumnode_hold at every corner.
   * - R36
     - Every hold carried a 30 ns tail from the sink-gate keepers, 1.75 mV
       at 40 ns at typical.
     - high
     - Sink gates set to vbn during pr, keepers 6 um long.
     - Row settling, read against a long hold, every corner.
   * - R37
     - The datasheet gave the pins' excursion as input CM, no earliest ADC
       sampler closing, and the hold-CM mismatch miss at fast_hot only.
     - medium
     - Pin table, section 3 and section 8 corrected.
     - None, documents only.
   * - R38
     - A 1 ns input edge in reset pulled a C1 plate below ground past
       the off S6 (2.05 mV).
     - high
     - S6 split, middle node grounded in reset (review findings in the
       failures list, section 1.33).
     - Rows settling_fast_edge, sumnode_reset.

9. Review of the third revision
===============================

The changes of this revision (reading sequence, pre-reset, paced input
plate short, summing-node rows, V2 boost, output sink, settling reference)
were written as a plan and given to a reviewer with no part in them,
together with the specification, the plan of record and the earlier
review. It worked the cases by hand and with four small runs of its own
(three used), and its findings and the response to each are below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Response
     - Test or run
   * - N1
     - A pre-reset held only in the gap between ph2 and ph1 does not stay.
       The opamp runs open loop there, and 1 ns after the short opened the
       outputs were back at 94 % of the held differential (fast_hot, run of
       its own), so S4 still met the held sample.
     - high
     - Confirmed on copies of the sumnode bench: with the outputs alone
       shorted, Cc pushed them apart again when the short opened (Bhasel
       design failures, section 1.28). pr now overlaps the first 4 to 7 ns
       of ph1, after S4 and S5 have closed, and a PMOS inside the core
       shorts op to on with it, so no phase is shortened. Both switches are
       stated in the datasheet as deviations from the switch rule.
     - Row sumnode_reset at every corner; planted fault pre_reset_stuck;
       row thd at fast_hot.
   * - N2
     - Both summing nodes dip together at the ph1 edge, a common-mode dip
       that causes no distortion, so a row on the lowest voltage fails a
       working circuit and separates the planted fault only by degree.
     - medium
     - The common-mode dip was mostly the channel charge of S6 and S8,
       which the charge dummies now take back. The rows stay on the lowest
       voltage, each limit derived from the charge of that node's off
       switches at fast_hot over the 10 ns of a full-scale slew, as written
       beside them. With pr never asserted the reset row reads -125 mV at
       typical against -100. A row on the difference between the halves was
       not built.
     - Rows sumnode_reset and sumnode_hold; planted fault pre_reset_stuck.
   * - N3
     - A 1 to 2 kohm S7 and a wider output sink add 1.0e3 to 2.4e3 uV2 of
       hold noise to a budget with 1.0e3 of margin.
     - high
     - S7 closes in two steps, the narrow one first and the full-width one
       4 to 5 ns after ph2 rises, so for most of the hold S7 is as wide as
       before. The output sink was not widened (N4). The noise estimate of
       this revision reads 201 uV at slow_cold, 85 C, as before (noise
       bench, signoff sim, extracted core), and the row stays unmet.
     - Row noise, pending.
   * - N4
     - Widening the output sink cannot give 25 mV of margin at the low
       hold extreme at fast_hot.
     - medium
     - Confirmed. A sink of 18 fingers at its own gate level reached +13 mV
       and cost a start-up cycle; at 20 fingers it needs about 10 uA over the
       power budget. The sink stays as built and the row is pending until
       the hold CM at fast_hot is within about 20 mV of design.
     - Row headroom over the swing, pending.
   * - N5
     - Equal dwells in two freezes hold only for a tck locked to the S/H
       clock; a 330 ns tck can differ by 90 ns of dwell, or 1.1 to 1.7 mV.
     - medium
     - outp, outn and outp are now read in one freeze at equal spacing and
       the tester takes the mean of the outp reads less the outn read, so
       the dwell no longer enters. The datasheet gives a 400 ns tck; only
       that period, with tck edges 25 ns after a falling clk edge, was
       simulated.
     - Row pad_reading at every corner.
   * - N6
     - V2 cannot be valid within three cycles at slow_cold with a boost
       that stops short of its level, because the V2 leg follows vbp.
     - medium
     - Confirmed. With the boost V2 reads 350 mV at cycle 3 and 386 mV at
       cycle 10 at slow_cold (202 and 379 mV before). The start-up count is
       10, 8 and 9 at slow_cold, typical and fast_hot against a limit of
       10; the aim of 8 is not met at slow_cold and fast_hot, where the CM
       loop's own recovery now sets the count (Bhasel design failures,
       section 1.29).
     - Rows startup and startup_level at every corner, V2 printed at
       cycles 3 and 10.
   * - N7
     - A settling reference from holds of a steady input mixes in the reset
       memory of the previous sample, and the end of an ordinary hold hides
       slow tails.
     - medium
     - The reference is the fourth ordinary hold after a step from the
       other full scale, so both holds carry the same memory, and the droop
       of the frozen hold is printed apart. On the circuit without the
       pre-reset this reading gave 1.35 mV at fast_hot, because the reset
       level kept 0.7 to 0.9 mV of the previous sample; the figures of this
       revision are in the characteristics.
     - Row settling at every corner; tests with a known tail and more
       ordinary holds.

10. Review of the sink-gate restore
===================================

The plan to set each sink gate back to vbn in every reset, through an NMOS
switch on ph1, and to lengthen its keeper to 10 um was given to a reviewer
with no part in it, together with the specification, the plan of record
and the hand runs behind it. The reviewer made three whole-circuit runs of
the settle deck and two of the loop deck with the change. Its findings and
the response to each are in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Response
     - Test or run
   * - G1
     - A switch on ph1 pins the sink gates through the whole reset, so the
       output stage is class A there. The reset margins at fast_hot fell
       from 88.0 to 74.9 degrees (differential) and from 58.6 to 49.8
       degrees (CM), and the reset at fast_hot overshot by 7.7 mV against
       2.35 mV.
     - medium
     - Confirmed. The switch is driven by pr, which is high only from the
       end of hold until about 5 ns into reset, while op and on are shorted,
       so it is open in the rest of reset and in the static benches. The
       keeper was shortened to 6 um, because the 10 um keeper alone took
       pm_reset_cm at fast_hot to 51.8 degrees (Bhasel design failures,
       section 1.32).
     - Rows pm_reset and pm_reset_cm at every corner; row settling.
   * - G2
     - A 0.5 um switch leaves the sink gate about 3 mV from vbn at the end
       of reset at slow_cold, about a tenth of its offset after a
       full-scale hold.
     - low
     - The switch is 4 um wide, so it settles the gate within pr at
       slow_cold. A run with 8 um gave the same settling error.
     - Row settling at slow_cold.

The reviewer found no fault in the settling of either step sign, the hold
margins, the hold CM, start-up from vdd in its deck, the switch's charge
injection (about 0.2 mV on the sink gate) or the disturbance of vbn. It did
not check the noise, THD, offset, the pad reading, start-up from vss, the
crossings or the layout. Those are judged by the sign-off run.
