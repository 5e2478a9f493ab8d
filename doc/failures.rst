=====================
Bhasel design failures
=====================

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
80 degrees of phase margin in hold. The settle bench now gives 0.055 mV at
typical.

1.9 Noise estimate above the limit
----------------------------------

The noise bench gives 276 uV at slow, 85 C, against 150 uV. The sampled
kT/C of C1, Cf and C2 is 71 uV as budgeted. The opamp terms are larger
than the budget. About half of the hold-phase output noise lies above
300 MHz, from the channel resistance of S6, S7 and S8 and from the output
device, seen on the 0.5 pF ADC load once the loop gain is gone. The bench
also integrates the reset-phase output noise to 10 GHz, though Cf samples
it through S3, whose 1 kohm with Cf limits that band to about 40 MHz. The
attempts so far are listed in the table below, which is introduced here
because the row stays pending.

========================================  ==========  ==========================
Attempt                                   Noise (uV)  Run
========================================  ==========  ==========================
First sizing                              292         noise bench, hand run
Present sizing                            276         noise bench, signoff sim
Present sizing, 1 pF more on each output  222         noise deck, hand run
Present sizing, 2 pF more on each output  204         noise deck, hand run
========================================  ==========  ==========================

Extra output load was not kept, because it did not reach the limit and it
costs settling time at slow_cold. The next step is to read the reset term
across Cf rather than at the output, and to budget the hold switches.

2. Benches and tools
====================

2.1 Kit pad cell in the benches
-------------------------------

signoff looks for kit cells in the standard-cell netlist alone, and stops
on sg13g2_IOPadAnalog. The benches load the mux with the pad's series
resistor (rppd, 1 um by 2 um) and its junction load (250 fF on the pad,
4 fF on the core side) instead. The deck bench/padcell.sp puts the kit's
cell and the stand-in side by side, and tests/test_padcell.py holds the
pad voltages within 20 uV and the 10 MHz response within 1 % at every
corner. The kit's pad clamps also stall the ngspice time step when the mux
first drives the pad on a sharp edge, so that deck compares the two at the
operating point and in AC.

2.2 Pad substrate left floating
-------------------------------

The kit's pad cells and rppd name their substrate sub!. Without a global
sub! tied to ground in the deck, each instance's substrate floated.

2.3 Loop bench operating point
------------------------------

The first loop bench, broken at the output, settled at a DC state with
both outputs at vdd and showed a negative loop gain. The loop is now
broken at the opamp inputs, with 30 Mohm and 100 Mohm DC paths whose
corners lie below 20 kHz, and the CM loop is driven through the tail
paths.

2.4 Transient start from a latched operating point
--------------------------------------------------

The DC solution of the whole circuit has both outputs near 1.19 V, and a
node set does not move the solver away from it. Every transient bench
therefore starts as the part does after a start from vdd, and recovers in
about seven holds at typical. The cm measurement skips the first ten holds,
which the startup row allows for, and the startup bench covers the start
itself.
