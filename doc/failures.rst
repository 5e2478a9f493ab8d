======================
Bhasel design failures
======================

Each design failure met while building the first circuit is listed below
with its cause and its fix. Figures come from schematic runs, and each entry
names the bench that showed it.

1. Circuit
==========

1.1 Tail current source short of current
----------------------------------------

The first tail was one 117 um wide PMOS finger and gave 8 uA instead of
300 uA in the ota DC deck. A single finger of that width is outside the
model's fitted range. The tail and the loads are now drawn as fingers of
the same 9.5 um unit that the PMOS reference stack uses.

1.2 CM loop latched after a start from the rails
------------------------------------------------

The first injectors were NMOS followers from the supply onto the fold
nodes. Started with both outputs at vdd, the CM loop drove them into the
fold nodes without bound and the outputs stayed near 1.19 V (startup
bench, hand run). The injector is now a differential pair with a fixed
tail, whose current reaches the fold nodes through a PMOS mirror. The CM
current can never exceed twice its nominal value, and the mirror output
keeps the fold nodes at high impedance.

1.3 NMOS-only CMFB switches clipped the loop
--------------------------------------------

With NMOS switches alone, vcmfb could not rise above about 0.75 V and the
tail sampling side clipped near 0.9 V. The output CM stayed at 1.15 V for
about 90 holds in the tone bench. Every CMFB switch is now a transmission
gate, and the tail-side NMOS are long so their threshold stays near 0.25 V.

1.4 Injector reference gate left floating
-----------------------------------------

The ota had no vcmb port, so the reference side of the injector pair
floated and the operating point depended on the solver's start. The port
was added and core passes the bias cell's vcmb to it.

1.5 Mirror ratios moved over the corners
----------------------------------------

Single long reference devices at a different L from the mirrors they fed
gave sink-to-tail ratios from 0.77 to 1.20 of nominal between slow_cold and
fast_hot (ota DC deck at each corner). The fold nodes then needed more
correction than the injectors hold. Both references are now series stacks
of the same unit devices that form the sinks and the tail, so each branch
is a fixed multiple of iref.

1.6 Injector reference imbalance
--------------------------------

The reference side of the injector pair had its drain on vdd while the
working side sat a diode drop lower, and drain-induced barrier lowering put
40 % more current through the reference side. A dummy PMOS diode now gives
both drains the same voltage.

1.7 Fold node too high at fast_hot
----------------------------------

A single long diode set the cascode gate, which put the fold node at 0.48 V
at fast_hot and left the input pair too little drain voltage. The cascode bias is
now a replica of a sink unit under a cascode unit, which holds the fold
node at 0.30, 0.34 and 0.25 V at typical, slow_cold and fast_hot.

1.8 First settling figure too large
-----------------------------------

The first whole-circuit settle run gave 2.95 mV error after the positive
step and 1.25 mV after the negative one at typical, against 1 mV. The
falling output slewed on the 55 uA cascode branch into 5 pF. The branch
was raised to 70 uA and Cc lowered to 4 pF, and the loop bench still shows
80 degrees of phase margin in hold. The settle bench now gives 0.20 mV at
typical and 0.67 mV at fast_hot in the whole sign-off run.

1.9 Output CM off at fast_hot
-----------------------------

The first whole sign-off run gave a hold output CM 147 mV low at fast_hot
(cm bench), and the low output then clipped near 40 mV, which put the
settling error at 5.6 mV. At that corner the PMOS currents rise about 5 %
against the NMOS sinks, because the tail and the loads see more
source-drain voltage while the sinks see less drain voltage than their
references. The fold nodes then needed 23 uA less injection per side,
which the 0.7 mS injector reached only with the virtual ground 50 to
140 mV low. The injector now runs at twice the current (61 uA nominal,
122 uA at most, 1.4 mS) from one sink unit, and the sinks gained a unit.
A hand run of the cm deck at fast_hot then gave -25 to -37 mV.

1.10 CM latch at slow_cold
--------------------------

In the same run the startup bench ended with the output CM near 0.94 V at
slow_cold from both rails. With the outputs high, the virtual ground in
reset sits above the pair's input range, the pair is cut off, and the
bounded injector cannot replace its current in the fold nodes. An input
CM clamp (two PMOS from the tail into the fold nodes, gates at V2) now
carries the tail into the fold nodes whenever both gates rise above V2.
In a hand run of the startup deck at slow_cold the CM then came down to
0.45 V, though only after about 17 holds.

1.11 Slow bias start
--------------------

At power-up vbp took about 400 ns to settle, because the 10 uA copy stack
charges some 7 pF of PMOS gates, and V2 and the output CM followed it. A
start-up kick (a small sense device, a weak pull-down and an inverter
driving a pull-down on vbp) now brings vbp within about 120 mV of its level
in 60 ns at slow_cold (hand run). The start at slow_cold remains slow, and
the startup row stays pending.

1.12 Transmission-gate S4 tried for the start
---------------------------------------------

At slow_cold the NMOS S4 is off for outputs above about 0.55 V, so after a
start with the outputs high the reset loop stays open until they come
down. A PMOS half on S4, with a clamp four times wider, was tried in a
hand run of the startup deck at slow_cold. The reset loop then held the
virtual ground near 0.52 V, the clamp lifted the tail to 0.93 V, the tail
source ran out of drain voltage, and the output CM stayed at 1.04 V for
1.2 us. A second try put the clamp gates at half of V2, from a tap on the
V2 resistor, with the same PMOS half on S4. The tail then sat at 0.88 V in
reset, and the output CM fell only about 13 mV each cycle, from 1.07 V to
0.92 V in 1.1 us. Both tries were taken back. A start-up aid that holds the
outputs low until the bias has settled is the next step.

1.13 Power over the limit
-------------------------

The larger injector raised the typical power to 1.217 mW against 1.2 mW
(tone bench, signoff sim). The vbnc and vcmb legs now run at 12.5 uA
instead of 25 uA, as two tail units in series into devices of half the
width, which keeps every level at its former current density.

1.14 Noise estimate above the limit
-----------------------------------

The noise bench gives 281 uV at slow, 85 C, against 150 uV. The sampled
kT/C of C1, Cf and C2 is 71 uV as budgeted. The opamp terms are larger
than the budget. About half of the hold-phase output noise lies above
300 MHz, from the channel resistance of S6, S7 and S8 and from the output
device, seen on the 0.5 pF ADC load once the loop gain is gone. The bench
also integrates the reset-phase output noise to 10 GHz, though Cf samples
it through S3, whose 1 kohm with Cf limits that band to about 40 MHz. The
attempts so far are listed in the table below.

========================================  ==========  ==========================
Attempt                                   Noise (uV)  Run
========================================  ==========  ==========================
First sizing                              292         noise bench, hand run
Second sizing                             276         noise bench, signoff sim
Second sizing, 1 pF more on each output   222         noise deck, hand run
Second sizing, 2 pF more on each output   204         noise deck, hand run
Injector at twice the current             281         whole sign-off run
========================================  ==========  ==========================

Extra output load was not kept, because it did not reach the limit and it
costs settling time at slow_cold. The next step is to read the reset term
across Cf rather than at the output, and to budget the hold switches.

The noise bench now reads the hold noise on the ADC capacitors, the reset
noise across Cf, each kT/C once from the drawn capacitors, and the flicker
noise stored in reset added linearly. It gives 197 uV on the schematic and
205 uV on the extracted core (signoff sim at slow_cold, 85 C). The three
attempts below were made on copies of the circuit at that estimate, with the
phase margins at typical. None changes a bias current, so the power stays
where it was.

==========================================  ==========  ===========================
Attempt                                     Noise (uV)  pm hold/reset/CM/reset CM
==========================================  ==========  ===========================
Corrected estimate, schematic               196.9       80.9 / 79.0 / 64.2 / 52.4
Cc 4 to 6 pF                                185.4       87.8 / 83.8 / 72.4 / 62.6
S5 1 to 3 um                                193.8       80.9 / 80.3 / 64.2 / 52.6
Cc 6 pF, S5 3 um, Rz 5.4 to 3.6 um long     190.3       75.8 / 65.2 / 67.9 / 58.1
==========================================  ==========  ===========================

Cc at 6 pF drops the hold crossing from 35 to 25 MHz, which the settling
row cannot afford at slow_cold, so none was kept. The hold term below
50 MHz is led by the pair, the sinks, the loads and Rz, and the reset term
by S3 and S5. Reaching 150 uV needs a larger pair gm against the sinks,
loads and injector mirror, which needs current that the power row does not
leave (section 5 of the design review, N6). The row stays open with its
best figure.

1.15 Injector pair in triode at slow_cold
-----------------------------------------

With vcmb made of two stacked diodes (0.81 V at slow_cold), the injector
tail sat at 0.44 V and the injector pair had 38 mV of drain voltage, 88 mV
short of saturation (headroom bench, hand run). It then topped out near
85 uA a side, and from either rail the output CM stayed between 0.5 and
0.9 V for 2 us. vcmb now comes from a diode at the injector's own density
over a triode device whose gate is vcmb. The injector tail rests at 0.26,
0.27 and 0.31 V at slow_cold, typical and fast_hot, and the smallest
margin of the injector and its tail is 98 mV (headroom bench).

1.16 Cascode-level leg in triode at slow_cold
---------------------------------------------

The PMOS stack feeding vbnc had 215 mV across it at slow_cold and sat 18 mV
inside triode. The fold cascodes and their bias diode are now twice as
wide, which lowers vbnc by about 40 mV and leaves the stack 39 mV of margin,
the smallest of any device (headroom row, signoff sim at slow_cold).

1.17 Hold CM creeping at slow_cold
----------------------------------

Once the trap of section 1.15 was gone, the hold CM at slow_cold still
crept by 2 to 3 mV a cycle for ten cycles (startup deck, hand run). The
CMFB transmission gates at the 0.6 V tail and vcmb levels are weak in both
halves at 1.08 V. They are now four times wider.

1.18 Hold CM spread over the corners
------------------------------------

The injection that the fold needs is 70, 66.5 and 62 uA a side at
slow_cold, typical and fast_hot (headroom bench), because the NMOS sinks
lose ground against the PMOS tail from slow to fast. The injector gives a
fixed share of its own tail at zero CM error, so the virtual ground moves to
make up the difference. With the injector mirror at 1:3.5 the settled hold
CM reads +33, +5 and -42 mV (startup deck, hand runs), centred but 75 mV
wide. A fold replica that sets the injector tail would track the need and
was not built in this revision.

1.19 Start-up attempts
----------------------

The table below gives the startup count as the number of cycles until
every later hold CM lies within 10 mV of the mean of the last eight of 20
holds, from vdd and from vss, and the final CM error, from hand runs of the
startup deck on the schematic with the 0.5 pF bare load. The limit is
10 cycles.

=================================================  ============  ============  ============
Attempt                                            slow_cold     typical       fast_hot
=================================================  ============  ============  ============
First circuit                                      20, +498 mV   18, +12 mV    8, -28 mV
Injector headroom (section 1.15)                   13, +57 mV    10, +17 mV    8, -28 mV
Mirror 1:3.5, wider CMFB gates, kick nearer vbp    10, +33 mV    10, +5 mV     7, -42 mV
V2 at 100 uA into 4 kohm                           8, +36 mV     9, +6 mV      9, -41 mV
Clamp four times wider                             9, +36 mV     9, +7 mV      9, -40 mV
Clamp gates at 3/8 of V2 from a resistor tap       9, +36 mV     8, +5 mV      8, -41 mV
Bias decoupling 0.25 pF (kept)                     10, +32 mV    10, +5 mV     8, -42 mV
V2 at 100 uA, output stage at 2.5 sink units       21, +271 mV   21, -79 mV    13, -82 mV
V2 power-up boost, 100 uA into 4 kohm for 250 ns   12, +29 mV    10, +1 mV     10, -50 mV
=================================================  ============  ============  ============

The 100 uA V2 leg helped by one or two cycles but costs 60 uW, and the
typical power was 1.187 mW against 1.2 mW (tone bench, hand run). Paying
for it with a smaller output stage cost 12 degrees of phase margin in hold
and moved the hold CM by 80 mV, so both were taken back. The clamp changes
did not move the count, because the first five cycles are set by the bias
(iref settles in about 150 ns, vbp in about 350 ns at slow_cold) and the
later ones by V2, whose 8 kohm sees about 26 pF once both C2 are charged
every hold. The boost brought the fall forward by two cycles, but the CM
then undershot by up to 280 mV while the CMFB capacitors were still far
from their charge, and it was dropped.

1.20 Reset CM loop at fast_hot on the extracted core
----------------------------------------------------

With the core extracted, the reset-phase CM loop read 43.5 degrees at
fast_hot against 45 (loop bench, signoff sim), 4 to 5 degrees below the
schematic. A 0.5 pF capacitor from vcmfb to vdd lowers the CM loop gain and
brings it to 45.8 degrees. Its bottom plate is on vdd, because a plate on
vss left a Metal5 notch of 0.41 um in the drawn core.
The capacitor was removed again once the class-AB sink of section 1.23
gave the CM loops more margin (section 1.24).

1.21 First stage at fast_hot with the virtual ground 75 mV low
--------------------------------------------------------------

With the virtual-ground CM forced to -75 mV at fast_hot, the pair keeps
4 mV above VDSAT against the 50 mV that the first-stage case asks for
(headroom bench). Narrowing the pair raises the tail: 120 um gives 14 mV
and 100 um gives 19 mV, at the cost of pair gm, which the noise row
cannot spare. A longer pair (0.4 and 0.5 um) gives 10 and 14 mV. The case
stays open as the row headroom_vg75.



1.22 Reset level remembering the last sample
--------------------------------------------

With the ADC sampler on the outputs, the reset level at ph1e carried about
16 % of the previous hold (reset residue 64 mV, settle bench at typical,
schematic). The sampler's track signal was the clock inverted, so it closed
at the clk falling edge, about a nanosecond before ph1e opened S2 and S3,
and its capacitor, still holding the last sample, kicked the level that Cf
stores. The track signal is now ph2 ANDed with the inverted clock, and the
residue reads 0.017 mV (settle bench, typical, extracted core).

1.23 Hold CM moving with the sample
-----------------------------------

With the ADC load and the extracted core, the hold CM follows the size of
the held sample: from -14 mV at a 0.39 V sample to +23 mV at a 0.09 V one
(cm bench at typical, read on the outputs before the sampler opens). The
startup count then never settles within its 10 mV band over a record that
sweeps the envelope of the 31/64 tone, and reads 25 cycles at typical. The
falling output slews on the class-A sink of the output stage while the
rising one is pushed by the PMOS, so every hold starts with a CM step that
the CM loop has only part of the hold to remove. The attempts are in the
table below, each a schematic run of the cm bench at typical, with the
spread of the hold CM over the envelope.

=================================================  ==========  ===================================
Attempt                                            CM spread   Outcome
=================================================  ==========  ===================================
As built, extracted core                           37 mV       kept
As built, schematic                                27 mV       reference
Without the 0.5 pF on vcmfb                        21 mV       pm_reset_cm 43.5 deg at fast_hot
Output sink at four units instead of three         13 mV       89 uW over the power row
Sink gate driven from the source gate by 0.5 pF    11 mV       hold loop unstable (-83 deg)
=================================================  ==========  ===================================

The first class-AB drive (a 0.5 pF capacitor from each output stage's PMOS
gate to its sink gate, the sink gate restored to vbn by a switch in reset)
read as unstable in hold, because the AC bench holds the switch open and
the sink gate then found its DC level from leakage, 0.16 V against 0.37 V,
with the sink nearly off. A long NMOS keeper (0.15 um by 2 um, gate at vdd)
now holds each sink gate at vbn at DC and below about 2 MHz, in place of
the switch. With it the hold CM spread is 7 mV once settled (cm bench,
typical, schematic), and the loop margins grow (section 1.24).

1.24 Start-up with the class-AB sink
------------------------------------

With the class-AB sink the outputs come down in two or three cycles, but
the CM then undershot by about 300 mV and recovered by 0.6 a cycle, the
charge-sharing ratio of the CMFB with the 0.5 pF capacitor on vcmfb. That
capacitor was removed, since the reset CM loop now has 57 degrees at
fast_hot without it, and Cs was doubled to 2 pF, so each cycle leaves a
third of the error. The startup bench then gives 10, 9 and 9 cycles at
typical, slow_cold and fast_hot on the extracted core (signoff sim), within
the limit of 10.

1.25 Second harmonic from the input-short switch
------------------------------------------------

At typical the transistor THD was -81.0 dBc, about 10 dB above the error
model, and almost all of it was the second harmonic (bin 2 of the record,
-81 dBc). It stayed within 1 dB at reltol 2e-4, and the schematic core gave
the same, so it came from the circuit. The cause was S1s, the 180 um
input-short switch from inp to an, which sits on the n half alone. Off, it
still hangs its junction and overlap capacitance on inp and on an, so the
two halves saw unequal nonlinear loads. An off dummy of the same size from
ap to inn makes both halves equal. A hand run of the tone bench at typical
with the dummy gave -93.4 dBc of second harmonic and -87.1 dBc of THD (0.8
Vpp, 31/64 fs, extracted core).

1.26 Model THD against the transistors at typical
-------------------------------------------------

The goal holds the model's THD within 3 dB of the transistor THD at
typical. Before any term was fitted, the transistor THD was taken apart
bin by bin. Three attempts are recorded.

1. The model as first built gave -91.5 dBc against -81.0 dBc from the
   last sign-off run of the earlier circuit, 10.5 dB apart. The
   transistor THD was the second harmonic of the short switch's
   asymmetry, which no model term holds, and was fixed in the circuit
   (section 1.25).
2. With the dummy in place, two whole sign-off runs of the same revision
   gave 4.37 and 4.20 dB (model -91.4 dBc, transistors -87.0 and
   -87.2 dBc, with the second and third harmonics at -91.4 and -91.4 dBc in
   the first and -98.6 and -91.0 dBc in the second; section 2.11). In a hand
   run of the tone bench the third harmonic was -90.8 dBc against the
   model's -91.6 dBc from the switch term, and the other harmonic bins held
   -93 to -100 dBc, the floor of the simulator at reltol 1e-3 (the bins
   between the harmonics lie at -97 to -104 dBc).
3. A hand run of the same tone bench at reltol 2e-4 brought the floor down
   to about -110 dBc and gave -98.9 dBc of THD, with -105.3 dBc of third
   harmonic. The model is then 7.4 dB above the transistors. At slow_cold,
   where S1 reaches 37 ohm at 0.45 V, the switch term gives -79.4 dBc
   against -80.2 dBc from the transistors, but at typical the first-order
   tracking term overstates the third harmonic of S1 by about 13 dB. The
   sign-off tone bench stays at reltol 1e-3, because at 2e-4 a tone run
   took between two and three times as long.

After the third attempt the sampling network was run alone, to find why:
the switches and clkgen cells at typical, the virtual ground held at 0 V
and the outputs and V2 at 0.40 V, the 0.8 Vpp tone at 31/64 fs through
50 ohm, reltol 1e-5, with the 64 samples read across C1 0.5 ns after each
ph1e falling edge (hand runs, schematic; four runs of 16 samples each, the
tone's phase advanced by 16 samples from one to the next).

=====================================  ===============  ======================
Sampling network at typical            third harmonic   phase against the
                                       (dBc)            model's switch term
=====================================  ===============  ======================
as drawn                               -112.5           +29 deg
S1 as a linear 4.18 ohm resistor       -92.0            +170 deg
the same, without S1s and S1d          -91.6            +161 deg
S1 linear and S2 an ideal switch       -106.0           -
model, switch term alone               -91.7            0
=====================================  ===============  ======================

The model's switch term is right in size: the rest of the network, with
S1 made linear, holds a third harmonic of the same size at nearly the
opposite phase, and the two cancel to -112.5 dBc in the circuit as drawn.
With S2 also made an ideal 600 ohm switch, the third harmonic fell to
-106.0 dBc, near that run's own floor (its other harmonic bins lie at -108
to -120 dBc). The opposing term is therefore S2's: the 1 um bottom-plate
switch carries the tracking current through about 600 ohm and sets the
sampling instant, and both its drop and its turn-off follow the input's
slope. The model has no term for it, so it overstates the third
harmonic at typical and at slow_cold (-79.3 dBc against -87.8 and
-86.6 dBc in the two sign-off runs). A term for S2 is left for the model's next revision, and
the switch term is not scaled to the transistor figure. The goal stays
open in signoff/pending with the figure of the sign-off run.

1.27 THD at fast_hot
--------------------

Both sign-off runs give -61.9 dBc of THD at fast_hot (third harmonic
-62.2 dBc, fifth -73.5 and -74.0 dBc) against the limit of -60, while the model gives
-94.0 dBc. The held values lie on a smooth S curve, 350 to 390 uV inside
the straight line at either end of the 0.8 V swing. What was run at
fast_hot, on the extracted core (hand runs of the tone deck unless said):

- The opamp's own static transfer, from the model bench's DC sweep, bends
  by no more than 11 uV over the same swing, so the loss is not its static
  gain.
- S2, S3 and S5 made ideal switches: -61.2 dBc. Their subthreshold current
  from the virtual ground, which dips to -0.18 V at the start of hold, is
  not the cause.
- The sampling network alone (as in section 1.26, at fast_hot) gives
  -75.1 dBc of third harmonic, in phase with the cube of the signal rather
  than with its slope, and -112.0 dBc without S1s and S1d, the two 180 um
  off switches between the halves; a term that follows the level and not
  the slope, at 85 C alone, points to their leakage.
- The whole circuit without S1s and S1d: -63.8 dBc.

So the sampling network adds about 2 dB, and the larger part arises in
hold, in a way that the static sweep does not see. It is not yet found. The
thd row is met with 1.9 dB to spare, and the model, which has no term for
it, is 32 dB below the transistors at this corner.

1.28 Reset kick at the ph2 to ph1 change
----------------------------------------

THD at fast_hot was -61.9 dBc, a memory of the last sample stored in the
reset level (section 1.27 and the design review, R23). A bench of the
summing nodes (sumnode, whole circuit, extracted core) gave the lowest
voltage of gp and gn after each phase change, and the attempts below were
run on copies of it at typical and fast_hot. The four attempts after the
first drove the new switches from bench sources, and the op to on switch
was drawn into the core's layout for them, since the core is simulated as
extracted and a device added to its netlist alone never reaches the run.

======================================================  ===============  ===============
Attempt                                                 Reset change     Hold change
                                                        typ / ff (mV)    typ / ff (mV)
======================================================  ===============  ===============
As built                                                -138 / -178      -178 / -175
Outputs shorted from ph2 low to 5 ns into ph1           -102 / -139      -178 / -175
Same, and shorted dummies on gp and gn on ph2b          -45 / -96        -192 / -192
Same, and op shorted to on inside the core              -38 / -77        -192 / -192
Same, and S7 in two steps, full width 8 ns late         -34 / -71        -89 / -119
Built: pr and ph2d from clkgen                          -49 / -85        -121 / -184
Built, and half-width dummies on the C1 input plates    -49 / -102       -69 / -110
Built, dummy gates from ph2 sensed at the switches      -55 / -87        -119 / -130
======================================================  ===============  ===============

With the outputs alone shorted, Cc kept the held differential charge, and
the outputs sprang back apart when the short opened, so the low half's
summing node fell to -95 mV at fast_hot 6 ns into ph1. Shorting op to on
with them removed that. The ph2 falling edge itself took both summing nodes
to about -96 mV at typical, the channel charge of S6 and S8 on a floating
node, which the dummies take back. Their gate is now ph2 inverted at the
switch gates, because ph2b leads ph2 by a stage and its dummies released
their own charge into gp and gn before S6 and S8 had closed. At the ph1
to ph2 change the input switch S1 releases its charge onto the floating
input plate and takes the bottom plate to -0.38 V at fast_hot for about
0.7 ns. Dummies for S1 removed that and the hold-change dip, but THD at
fast_hot fell from -70.5 to -68.3 dBc and the power rose by 5 uW, so they
were not kept. THD at fast_hot with the built circuit is -70.5 dBc and at
typical -98.5 dBc (tone bench, extracted core, before the dummy gate
change for the typical figure).

1.29 V2 and the start-up count
------------------------------

Counted against the settled envelope of 96 holds, start-up took 10, 10 and
9 cycles at typical, slow_cold and fast_hot, and V2 at slow_cold was
202 mV at cycle 3 and 379 mV at cycle 10. Both C2 join V2 only in ph2, and
the 50 uA leg alone charged them in about 20 cycles. A pull-up into V2 now
turns on below 85 % of its level and off above 96 %, with its thresholds
from a replica of the V2 leg at 1/40. The attempts, each a hand run of the
startup deck at slow_cold unless said, are listed below.

============================================================  ==========================
Attempt                                                       Outcome
============================================================  ==========================
Replica at 1/20, 1 uA comparator tail, thresholds 90 / 98 %   turned off 15 ns late,
                                                              V2 overshot to 607 mV
One 1 um by 1 um replica device                               1.22 to 1.26 of V2 over
                                                              the corners, dropped
Five half tail units, 0.5 uA tail plus a tail while on        V2 284 mV at cycle 3
Thresholds 88 / 96 %, 1 uA tail                               4 / 8, 9 / 10, 6 / 9
                                                              cycles (vdd / vss)
Same, and a vbp kick that stops at 85 %                       vbp undershot, 9 / 10,
                                                              6 / 9, 8 / 9, dropped
Replica at 1/40 (built)                                       8, 10, 9 cycles
Separate reference for the replica, narrow NMOS stacks        reference 45 to 50 mV
                                                              high, dropped
Upper threshold at 99 %                                       10 / 10 at slow_cold,
                                                              dropped
============================================================  ==========================

V2 still reaches only 350 mV by cycle 3 at slow_cold, because the V2 leg
is iref times R only once vbp has settled, and vbp is still 9.7 mV high at
cycle 3. What is left of the count at slow_cold is the CM loop's own
recovery, which keeps 0.65 to 0.7 of its error a cycle against the third
that the ratio of Cs to Ccm should give. The count meets the limit of 10
at every corner, but not the aim of 8 at slow_cold and fast_hot.

1.30 Output sink in triode at the low end of the hold swing
-----------------------------------------------------------

At full scale each output sits 0.2 V below the hold CM, which leaves
0.16 V at fast_hot. The output sink XM8, three sink units with their gates
at vbn, needs 0.21 V of VDSAT there and is 48 mV into triode, with its
output conductance about six times its saturated value (headroom bench
over the swing, schematic). The sink was tried wide at its own low gate
level vb8, from a diode that is one finger of XM8 fed by tail units in
series, with the keepers holding each sink gate at vb8. The attempts are
in the table below. Each margin is the smallest of XM8 at the low end of
the swing at fast_hot (headroom bench, signoff sim, schematic), and the
start-up count is at typical (startup bench, signoff sim, extracted core).

=================================================  ===========  ===========  ==========
Sizing of XM8 and its feed                         XM8 current  XM8 margin   Start-up
                                                   at typical   at fast_hot  (cycles)
=================================================  ===========  ===========  ==========
Three units at vbn, as built                       115 uA       -48 mV       10
13 fingers, three tail units in series             124 uA       +3 mV        not run
18 fingers, four tail units in series              130 uA       +9 mV        not run
15 fingers, four tail units in series              109 uA       +10 mV       11
16 fingers, four tail units in series              116 uA       +9 mV        not run
18 fingers, five tail units in series              106 uA       +13 mV       11
18 fingers, five in series, Cb 1.0 or 1.5 pF       106 uA       +13 mV       11
20 fingers, five tail units in series              117 uA       not run      10
=================================================  ===========  ===========  ==========

No sizing reaches the row's 25 mV at fast_hot. Hand runs of one kit NMOS
at 113 uA and 85 C gave a VDSAT of no less than 0.133 V at any width up to
60 fingers, at 1 um and at 2 um, against the 0.16 V that the swing leaves.
The row needs the fast_hot hold CM within about 20 mV of its design value,
where the headroom bench finds -41 mV and the cm bench -46 mV, so it waits
on the hold CM spread (cm_spread in signoff/pending).

With 18 fingers at 106 uA the supply current fell by 13 uA (1.174 mW at
typical, tone bench, schematic) and the loop margins stayed above their
limits (pm_hold, pm_reset, pm_cm and pm_reset_cm 86.1, 83.8, 64.1 and
51.8 degrees at fast_hot, loop bench, extracted core), but start-up took 11
cycles at typical and at fast_hot against 10. The hold CM then moved more
with the size of the sample (cm bench at typical, 3.3 to 16.1 mV against
5.4 to 14.6 mV as built), and the final approach of the start-up rippled
by about 4 mV from hold to hold. A larger Cb did not change it, and the
ripple and the count followed the output-stage current: 20 fingers at
117 uA gave 10 cycles and a CM range of 1.1 to 11.6 mV. That sizing needs
about 10 uA more than the circuit as built, which puts the power at about
1.20 mW at typical (estimated from the operating-point current), against
1.19 mW as built and a limit of 1.2 mW. The THD at fast_hot did not
improve with the wider sink (-63.4 and -63.0 dBc before and after on the
schematic, -61.9 and -61.4 dBc on the extracted core), so the sink's
triode region is not the cause of section 1.27. The sink stays as built,
and the headroom row stands in signoff/pending at fast_hot.

1.31 Slow settling tail at slow_cold
------------------------------------

Read against the end of the fourth ordinary hold of the same input
(section 2.15), the hold 40 ns after a full-scale step at slow_cold was
1.27 mV short of its settled value on the circuit with the pre-reset, and
still moved by 0.3 mV between 40 and 45 ns and by 0.5 mV over the next four
holds. The attempts below are runs of the settle bench at slow_cold
(signoff sim, extracted core).

===============================================================  ==========
Attempt                                                          Error (mV)
===============================================================  ==========
As built with the pre-reset                                      1.27
Narrow S7 twice as wide (2 um by 0.5 um)                         1.21
S7 in one step on ph2, as before                                 1.18
pr ending about 2 ns earlier (nine delay cells instead of 13)    1.19
Sink-gate keepers 0.5 um long instead of 2 um                    0.50
Sink-gate keepers 1 um long                                      0.99
Sink-gate keepers 0.7 um long (built)                            0.65
===============================================================  ==========

The keepers that hold the class-AB sink gates at vbn set a corner near
2 MHz, and its pole-zero doublet left a tail of about 20 ns in every step.
A shorter keeper moves the corner up and the tail in, but at 0.5 um the
hold overshot by 0.91 mV at typical, against 0.07 mV at 1 um and 0.46 mV
at 0.7 um. At 0.7 um the keepers are about 35 kohm and the settling error
is 0.46, 0.65 and 0.15 mV at typical, slow_cold and fast_hot. With 0.5 um
keepers the loop margins at fast_hot stayed at 87.9, 88.1, 65.0 and 57.2
degrees (pm_hold, pm_reset, pm_cm, pm_reset_cm), the hold CM at typical
spanned 4.6 to 13.0 mV over the envelope of the tone, start-up took 9 and
10 cycles at typical and slow_cold, and THD at fast_hot was -72.1 dBc
(loop, cm, startup and tone benches, signoff sim, extracted core). The
0.7 um keepers are judged by the whole sign-off run. In the clean-clone
run they gave 0.47, 0.63 and 0.16 mV, but the model bench's block run of
the static hold loop at slow_cold then moved 1.1 mV between 35 and 45 ns
after its step, against the bench's own 1 mV settle check, and stopped the
model bench there. It is listed in signoff/pending.

1.32 Sink-gate keeper tail in every hold
----------------------------------------

Read against the settled value of a long hold (section 2.17), every hold
of the circuit of section 1.31 still moved 30 ns after its step. The
class-AB sink gates, kicked through Cb while op slews, relaxed to vbn
through their 35 kohm keepers, op followed them to keep the output devices
balanced, and the first stage had to carry Cc along, so the summing nodes
kept about 0.7 mV of differential error at 40 ns at typical. The error was
1.75, 0.16 and 1.41 mV at typical, slow_cold and fast_hot.

The attempts are in the table below, each a hand run of the settle deck
with the extracted core and the keeper or network changed in its netlist.
Each figure is the larger error of the two step signs, or that of the
negative step where only that sign was run.

===============================================  =======  =========  ========
Attempt                                          typical  slow_cold  fast_hot
                                                 (mV)     (mV)       (mV)
===============================================  =======  =========  ========
As built, keeper 0.15 um by 0.7 um               1.75     0.16       1.41
Keeper 0.13 um long                              2.89
Keeper 0.3 um long                               3.25
Keeper 5 um long                                 0.20     0.93       0.57
Keeper 10 um long                                0.21     1.06       0.48
Keeper 20 um long                                0.39     1.41
rhigh keeper, 100 kohm                           0.18     1.18       0.44
rhigh keeper, 250 kohm                           0.19     0.98       0.55
rhigh keeper, 1 Mohm                             0.63     1.51       0.33
rppd of 10 kohm from g8p to g8n                  0.70     3.43       0.96
rppd of 20 kohm from g8p to g8n                  2.67     5.22       0.59
rppd of 40 kohm from g8p to g8n                  3.30
Restore switch on ph1, keeper 10 um              0.22     0.18       0.47
Restore switch on pr, keeper 2 um                         0.76
Restore switch on pr, keeper 3 um                0.07     0.74       0.36
Restore switch on pr, keeper 6 um (built)        0.16     0.57       0.52
Restore switch on pr, keeper 10 um               0.12     0.53       0.52
===============================================  =======  =========  ========

A shorter keeper moves the doublet toward the loop crossing and the hold
rings instead. A longer one, linear or not, removes the tail within the
hold, but the sink gates then carry the earlier samples from hold to hold,
and at slow_cold they are pumped 30 to 140 mV above vbn, because op dips
much further while it pushes than it rises while the sink pulls. A
resistor between the two sink gates shortens only the differential tail and
brings the ringing back. The built circuit sets each sink gate back to vbn
through a 4 um NMOS switch while pr is high, so every hold starts from the
same gate level, and its keeper, now 6 um long (about 0.3 Mohm, corner near
0.7 MHz), only holds the DC level where no pre-reset comes. A switch on ph1
settled as well, but it held the sink gates through the whole reset, so
the reset margins fell to 74.9 and 49.8 degrees at fast_hot (section 10 of
the design review). On pr the switch is open in the static benches, and the
longer keeper costs only the lead that the 6 MHz doublet gave the CM loops.
The loop margins at fast_hot against keeper length are in the table below
(loop deck by hand, extracted core with the restore switch on pr).

=================  ========  ========  ========  ===========
Keeper             pm_hold   pm_reset  pm_cm     pm_reset_cm
                   (deg)     (deg)     (deg)     (deg)
=================  ========  ========  ========  ===========
0.7 um, as built   88.1      88.0      66.3      58.6
2 um               87.8      87.2      66.7      57.2
3 um               87.7      87.0      65.8      55.4
6 um (built)       87.6      86.8      64.5      53.0
10 um              87.5      86.7      63.9      51.8
=================  ========  ========  ========  ===========

The 6 um keeper was kept for its settling margin at slow_cold, where the
main loop alone still leaves about 0.4 mV at 40 ns. The noise estimate
read 201.2 uV before and 201.1 uV after the change, and the hold CM 12.8,
52.5 and -47.2 mV before and 12.0, 51.3 and -45.3 mV after at typical,
slow_cold and fast_hot (noise and cm benches of the clean-clone sign-off
runs before and after, extracted core). The figures of the built circuit
are in the characteristics of the datasheet.

1.33 Fast input edge past the off S6
------------------------------------

A full-scale step with a 1 ns edge, 10 ns into reset, left the first hold
after it 2.05 mV short of its settled value at fast_hot (settle deck with
tedge at 1 ns, signoff sim, extracted core), 2.37 mV at ff, 1.08 V, 85 C,
and 0.28 and 0.53 mV at typical and slow_cold. The settle deck had stepped
its input over 5 ns, which read 0.51 mV at fast_hot. In reset the step
reaches the C1 top plate through C1 while S2, about 1 kohm, holds it at
ground, so the plate of the falling half dipped to about -0.29 V. The off
S6 between that plate and the floating summing node then had 0.29 V of
gate-source voltage at 85 C, and the charge it drew from the summing node
and C2 was stored in the reset level at the ph1e falling edge. The later
holds of the same input carry none of it.

S6 is now split at a middle node, which a 0.5 um Sm holds at ground on ph1,
so in reset the outer half draws its leakage from Sm, and the inner half,
10 um wide as S6 was, sees the middle node 24 mV below ground at fast_hot
(review run with a 1 um Sm). The attempts are in the table below, each at
fast_hot with the extracted core, as hand runs of the flattened decks or
signoff sim runs of a working copy. A fresh review of the first split found
that the outer half's channel charge reached the summing node through the
inner half as ph2 fell, taking sumnode_reset past its limit, that the wider
switch took about 7 mV from the hold CM, and that Sm leaks into the middle
node and the plate in the gap between ph1 and ph2, so Sm is 0.5 um wide.
The outer half therefore runs on ph2s, ph2 through two inverters at the
switches, so it opens after the inner half, and a 20 um dummy on the middle
node, one inverter later again, gives back at the start of hold the charge
that the outer half draws there.

==============================================  =========  ==========  =======  =======
Attempt                                         1 ns edge  sumnode     hold CM  THD
                                                (mV)       reset (mV)  (mV)     (dBc)
==============================================  =========  ==========  =======  =======
As built, one 10 um S6                          2.05       -86.8       -45.3    -71.6
Split 20 um and 10 um, 1 um Sm                  0.54       -116.6               -69.0
Split 20 um and 20 um, 15 um dummy on gp        0.63
15 um middle-node dummy on gdum, 0.5 um Sm                 -110.6      -45.8
The same, gdum from an inv_16                              -101.7
Outer half on ph2s, 10 um dummy on gdum2        0.46       -82.5       -50.3    -69.7
Outer half on ph2s, 20 um dummy (built)         0.45       -82.7       -45.8    -70.1
==============================================  =========  ==========  =======  =======

The settling figures are from the settle deck with 1 ns edges and the
sumnode_reset figures from the sumnode deck. The hold CM comes from the cm
bench, the THD from the tone bench, and the as-built figures from the
clean-clone sign-off run of the previous revision, except the 1 ns edge.
THD at fast_hot falls from -71.7 dBc (tone bench, signoff sim of the
previous revision) to -70.1 dBc. Neither a 0.15 um Sm (-69.8 dBc) nor a
40 um outer half (-70.0 dBc) moves it, so it is not Sm's leakage or the
added resistance. The row keeps more than 10 dB of margin, and its cause
was not pursued further. The figures of the built circuit at every corner
are in the characteristics of the datasheet.

2. Benches and tools
====================

2.1 Kit pad cell in the benches
-------------------------------

The benches load the mux with a lumped stand-in for sg13g2_IOPadAnalog (the
pad's series rppd, 1 um by 2 um, 250 fF on the pad and 4 fF on the core
side), one subcircuit in bench/padstandin.spice. signoff does find the
kit's cell once it is listed as a [[cell]] whose schematic is the kit's IO
netlist. The stand-in is kept because ngspice cannot run the kit's cell
through the padread bench in reasonable time.

The kit's pad was tried in bench/rig.spice, on the schematic before and
after the injector headroom change. The table below gives the wall time of
each `signoff sim` run of padread, one ngspice thread each. The node set
started the clamp gates of the pad at their off levels.

==========  ========  ==============  ============  ====================
Corner      Circuit   Pad             Time          Result
==========  ========  ==============  ============  ====================
typical     before    stand-in        2 min 14 s    error 0.000045 mV
typical     before    kit             12 min 40 s   stopped, unfinished
typical     before    kit, node set   2 min 36 s    error 0.000035 mV
typical     after     kit, node set   13 min 55 s   stopped, unfinished
slow_cold   before    stand-in        2 min 13 s    error 0.049 mV
slow_cold   before    kit             under 1 min   no operating point
slow_cold   before    kit, node set   2 min 47 s    error 0.073 mV
==========  ========  ==============  ============  ====================

A hand run of the last kit deck reached 1.6 us in 75 s and had not reached
1.75 us after 300 s, so the time step stalls when the mux enable rises at
1.65 us and first drives the pad. The transient decks whose mux stays off
ran with the kit's pad at typical in about the stand-in's time (tone 7 min
20 s, startup 3 min 45 s). bench/padcell.sp compares the kit's cell with the
stand-in at the operating point and in AC, and tests/test_padcell.py holds
the pad voltages within 20 uV and the 10 MHz response within 1 % at every
corner.

2.2 Pad substrate left floating
-------------------------------

The kit's pad cells and rppd name their substrate sub!. Without a global
sub! tied to ground in the deck, each instance's substrate floated.

2.3 Loop bench operating point
------------------------------

The first loop bench, broken at the output, settled at a DC state with
both outputs at vdd and showed a negative loop gain. The loop is now
broken at the opamp inputs, with DC paths whose corners lie below 20 kHz,
and the CM loop is driven through the tail paths. With 30 Mohm and
100 Mohm paths the switch leakage at fast_hot moved the virtual ground by
tens of mV, the outputs went to ground and no crossing was found in the
first whole sign-off runs. The paths are now 3 Mohm and 10 Mohm, and the
loop bench gives 74.9, 64.2 and 59.1 degrees in hold, reset and CM at
fast_hot.

2.4 No operating point at slow_cold
-----------------------------------

ngspice found no operating point of the whole circuit at slow_cold with
reltol=1e-4, and the tone, settle, cm and padread runs at that corner gave
no value in the first whole sign-off run. At reltol=1e-3 source stepping
converges. Every bench now runs at 1e-3. The tone bench at typical then
reads a SINAD of 76.5 dB instead of 79.4 dB (hand runs of the same deck),
so the simulator's own error is about 3 dB at that level, far inside the
limits.

2.5 Transient start from a latched operating point
--------------------------------------------------

The DC solution of the whole circuit has both outputs near 1.19 V, and a
node set does not move the solver away from it. Every transient bench
therefore starts as the part does after a start from vdd, and recovers in
about seven holds at typical. The cm measurement skips the first ten holds,
which the startup row allows for, and the startup bench covers the start
itself.

2.6 ADC pedestal in the settling figure
---------------------------------------

The ADC sampler's own switch moves the held differential by about 0.27 %
of the sample as it opens (1.06 mV at 0.39 V in the settle bench at
typical, schematic). Read as the value 40 ns into the long hold, with the
ADC tracking, less the value held after it opens, the settling error was
1.18 mV at typical on the schematic before the injector headroom change,
almost all of it that pedestal. The settle measurement now takes both
values while the ADC tracks, the second 2 ns ahead of the ph2 falling edge,
and prints the pedestal of each polarity apart. Every other figure uses the
held value, 1 ns after the ph2 falling edge.

2.7 Two controller steps on one tck edge
----------------------------------------

With the controller co-simulated in Icarus, the first padread run read
outn in the state that should show outp (0.45 mV reading error at
typical). The input bridge had the usual band between in_low (0.3 vdd) and
in_high (0.7 vdd), and a tck edge crossing that band passed 0, x and 1 to
Icarus, which counts 0 to x and x to 1 as two rising edges, so the
controller stepped twice. The bridge now switches at vdd/2 alone, and the
reading error is 47 nV at typical.

2.8 XSPICE time-step tolerance
------------------------------

With an XSPICE device in the deck, ngspice lowers trtol from 7 to 1 for the
whole circuit. The offset bench under the controller took 17414 time points
against 12973 without it, a third more run time on each of its 20 mismatch
samples. The co-simulated decks set xtrtol to 7, which keeps the default of
the other benches (12724 points).

2.9 Model settling run
----------------------

The first settling run of the model bench clocked the blocks through
stretched holds. Instanced in another order than the shared rig, it found
no operating point at slow_cold even through the transient fallback, and
on the rig it took 2.5 minutes a corner, which the planted S1 fault repeats
at the end of CI. Its first fit of the time constant also took in the clock
feedthrough that a stretched hold sees every 50 ns (160 ns instead of
4.0 ns at typical). The step now comes from a source at the gates inside
the static hold loop of the gain run, with the hold capacitors and the ADC
load, so it needs no clock and no new operating point, and the fit ends
where the error first falls below 2 mV, against the value 45 ns after the
step. The hold time comes from a run of the phase generator with the switch
network as its load.

2.10 Operating point at slow_cold with the input-short dummy
------------------------------------------------------------

With the off dummy of section 1.25 in place, the first whole sign-off run
gave no value for the tone, settle, cm and padread rows at slow_cold: gmin
stepping, source stepping and the transient fallback all failed, the last
with 'timestep too small' at node iref. Hand runs of the tone deck at that
corner with gmin at 1e-13, cshunt at 1e-17, method trap or a hundred gmin
and source steps failed the same way; without the dummy the transient
fallback converged. A 1 Tohm rshunt from every node to ground lets source
stepping converge, and the rig now sets it. It drains a 0.4 V hold on 1 pF
by 20 nV in 50 ns.

The operating point so found again has both outputs near vdd, and from it
the hold CM at slow_cold stayed near vdd for five holds and then decayed,
to 79.2 mV at the eleventh hold, the first that the cm bench reads (signoff
sim of the cm bench, extracted core). The 90 holds of the tone run at the
same corner show the settled hold CM moving between 46.0 and 52.5 mV with
the tone's 64-hold pattern. The cm bench now starts as the startup bench
does, every node at zero and the supplies ramped in 50 ns (uic), and reads
52.3, 14.6 and -46.4 mV at slow_cold, typical and fast_hot (signoff sim,
extracted core). The other
transient benches still start from the operating point; their figures are
differential and their skipped holds cover the recovery (section 2.5).

Two changes keep CI inside its 30 minutes, each checked by a hand run of
the deck at typical against the old setting. The cm and offset benches step
at most 0.5 ns instead of 0.2 ns (hold CM within 0.2 mV, offset within
0.01 uV, a quarter less time), and the tone bench stops 66 cycles after
1.2 us instead of 80, since its record is the last 64 holds.

2.11 Extracted core from run to run
-----------------------------------

Two whole sign-off runs of the same revision, one in the working checkout
and one on a clean clone, gave different figures wherever the simulator's
floor sets them: SINAD 82.9 and 81.3 dB at typical, 85.6 and 82.4 dB at
slow_cold, THD -87.0 and -87.2 dBc at typical, and the model agreement
4.37 and 4.20 dB. Rows far from the floor moved by a few per cent at most
(hold CM 52.3 and 52.4 mV at slow_cold, settling 0.44 and 0.46 mV at
typical). The
layout script wrote the same shapes both times (3246 polygons and 17
labels in the top cell), but the two extracted netlists differ in 218 lines
of coupling capacitance of tens of aF, several of them between the same
node and a different internal net. The extraction is signoff's. The
figures in the README and the datasheet come from the clean-clone run.

2.12 Pad reading judged at its own strobes
------------------------------------------

The padread bench compared the pad with outp and outn at the pad's own
strobe instants and read 0.002, 0.065 and 0.002 mV at typical, slow_cold
and fast_hot, while the pad read 0.49, 24.9 and -1.34 mV against a running
offset under 0.01 mV. The two reads came from two freezes whose output CM
differed (485 against 460 mV at slow_cold), and en rose while the hold
synchroniser still let the S/H run. The bench now judges the pad reading
against the offset held by the ADC sampler while the S/H runs in
input-short. The attempts at the sequence are below (padread bench,
extracted core).

=========================================================  ===================================
Attempt                                                    Error typ / slow_cold / ff (mV)
=========================================================  ===================================
Two freezes, tck 500 ns, sequence from 0.625 us            2.60 / 26.5 / 0.0017
Same, sequence from 3.125 us                               0.86 at slow_cold
One freeze, outp, outn and outp read, tck 400 ns           0.039 / 0.0036 / 0.0089
Same, with a settling state on outp before the reads       0.0008 / 0.0034 / 0.026
=========================================================  ===================================

Each freeze left the output CM about 4.6 mV off, recovering by about 0.7
a clock, so a few run clocks between two freezes were not enough.

2.13 Start-up count against a 12-hold mean
------------------------------------------

The startup count compared each hold with a 12-hold mean that moved with
the tone's 64-hold pattern, and read 10, 11 and 10 cycles at typical with
24, 40 and 80 holds. Each hold is now compared with the hold at the same
place of the pattern in the last 64 holds, and the final level is their
mean. The record was 96 holds a rail (81 since section 2.18), at a 0.5 ns
step limit, which gave the same counts as 0.2 ns and V2 at cycle 10 within
0.1 mV in hand runs of the deck.

2.14 Hold CM of the headroom bench
----------------------------------

The headroom bench over the swing first set the virtual-ground CM from
Vout,CM = V2 + 3 VG,CM, which holds for input plates kept at the input CM.
It then put the hold CM at 68 and -65 mV at slow_cold and fast_hot, 16 to
19 mV beyond the cm bench. In hold the two C1 input plates are only shorted
together, so they float and follow the virtual ground through C1, and the
output CM moves by about twice the virtual-ground CM plus the share that
the plates' own capacitance holds. Hand runs of the switch network and
clkgen, with an ideal amplifier holding the virtual grounds at 0 and
+-30 mV, gave 2.06, 2.07 and 2.09 for that factor at slow_cold, typical and
fast_hot. With 2.07 the bench's hold CM is 8.6, 45.8 and -40.8 mV, within
1.5 mV of the middle of the cm bench's range at each corner (5.4 to 14.6,
42.4 to 52.3 and -46.4 to -37.6 mV, signoff sim, extracted core). The cm
bench's worst hold lies 5.5 to 6.5 mV further out, because the hold CM
moves with the size of the sample.

2.15 Settling read against a frozen hold
----------------------------------------

The settle bench read the error 40 ns into a long frozen hold against the
value 2 ns before that hold ended. A frozen hold droops, and at typical
the output has settled within its hold by 40 ns, so the reading was mostly
droop. The bench now steps the input between runs of ordinary
full-scale holds. The error is the value 40 ns into the first hold after a
step from the other full scale, less the value at the end of the fourth
ordinary hold after it, both on the ADC capacitors while the ADC tracks. The
long holds remain, one of each sign, and give the droop as its own figure.

Read this way the error holds what the S/H keeps of the previous sample
from one hold to the next, as well as the settling within the hold. The
held values after each step, read on the circuit as built, show three
different cases.

- At typical the step hold has settled by 40 ns, but it ends 0.39 mV
  beyond the settled value, and the difference falls by a factor of
  about 3 each cycle.
- At slow_cold the step hold still moves by 0.28 mV after 40 ns, it ends
  0.7 mV short of the settled value, and the difference falls by about
  half each cycle.
- At fast_hot the reset level at ph1e keeps 0.7 to 0.9 mV of the previous
  sample, so the first hold after a step carries the other sign's share
  and ends 1.4 mV short. The second hold has settled.

The fourth ordinary hold lies within 0.05 mV of the values that later
holds reach at every corner. The figures are in the table below (signoff
sim of the settle bench, extracted core). The causes of the memory at
typical and slow_cold have not been traced.

===========  ========  =============  =============  ==============  ==============
Corner       error     error, pos     error, neg     droop, pos      droop, neg
             (mV)      (mV)           (mV)           (mV/us)         (mV/us)
===========  ========  =============  =============  ==============  ==============
typical      0.39      +0.39          -0.39          0.37            0.36
slow_cold    0.94      -0.08          +0.94          0.11            0.11
fast_hot     1.35      -1.35          +1.34          0.62            0.63
===========  ========  =============  =============  ==============  ==============

The frozen-hold reading of the last sign-off run gave 0.46, 0.74 and
0.62 mV on the same circuit. The settling row at fast_hot stands in
signoff/pending until the reset level stops carrying the previous sample.

2.16 Hold time measured before the first ph1
--------------------------------------------

The model bench's clock deck starts the phase generator from its operating
point and measured the hold time from the first ph2 rising edge after
190 ns. At fast_hot, with the pre-reset logic added, the generator made its
first ph1 only after that window, the measure failed and the model bench
stopped (clean-clone sign-off run). The deck now runs to 460 ns and
measures after 390 ns, and a hand run of it at fast_hot gave 48.4 ns.

2.17 Settling read against the end of a hold still moving
---------------------------------------------------------

The settle bench of section 2.15 read the error against the end of the
fourth ordinary hold, about 48 ns into a hold. At typical every hold still
carried a tail of about 30 ns there, 1.2 mV from the value that a long
hold reaches, so the bench measured only the movement from 40 to 48 ns
(0.47 mV in the last sign-off run). The bench now stops the clock after
four ordinary holds of each new input, so the fifth hold runs for 850 ns
with the ADC tracking. A line is fitted to that hold from 300 ns on and
brought back to 40 ns, which gives the settled value with the droop
removed, and the measurement fails if the hold still departs from the line
by more than 20 uV. Read this way the circuit of section 1.31 gives 1.75,
0.16 and 1.41 mV at typical, slow_cold and fast_hot (settle bench, signoff
sim, extracted core), against 1 mV. The cause is in section 1.32.

2.18 Sign-off run past the CI time limit
----------------------------------------

The whole sign-off run of the circuit with the split S6 (section 1.33) did
not finish within the two hours that CI allows. Its clean-clone run on this
machine had taken 105.7 minutes with other runs beside it, 90 of them in
the spec group, where the whole-circuit decks cost 2 to 3.5 minutes per
simulated microsecond. A profile of the first microsecond of the cm deck at
typical (hand run of the flattened deck, one ngspice thread) spent 134 of
its 148 s evaluating the devices, over 6350 time points, 1446 of them
rejected.

Much of that time went to the 13 delay cells that made ph1offd, the 5 ns
late ph1off behind the end of pr and the start of ph2d. Each cell has four
internal nodes, two behind 0.5 um channels that switch slowly, and the
chain's 26 cell transitions a cycle each held the simulator to short steps:
the microsecond took 24968 Newton iterations over 6350 time points with the
chain, and 17404 over 4853 with the chain shorted in a copy of the deck.
The delay is now one slow inverter into a 38 fF MIM capacitor behind the
first delay cell, which stays as the unit load on ph1off so that the
non-overlap gap is untouched. The same microsecond takes 18267 iterations
over 4894 time points (82 s, hand run), and the clock generator alone, with
its gate loads, gives the timing in the table below (hand runs).

==========================  =============  =========  =======  ========
Figure                      Delay          slow_cold  typical  fast_hot
==========================  =============  =========  =======  ========
pr ends after ph1 rises     chain          7.1 ns     5.2 ns   4.4 ns
pr ends after ph1 rises     slow inverter  7.5 ns     5.4 ns   4.5 ns
ph2d rises after ph2 rises  chain          5.1 ns     3.9 ns   3.4 ns
ph2d rises after ph2 rises  slow inverter  5.2 ns     4.2 ns   4.2 ns
Clock generator current     chain          25.2 uA    28.7 uA  33.7 uA
Clock generator current     slow inverter  22.4 uA    25.3 uA  29.4 uA
==========================  =============  =========  =======  ========

Other ways to a faster deck were tried on the same microsecond and not
taken. Shorting the four remaining delay cells of the non-overlap feedback
and the ph1e lead as well saved 6 % of the iterations (107 against 121 s in
a pair of runs made side by side), too little for the risk to the
non-overlap gap and the ph1e lead, on which the sampling instant and THD
depend. Simulator settings gave, on the chain's deck against its 148 s:
KLU 141 s, method=trap 98 s, trtol=10 105 s, vntol=1e-5 129 s,
abstol=1e-10 128 s, and chgtol=1e-13 stopped with a time step too small.
Each would move every figure near the simulator's floor, so the sign-off
keeps its settings. Of the time points left, about half are the step
limits of the decks (0.5 ns in cm, offset and startup, 0.2 ns in tone,
settle and padread, 0.1 ns in sumnode) and the rest gather within a few
nanoseconds of each clock edge.

The start-up bench, which runs two rails one after the other and is the
last long bench that the sign-off starts, now records 81 holds a rail
instead of 96. The measurement needs 80, and the 96-hold records of the
clean-clone run of the split S6, cut to 80 holds, gave the same counts at
every corner (8, 10 and 9 cycles) and final levels within 0.03 mV, as did
the slow_cold record of the slow-inverter circuit (10 cycles, 48.93 mV).

The clean-clone sign-off run of the slow-inverter circuit, with 96 holds a
rail still, took 80.9 minutes on this machine, with one start-up bench run and two
short profile runs beside it in its first half hour: 68.6
minutes of spec group and 11.4 of faults. Under its load the cm runs took
5 to 6.5 minutes, the tone runs 20 to 21, the settle runs 10.5 to 11 and
the start-up runs 30.5 to 31, against 7.5 to 9, 26.5 to 28, 13 to 14 and
36 to 39 in the run of the chain, which had other runs beside it. The
start-up runs began 37.5 minutes into the spec group and ended it. Every
row that held before held at each corner, with the figures of the
datasheet's characteristics. THD at slow_cold read -83.5 dBc against -90.7
dBc before (SINAD 78.8 against 87.7 dB), from one hold of the 64 that lies
152 uV off the fitted tone where the others stay within 33 uV. signoff sim
of the tone bench at slow_cold gave the same -83.5 dBc, and the same run of
the chain's revision its -90.7 dBc, so each figure repeats for its
netlist. Hand runs of the flattened slow-inverter deck gave -86.0 dBc with
a 0.19 ns step limit, where that hold lies 25 uV off and another 80 uV,
and -89.2 dBc at reltol 5e-4, with every hold within 50 uV. The scatter of
the holds about the fitted tone, 32, 23 and 17 uV rms in those three runs
against 11.5 uV on the chain's circuit, follows the simulator's steps and
tolerance, so the slow_cold figure lies at the simulator's floor at reltol
1e-3, 23 dB inside its limit.

The clean-clone run of the 81-hold start-up bench took 80.7 minutes with
nothing else running (68.7 minutes of spec group, 10.8 of faults). Its
start-up runs took 26 to 26.5 minutes, but they began 42 minutes into the
spec group, against 37.5 in the run before, because the same tone and cm
runs took 3 to 5 % longer, so the run ended no sooner. Its figures equal
those of the run before, the start-up counts of each rail included, with
the final start-up levels within 0.013 mV.
