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

============  =========  ==================================================
Pin           Direction  Function
============  =========  ==================================================
vdd, vss      supply     1.2 V core rail and ground
inp, inn      input      differential input, common mode -0.05 V to 0.35 V
outp, outn    output     held output to the ADC, common mode 0.40 V
clk           input      10 MHz clock, hold phase while clk is low
iref          input      10 uA at typical, the bandgap voltage over an rppd resistor
test_short    input      both C1 input plates take inp, input-short test
test_hold     input      freezes the S/H in hold, synchronised to clk
test_en       input      connects the selected node to the pad
test_sel0/1   input      selects outp, outn, tail or tail_ref
pad           analog     core side of the analog pad
============  =========  ==================================================

3. Operation
============

In ph1 the input is sampled on C1 against ground, Cf is charged between
ground and the output, and the opamp is closed in unity gain through the
level-shift capacitor C2, so the output rests at V2 above the virtual
ground. The early phase ph1e opens S2 and S3 before S1 and the reset loop
open, which freezes the sampled charge. In ph2 the bottom plates of C1 and
Cf join the virtual ground, the two C1 input plates are shorted together,
and C2 is recharged to V2. The differential charge of C1 moves onto Cf,
and the output common mode is V2 plus three times the virtual-ground common
mode in both phases.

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
==========================  =========  ==========================================

Because iref is the bandgap voltage over an rppd resistor, it scales as
1/R and V2 = iref R is a ratio of resistors. A fixed 10 uA moves the hold
CM by the rppd spread over three, which the fixed-iref crossing of the
characteristics records.

4. Test access
==============

The test inputs are driven by the SystemVerilog controller, which is not
built yet. In input-short both C1 input plates take inp, so the held
differential output is the offset. test_hold freezes the part in hold on a
falling clk edge, and the mux then puts the selected node on the pad through
a transmission gate of about 600 ohm at the slow corner. Both outputs are
read after equal dwells in hold, so hold droop cancels from their
difference.

5. Characteristics
==================

The table of results in the README is the datasheet's table of
characteristics, from the last whole sign-off run. The curves below come
from the same run folders and were drawn by tools/plots.py.

.. figure:: tone_spectrum.png

   Spectrum of the 64 hold samples of a full-scale 31/64 fs tone, tone
   bench, typical corner, extracted core.

.. figure:: settle.png

   Outputs with full-scale steps of both signs and long holds, settle bench,
   typical corner, extracted core.

.. figure:: startup.png

   Output common mode after power-up with the outputs released from vdd and
   from vss, startup bench, typical corner, extracted core.

.. figure:: core_layout.png

   The drawn core, 295 um by 89 um, from layout/core.py. The input pair is
   a common-centroid ABBA array with dummies, with the replica pair beside
   it in the same rows and orientation.

6. Crossings and mismatch outside CI
====================================

The crossings below were run once by `make crossings` on the circuit of
this revision, with the core extracted. They are not part of CI. The table
gives the figures of the loop, cm, startup and settle benches, each against
the same limits as the locked rows.

=======================  =======  =====  ========  =======  =======  ========  ========
Crossing                 pm_hold  pm_cm  pm_reset  hold_cm  startup  level     settling
                         (deg)    (deg)  _cm (deg) (mV)     (cycles) (mV)      (mV)
=======================  =======  =====  ========  =======  =======  ========  ========
ss, 85 C, 1.08 V, bcs    87.5     67.4   55.9      +26.3    8        +20.5     0.09
sf, 27 C, 1.2 V          95.0     70.1   60.7      +21.2    10       +16.4     0.29
fs, 27 C, 1.2 V          94.3     70.2   61.3      +6.0     10       -0.3      0.58
ff, 85 C, 1.08 V, bcs    88.4     67.0   57.0      -35.3    9        -32.1     0.36
slow_cold, fixed iref    not run  -      -         +94.7    10       +83.4     0.21
fast_hot, fixed iref     not run  -      -         -87.6    8        -85.2     0.60
=======================  =======  =====  ========  =======  =======  ========  ========

Every crossing meets every row with iref tracking rppd. With a fixed 10 uA
iref the hold CM misses its 60 mV limit at slow_cold and fast_hot, because
V2 is then no longer a ratio of resistors. The iref pin must therefore be
the bandgap voltage over an rppd resistor, and the fixed-iref case stands in
signoff/pending.

The cm bench was run with 20 mismatch samples at fast_hot by `make
mismatch`. The hold CM error ranged from -65.4 to -24.3 mV (sigma 10.7 mV,
nominal -47.3 mV), and one sample of 20 lies outside the 60 mV limit. The
locked row hold_cm_mismatch is judged at typical (worst of 20: +38.9 mV).
The 300 samples at typical of the same target have not been run.
