=================================
Bhasel sample-and-hold, datasheet
=================================

1. Description
==============

Bhasel is a fully differential reset-opamp sample-and-hold for the 10-bit ADC
of a low-power microcontroller on IHP SG13G2. It samples a 0.8 Vpp
differential input at 10 MS/s and holds it for the ADC, whose input is 0.5 pF
on each side. The output common mode is 0.40 V in both phases. It is held by
a virtual-ground CMFB, which compares the input pair's tail node with that of
a replica pair whose gates are at ground and steers bounded current
injectors into the opamp's fold nodes.

The core (the opamp with its tail-node detector and replica pair) is drawn
by layout/core.py, and every whole-circuit figure in this datasheet is
simulated with the core extracted from that layout (capacitance only) and
the other blocks as schematics with estimated wire loads, by the sign-off
benches named beside it. The headroom figures alone come from the
schematic, because they are read by device name.

2. Pins
=======

The top cell bhasel has the pins in the table below.

============  =========  ==========================================================
Pin           Direction  Function
============  =========  ==========================================================
vdd, vss      supply     1.2 V core rail and ground
inp, inn      input      differential input, common mode 0.15 V, each pin -0.05 V
                         to 0.35 V at full scale
outp, outn    output     held output to the ADC, common mode 0.40 V, sampled by the
                         ADC only after ph2 rises (section 3)
clk           input      10 MHz clock, hold phase while clk is low
iref          input      10 uA at typical, the bandgap voltage over an rppd resistor
test_short    input      both C1 input plates take inp, input-short test
test_hold     input      freezes the S/H in hold, synchronised to clk
test_en       input      connects the selected node to the pad
test_sel0/1   input      selects outp, outn, tail or tail_ref
pad           analog     core side of the analog pad, 0 V to vdd only
============  =========  ==========================================================

A full-scale input at another common mode, such as 0.35 V or -0.05 V, fails
the THD row.

The pad must stay between 0 V and vdd, because the test mux is made of lv
transmission gates on the analog pad of a 3.3 V IO cell.

3. Operation
============

In ph1 the input is sampled on C1 against ground, Cf is charged between
ground and the output, and the opamp is closed in unity gain through the
level-shift capacitor C2, so the output rests at V2 above the virtual
ground. The early phase ph1e opens S2 and S3 before S1 and the reset loop
open, which freezes the sampled charge. In ph2 the bottom plates of C1 and
Cf join the virtual ground, the two C1 input plates are shorted together,
and C2 is recharged to V2. The differential charge of C1 moves onto Cf.
The output common mode is V2 above the virtual ground in reset, and in
hold V2 plus about 2.1 times the virtual-ground common mode, because the
shorted input plates float and follow the virtual ground through C1.

The capacitors and main currents of the circuit are given in the
table below.

==========================  =========  ==========================================
Item                        Value      Note
==========================  =========  ==========================================
C1, Cf                      4.0 pF     each side
C2                          8.0 pF     each side
Cc                          4.0 pF     Miller capacitor with Rz
Ccm                         1.0 pF     CMFB, tail to vcmfb
Cs                          2.0 pF     CMFB, refreshed to tail_ref - vcmb
Tail                        314 uA     pair at gm/ID 16
Cascode branch              70 uA      each side
Output stage                113 uA     each side, class-AB sink through 0.5 pF
CM injector                 66 uA      each side at typical, mirror 1:3.5
Injector tail level         0.26 V     slow_cold, 0.31 V at fast_hot
V2                          0.40 V     50 uA into 8 kohm, 2 pF decoupling
V2 boost                    75 uA      slow_cold, on below 85 %, off above 96 %
==========================  =========  ==========================================

Because iref is the bandgap voltage over an rppd resistor, it scales as
1/R and V2 = iref R is a ratio of resistors. A fixed 10 uA moves the hold
CM by the rppd spread over three, which the fixed-iref crossing of the
characteristics records.

At the end of hold the output still carries the held sample, while C2's
bottom plate sits at V2. Joined as they are, they would pull the summing
node of the low half 0.17 V below ground for about 10 ns, and the off
switches on it would store a cubic of the last sample in the reset level. A
pre-reset (pr) therefore shorts outp to outn in the switch network and op
to on inside the core from the end of ph2 until about 5 ns into ph1, so S4
meets an output that already sits at the output CM and Cc holds no
differential charge that could push the outputs apart again. The 5 ns come
from one slow inverter into a 38 fF MIM capacitor in the clock generator,
whose long-channel devices follow the corners as gate delays do. While pr
is high, an NMOS switch also sets each class-AB sink gate back to vbn, so
every hold starts from the same sink gate level and no earlier sample is
carried in it. Outside pr the sink gates follow op through Cb, and a 0.15
um by 6 um keeper holds their DC level where no pre-reset comes, as in a
frozen hold. pr is made from the gated phases, so it cannot fire while a
frozen hold holds ph2 high. At the start of hold, a narrow S7 (about 2
kohm) meets the two C1 input plates first and the full-width S7 follows on
ph2d, so the input plates move at a pace that the opamp follows.

S6 is split at a middle node, which a 0.5 um switch (Sm) holds at ground
through ph1. An input edge in reset pulls the C1 top plate of the falling
half up to 0.3 V below ground while S2 holds it, and the outer half of S6
then draws its leakage from Sm and not from the floating summing node. The
outer half closes and opens on ph2s, ph2 through two inverters at the
switches, so it opens after the inner half. Shorted dummies on gp and gn
take back the channel charge that the inner S6 and S8 release when ph2
falls, and a dummy on each middle node, one inverter later again, gives
back the charge that the outer half draws at the start of hold.

The timing of the ph2 to ph1 change is given in the table below, in ns
after the rising clk edge at the clk pin (whole circuit, extracted core,
sumnode bench of the clean-clone sign-off run, which saves the clock, the
phases and the ADC track signal; 50 % crossings, median of the last five
cycles). The ADC sampler opens on the track signal, ph2 AND NOT clk,
ahead of the ph2 falling edge that the same clk edge starts.

=========================  =========  =======  ========
Event                      slow_cold  typical  fast_hot
=========================  =========  =======  ========
ADC sampler opens          0.14       0.09     0.05
ph2 falls                  0.69       0.44     0.31
pr rises                   1.57       1.04     0.80
ph1e rises                 2.01       1.32     1.00
ph1 rises                  2.09       1.37     1.03
pr falls                   9.47       6.64     5.44
=========================  =========  =======  ========

The sampler opens 0.55 ns ahead of the ph2 falling edge at slow_cold, and
pr follows it by 1.4 ns. The timing of the ph1 to ph2 change is given in
the table below, in ns after the falling clk edge (same runs).

=========================  =========  =======  ========
Event                      slow_cold  typical  fast_hot
=========================  =========  =======  ========
ph1e falls                 0.65       0.40     0.28
ph1 falls                  1.79       1.18     0.89
ph2 rises                  3.13       2.09     1.59
ADC sampler closes         3.26       2.17     1.65
=========================  =========  =======  ========

The ADC sampler must close only after ph2 rises, so its track signal must
rise no earlier than that delay after the falling clk edge. A sampler that
closes while ph1 is still high fails the settling row at slow_cold. The
track signal of the benches closes it 0.06 to 0.13 ns after ph2 rises. At
the ph1 to ph2 change, ph2d and with it the full-width S7 rise 5.2, 4.2
and 4.2 ns after ph2 at slow_cold, typical and fast_hot (the clock
generator alone with its gate loads, hand runs; the sumnode bench does not
save ph2d).

Two kinds of switch deviate from the rule that every switch is an NMOS
near ground or a PMOS near the supply. The output pre-reset is an NMOS
between outp and outn, which sit at 0.2 V to 0.6 V as it closes, the
Miller pre-reset is a PMOS between op and on at about 0.5 V to 0.7 V, and
the sink-gate restore is an NMOS between each sink gate and vbn, at 0.32 V
to 0.42 V over the corners. They join the very nodes that must be brought
together, so no node near a rail is available. The CMFB switches are transmission gates at the tail (0.55
V to 0.6 V) and at vcmfb (about 0.85 V), because NMOS-only switches clipped
vcmfb near 0.75 V and latched the CM loop at a rail after a start from the
rails (Bhasel design failures, section 1.3), and a PMOS alone has too
little overdrive at the tail at slow_cold.

4. Test controller
==================

The test inputs of the S/H are driven by bhasel_ctrl (rtl/bhasel_ctrl.sv),
a SystemVerilog state machine clocked by the tester clock tck. Its ports are
given in the table below.

=============  =========  ==================================================
Port           Direction  Function
=============  =========  ==================================================
tck            input      tester clock, one state a rising edge
trst_n         input      asynchronous reset to IDLE, active low
test_mode      input      enables stepping and every output
test_short     output     to the S/H test_short pin
test_hold      output     to the S/H test_hold pin
test_en        output     to the S/H test_en pin
test_sel[1:0]  output     to the S/H test_sel1 and test_sel0 pins
=============  =========  ==================================================

The controller steps on each rising tck while test_mode is high, in the
order of the table below, and returns to IDLE after OUT_P2. The decode of
each state is registered with the state, so each output changes once a
step, and every output is that decode ANDed with test_mode. With test_mode
low every output is 0 whatever the registers hold, so normal operation
never depends on trst_n.

=============  =====  ====  ==  ===  ==========================================
State          short  hold  en  sel  Pad shows
=============  =====  ====  ==  ===  ==========================================
IDLE           0      0     0   0    nothing
SHORT_RUN      1      0     0   0    nothing, the S/H samples zero
SHORT_FREEZE   1      1     0   0    nothing, the S/H freezes in hold
SHORT_SETTLE   1      1     1   0    outp, settling onto the tester's load
SHORT_P1       1      1     1   0    outp in input-short, first read
SHORT_N        1      1     1   1    outn in input-short
SHORT_P2       1      1     1   0    outp in input-short, second read
TAIL           1      1     1   2    tail
TAIL_REF       1      1     1   3    tail_ref
OUT_RUN        0      0     0   0    nothing, the S/H samples the input
OUT_FREEZE     0      1     0   0    nothing, the S/H freezes in hold
OUT_SETTLE     0      1     1   0    outp, settling onto the tester's load
OUT_P1         0      1     1   0    outp, held sample, first read
OUT_N          0      1     1   1    outn, held sample
OUT_P2         0      1     1   0    outp, held sample, second read
=============  =====  ====  ==  ===  ==========================================

In input-short both C1 input plates take inp, so the held differential
output is the offset. test_hold freezes the S/H in hold through a
synchroniser of two flip-flops on the falling clk edge, so the S/H runs
for one or two more clock periods after hold rises. Hold is therefore
asserted one state ahead of en, and the tester's load only ever meets a
frozen output. The mux then connects the pad to outp for one state, in
which the charge of the tester's 10 pF settles out of the output, and
outp, outn and outp again are read late in the three following states, all
in the same freeze. The tester takes the offset as::

    V_os = (V_P1 + V_P2) / 2 - V_N

from the pad voltages of the three reads. Because the three reads share one
freeze, they see the same output common mode, and because they are equally
spaced, a linear droop of the frozen hold cancels. The droop is about
6.5 mV/us in common mode at fast_hot (padread bench, nominal circuit,
extracted core). Note that outp and outn must not be
read in separate freezes, because each freeze leaves the output common mode
a few millivolts away from its running value and the CM loop needs more
than ten clocks to return.

The padread bench compares V_os with the running offset of the same
circuit, which is the mean of outp - outn on the ADC sampler capacitors
over the last four holds that the S/H samples in input-short before it
freezes. The nominal circuit with the core extracted gave the figures in
the table below (padread bench of the clean-clone sign-off run of section
5).

==========  ============  ===================  ==========
Corner      Reading (mV)  Running offset (mV)  Error (mV)
==========  ============  ===================  ==========
typical     +0.0104       +0.0049              0.0055
slow_cold   +0.0025       +0.0065              0.0040
fast_hot    +0.0563       +0.0254              0.0308
==========  ============  ===================  ==========

On an earlier revision of the circuit, with the sequence started 1 us
later, after 22 S/H clocks instead of 12, the error moved by 2 uV at
slow_cold and by 0.1 uV at fast_hot. The error at fast_hot is the curvature
of the droop across the three reads.

The timing of the controller is given in the table below.

==========================  ==============  ===================================
Item                        Value           Note
==========================  ==============  ===================================
tck period                  400 ns          padread bench, four S/H clocks
Synchroniser latency        100 to 200 ns   from test_hold to the frozen hold,
                                            175 ns in the padread bench
Read strobe                 50 ns           before the next tck edge
Read spacing                one tck period  equal for the three reads
Input and output budgets    20 ns           at the 100 ns period of the flow
Derate                      5 %             early and late, slow and fast
Flip-flops                  9               four of state, five of decode
==========================  ==============  ===================================

The padread bench places each tck edge 25 ns after a falling clk edge, so
hold never arrives while the synchroniser loads. The tck period must stay
longer than the synchroniser latency, so that SHORT_FREEZE ends with the
S/H frozen. Only the 400 ns period has been simulated. The flow is timed
at a 100 ns period, which covers every longer one.

The controller goes through the stock OpenROAD flow of the PDK with
sg13g2_stdcell (flow/, `make flow`), and its routed figures are the rows
flow_violations, flow_setup and flow_hold of the characteristics. The
self-checking Icarus testbench (bench/ctrl_tb.sv) walks every state and
transition against its own table of the sequence, and the reset test
(bench/ctrl_reset_tb.sv) fails on any unknown output. In the padread and
offset benches the RTL itself runs in ngspice through d_cosim with Icarus,
with kit-cell delays on its bridges, so the pad reading comes from the
controller's own sequence.

.. figure:: ctrl_layout.png

   The routed controller, 96 um by 96 um, from the flow's 6_final.gds.

5. Characteristics
==================

The table below gives every row of the specification and the project's own
rows, as the last whole sign-off run on the circuit of this revision
measured them (`.ci/run` on a clean clone: `signoff run
signoff/bhasel.toml` and `signoff run signoff/bhasel_core.toml`). Figures
near the simulator's floor differ from run to run by up to 3 dB (Bhasel
design failures, section 2.11). THD at slow_cold, -83.5 dBc in this run, is
set by one hold of the 64 that lies 152 uV off the fitted tone, and hand
runs of the same deck with a 0.19 ns step limit or at reltol 5e-4 gave
-86.0 and -89.2 dBc (Bhasel design failures, section 2.18). The source
column says where each figure comes from. Extracted core means the whole
circuit with the core extracted from its layout (capacitance only) and the
other blocks as schematics with estimated wire loads, and schematic means
every block as a schematic. The noise figure is an estimate from .noise
plus sampled kT/C, read on the ADC capacitor, with the ADC sampler's own
noise left out. The model rows come from the Python model fed by the model
bench's block runs at each corner, which simulate the extracted core.
Mismatch figures are at typical. The README's table of results is the same
table.

.. results table, generated by tools/results_table.py

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - typical
     - slow_cold
     - fast_hot
     - Source
     - Status
   * - function_typical (dB)
     - at least 58
     - 98.9
     - 
     - 
     - extracted core
     - met
   * - function (dB)
     - at least 58
     - 98.9
     - 78.8
     - 69.9
     - extracted core
     - met
   * - thd (dBc)
     - at most -60
     - -101.5
     - -83.5
     - -70.0
     - extracted core
     - met
   * - settling (mV)
     - at most 1
     - 0.16
     - 0.61
     - 0.46
     - extracted core
     - met
   * - noise (uV)
     - at most 150
     - 
     - 201.9 at 85 C
     - 
     - extracted core, estimate
     - pending
   * - hold_cm (mV)
     - -60 to 60
     - 12.1
     - 52.0
     - -46.3
     - extracted core
     - met
   * - hold_cm_mismatch (mV)
     - -60 to 60
     - 30.3 (worst of 20)
     - 
     - 
     - extracted core
     - met
   * - pm_hold (deg)
     - at least 55
     - 94.7
     - 104.4
     - 88.3
     - extracted core
     - met
   * - offset (mV)
     - -15 to 15
     - 9.139 (3 sigma of 20)
     - 
     - 
     - extracted core
     - met
   * - power (mW)
     - at most 1.2
     - 1.192
     - 
     - 
     - extracted core
     - met
   * - thd_typical (dBc)
     - at most -66
     - -101.5
     - 
     - 
     - extracted core
     - met, stretch
   * - model_sndr (dB)
     - at least 58
     - 
     - 
     - 
     - model
     - not measured, stretch
   * - pm_reset (deg)
     - at least 45
     - 97.7
     - 108.0
     - 86.6
     - extracted core
     - met
   * - pm_cm (deg)
     - at least 45
     - 68.3
     - 71.8
     - 64.6
     - extracted core
     - met
   * - startup (cycles)
     - at most 10
     - 8
     - 10
     - 9
     - extracted core
     - met
   * - pad_reading (mV)
     - at most 1
     - 0.0055
     - 0.004
     - 0.031
     - extracted core
     - met
   * - model_thd (dBc)
     - printed
     - -91.3
     - 
     - 
     - model
     - printed, stretch
   * - logic_bench
     - at most 0
     - 0
     - 
     - 
     - Icarus
     - met
   * - logic_reset
     - at most 0
     - 0
     - 
     - 
     - Icarus
     - met
   * - flow_violations
     - at most 0
     - 0
     - 
     - 
     - routed controller
     - met
   * - flow_setup (ns)
     - at least 0
     - 58.9
     - 
     - 
     - routed controller
     - met
   * - flow_hold (ns)
     - at least 0
     - 0.14
     - 
     - 
     - routed controller
     - met
   * - startup_level (mV)
     - -60 to 60
     - 10.8
     - 48.9
     - -43.4
     - extracted core
     - met
   * - pm_reset_cm (deg)
     - at least 45
     - 56.8
     - 61.2
     - 52.8
     - extracted core
     - met
   * - headroom (mV)
     - at least 25
     - 34.9
     - 39.1
     - -48.2
     - schematic
     - pending
   * - headroom_vg75 (mV)
     - at least 50
     - 
     - 
     - 4.152
     - schematic
     - pending
   * - sumnode_reset (mV)
     - at least -100
     - -47.5
     - -16.6
     - -82.6
     - extracted core
     - met
   * - sumnode_hold (mV)
     - at least -150
     - -128.0
     - -118.5
     - -133.2
     - extracted core
     - met
   * - settling_fast_edge (mV)
     - at most 1
     - 0.16
     - 0.57
     - 0.46
     - extracted core
     - met
   * - s1_resistance (ohm)
     - at most 20
     - 
     - 
     - 
     - model
     - pending
   * - core_pm_hold (deg)
     - at least 55
     - 94.7
     - 105.4
     - 82.5
     - extracted core alone
     - met
   * - model_thd_agreement_db, goal (dB)
     - at most 3
     - 10.1
     - 
     - 
     - model against transistors
     - pending

.. end of results table

The headroom row is read with the opamp, its CMFB and the bias at the hold
operating point, at the corner's own hold CM, with the outputs at rest and
with 0.4 V of differential either way. The hold CM comes from the CMFB's
steady state and the charge relation of the hold (Bhasel design failures,
section 2.14). The margins of the circuit of this revision are in the
table below (headroom bench, signoff sim, schematic).

===========  =========  ====================  ====================  ====================
Corner       Hold CM    At rest               +0.4 V                -0.4 V
             (mV)       (mV, device)          (mV, device)          (mV, device)
===========  =========  ====================  ====================  ====================
typical      +8.6       94.0, XMjt            34.9, XM8n            34.9, XM8p
slow_cold    +45.8      39.1, XMp2            39.1, XMp2            39.1, XMp2
fast_hot     -40.8      45.7, XM1n            -48.2, XM8n           -48.2, XM8p
===========  =========  ====================  ====================  ====================

The output sink misses the row at fast_hot, where the swing leaves it
0.16 V. No kit NMOS at its current has a VDSAT below 0.13 V at 85 C, so
the row waits on the spread of the hold CM (Bhasel design failures,
section 1.30).

The settling error is read 40 ns into the first hold after a full-scale
step from the other sign, against the settled value of the same input. The
step comes 10 ns into reset. Its edge lasts 5 ns for the settling row and
1 ns for the project's settling_fast_edge row, which pulls the C1 top plate
furthest below ground. The settled value comes from the fifth hold of that
input, which the stopped clock stretches to 850 ns. A line is fitted to it
from 300 ns on and brought back to 40 ns, so its droop is removed, and the
hold must lie within 20 uV of that line. Both values are read on the ADC
capacitors while the ADC tracks, so the error holds what the S/H keeps of
the previous sample as well as the settling within the hold. At fast_hot
most of it is the share of the previous sample that the reset level keeps,
about 0.45 mV in the first hold after the step, and at slow_cold the main
loop still settles at 40 ns. The error with each edge and the droop of the long hold after the
5 ns steps are given in the table below (settle bench of the sign-off run,
extracted core).

===========  ==========  ==========  ================  ================
Corner       5 ns edge   1 ns edge   Droop, positive   Droop, negative
             (mV)        (mV)        hold (mV/us)      hold (mV/us)
===========  ==========  ==========  ================  ================
typical      0.16        0.16        0.023             0.026
slow_cold    0.61        0.57        0.006             0.003
fast_hot     0.46        0.46        0.009             -0.004
===========  ==========  ==========  ================  ================

6. Curves
=========

The curves below were drawn by tools/plots.py from the run folders of the
sign-off run of section 5, except two. The noise contributors come from a
schematic run of the noise bench so that the devices keep their names, and
the amplitude sweep comes from `make amplitude`. Both were run on an
earlier revision, before the sink-gate restore, and have not been repeated.

.. figure:: tone_spectrum.png

   Spectrum of the 64 hold samples of a full-scale 31/64 fs tone, tone
   bench of the sign-off run, typical corner, extracted core.

.. figure:: settle.png

   Outputs with full-scale steps of both signs and long holds, settle bench
   of the sign-off run, typical corner, extracted core.

.. figure:: startup.png

   Output common mode after power-up with the outputs released from vdd and
   from vss, startup bench of the sign-off run, at typical, slow_cold and
   fast_hot, extracted core.

.. figure:: loop.png

   Loop gain and phase of the differential and CM loops in hold and in
   reset, loop bench of the sign-off run, typical corner with slow_cold and
   fast_hot faint, extracted core.

.. figure:: noise.png

   The ten largest noise contributors in hold and in reset, noise bench,
   schematic run of an earlier revision, slow_cold at 85 C.

.. figure:: model_thd.png

   THD against input amplitude at typical, tone bench (extracted core) and
   model, with the model's three distortion terms apart (`make amplitude`).
   The transistor curve lies at the simulator's floor of about -88 to
   -93 dBc at reltol 1e-3 (section 7).

.. figure:: core_layout.png

   The drawn core, 354 um by 91 um, from layout/core.py. The input pair is
   a common-centroid ABBA array with dummies, with the replica pair beside
   it in the same rows and orientation.

7. Error model
==============

The Python model (bhasel/model.py) gives each held sample as the sum of
its error terms. Each side samples its input through S1 onto C1 with the
tracking error -(Rs + R_S1(v)) C1 dv/dt. The opamp then holds the output
v_o that solves v_o = (C1/Cf) v_s + g(v_o)/beta, where g is the opamp's own
gate difference at that output. The hold leaves the settling error of a
slew at SR followed by a time constant tau, the noise adds a Gaussian
sample of the noise estimate's sigma from a fixed seed, and each output
sits at 0.40 V plus the CM error (V2 - 0.40 V) + V_G,reset + V_G,hold /
beta_cm.

The model bench (`python3 -m bhasel.modelbench`, bench model) takes every
parameter from block runs at the corner, on the cells that sign-off
simulates, with the core extracted. The opamp's transfer is a DC sweep of
its outputs across +/-0.6 V in hold, through the DC network of the loop
bench. S1 is swept from -0.1 V to 0.45 V with a forced current. The
settling comes from steps of either sign at the gates inside the same
static hold loop, the hold time from a run of the phase generator, and the
noise from the noise bench's own estimate. THD is taken on the 64-sample
record of the tone bench without noise, since the transistor transient it is
compared with has silent devices, and SNDR on 4096 samples with every term.
The parameters and figures of the last sign-off run are given in the table
below.

.. model table, generated by tools/results_table.py

.. list-table::
   :header-rows: 1

   * - Parameter or figure
     - typical
     - slow_cold
     - fast_hot
   * - feedback factor in hold
     - 0.490
     - stopped
     - 0.489
   * - CM feedback factor in hold
     - 0.911
     - stopped
     - 0.900
   * - C1 (pF)
     - 4.00
     - stopped
     - 3.60
   * - hold slew rate, rising step (V/us)
     - 43
     - stopped
     - 40
   * - hold time constant, rising step (ns)
     - 4.53
     - stopped
     - 4.19
   * - hold to ADC sampling edge (ns)
     - 47.9
     - stopped
     - 48.4
   * - noise of one held sample (uV rms)
     - 197
     - stopped
     - 316
   * - virtual-ground CM in hold (mV)
     - 2.1
     - stopped
     - -28.7
   * - S1 at a 0.35 V input (ohm)
     - 7.0
     - stopped
     - 5.2
   * - least open-loop gain over +/-0.4 V (dB)
     - 70.4
     - stopped
     - 65.6
   * - THD of the switch term (dBc)
     - -91.6
     - stopped
     - -101.2
   * - THD of the finite-gain term (dBc)
     - -107.1
     - stopped
     - -95.3
   * - THD of the settling term (dBc)
     - -109.4
     - stopped
     - -114.1
   * - model THD, 64 samples (dBc)
     - -91.3
     - stopped
     - -93.6
   * - model SNDR, 4096 samples (dB)
     - 63.1
     - stopped
     - 59.0
   * - model hold CM error (mV)
     - +9.7
     - stopped
     - -53.4

.. end of model table

The sign-off run puts the model 10.1 dB above the transistor THD at typical
(-91.3 against -101.5 dBc), where the transistor record is near the
simulator's floor at reltol 1e-3. It read -96.1 dBc in the sign-off run of
the revision before the clock generator's present delay, and whole runs of
one revision have differed by up to 3 dB. On earlier revisions the model
lay 4.2 dB below it (-91.4 against -87.2 dBc). Runs of the sampling network
alone showed why: the model's switch term is right in size, but the
bottom-plate switch S2, which carries the tracking current and sets the
sampling instant, adds a third harmonic of the same size at nearly the
opposite phase, which the model lacks (Bhasel design failures, section
1.26). The goal of 3 dB between the model and the transistor THD at typical
therefore stays open after three recorded attempts. At fast_hot the
transistors give -70.0 dBc against the model's -93.6 dBc (section 1.27).
The model bench stops at slow_cold, where its static hold-loop step, in
which no pre-reset comes to set the sink gates back, still moves 1.0 mV
between 35 and 45 ns against the bench's own 1 mV check, so that column is
empty (signoff/pending).

8. Crossings and mismatch outside CI
====================================

The loop and settle benches were run at the crossings on the circuit of
the revision before the clock generator's present pre-reset delay, which
made the delay with a chain of 13 delay cells (Bhasel design failures,
section 2.18), with the core extracted (`signoff sim
crossings/crossings.toml loop settle` and, for fast_hot at 1.08 V,
`signoff sim signoff/bhasel.toml loop settle --corner fast_hot --at
vdd=1.08`, which runs the settle deck with 5 ns and with 1 ns edges). They
are not part of CI. The table below gives their figures, each against the
same limits as the locked rows.

=======================  =======  ========  =====  ===========  ========  =========
Crossing                 pm_hold  pm_reset  pm_cm  pm_reset_cm  settling  1 ns edge
                         (deg)    (deg)     (deg)  (deg)        (mV)      (mV)
=======================  =======  ========  =====  ===========  ========  =========
ss, 85 C, 1.08 V, bcs    87.9     88.5      66.3   53.3         0.08
sf, 27 C, 1.2 V          95.3     97.7      68.3   56.8         0.18
fs, 27 C, 1.2 V          94.5     97.8      68.3   56.9         0.20
fast_hot, 1.08 V         88.6     88.5      65.5   53.2         0.46      0.45
=======================  =======  ========  =====  ===========  ========  =========

At sf and fs ngspice found no operating point for the settle deck as it
stands (gmin stepping, source stepping and the transient operating point
all failed). Those figures therefore come from the same deck started with
the supplies ramped from 0 V over 50 ns (`--at vstart=0 --at tramp=50n`).
The 1 ns edge was run at fast_hot, 1.08 V alone among the crossings.

The cm and startup benches were last run at the crossings by `make
crossings` on an earlier revision, before the pre-reset and the sink-gate
restore, and have not been repeated. Their figures are in the table below.

=======================  =======  ========  ========
Crossing                 hold_cm  startup   level
                         (mV)     (cycles)  (mV)
=======================  =======  ========  ========
ss, 85 C, 1.08 V, bcs    +26.3    8         +20.5
sf, 27 C, 1.2 V          +21.2    10        +16.4
fs, 27 C, 1.2 V          +6.0     10        -0.3
ff, 85 C, 1.08 V, bcs    -35.3    9         -32.1
slow_cold, fixed iref    +94.7    10        +83.4
fast_hot, fixed iref     -87.6    8         -85.2
=======================  =======  ========  ========

With iref tracking rppd every crossing met every row. With a fixed 10 uA
iref the hold CM misses its 60 mV limit at slow_cold and fast_hot, because
V2 is then no longer a ratio of resistors. The iref pin must therefore be
the bandgap voltage over an rppd resistor, and the fixed-iref case stands in
signoff/pending. The hold_cm column and the mismatch figures below come from
the cm bench as it then stood, started from the latched operating point. It
now starts from zero, which at slow_cold read 52.3 mV where the old start
read 79.2 mV on that circuit (Bhasel design failures, section 2.10).

The cm bench was run with 20 mismatch samples at fast_hot by `make
mismatch`. The hold CM error ranged from -65.4 to -24.3 mV (sigma 10.7 mV,
nominal -47.3 mV), and one sample of 20 lies outside the 60 mV limit, and
mismatch samples at slow_cold exceed +60 mV as well. The locked row
hold_cm_mismatch is judged at typical (worst of 20 in the sign-off run of
section 5: +30.3 mV). The 300 samples at typical of the same target have
not been run.

The padread bench was run once with 10 mismatch samples at slow_cold, by
the command of `make padread-mismatch` (`signoff sim
crossings/padread_mismatch.toml padread --corner slow_cold --samples 10`,
extracted core), on the circuit of the previous revision, before the
sink-gate restore, and has not been repeated since. The table below gives
the reading, the running offset and the reading error of each sample.

=========  ============  ==============  ==========
Sample     Reading (mV)  Running offset  Error (mV)
                         (mV)
=========  ============  ==============  ==========
nominal    +0.0012       +0.0046         0.0034
1          -0.1236       -0.1266         0.0029
2          +2.2123       +2.2125         0.0001
3          +2.1134       +2.1416         0.0282
4          +4.5521       +4.5460         0.0062
5          -0.4507       -0.5042         0.0535
6          -0.5721       -0.5504         0.0217
7          -6.1650       -6.1013         0.0637
8          +1.3609       +1.3126         0.0484
9          -5.7469       -5.6313         0.1156
10         -1.1482       -1.1098         0.0384
=========  ============  ==============  ==========

Every sample meets the 1 mV limit of the pad_reading row, and the largest
error is 0.116 mV (sample 9). In that sample the frozen outputs differ by
-5.755 mV while the ADC sampler capacitors hold -5.63 mV in the same
freeze, so most of the error is the pedestal of the bench's ADC samplers
under mismatch, which the running offset contains because it is read on
those capacitors.
