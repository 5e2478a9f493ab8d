* ==============================================================================
* rig.spice : whole-circuit test rig of the transient decks
* ==============================================================================
* Each deck sets vstart and tramp, and gives the sources sp, sn, clks,
* shorts, holds, ens, sel0s and sel1s. The supplies ramp from vstart to vdd
* over tramp.
.include circuit/core.spice
.include circuit/bhasel.spice
.include bench/adc.spice
.include bench/padstandin.spice

.param fs = 10e6

* A 1 Tohm shunt from every node to ground lets source stepping find the
* operating point at slow_cold, where it failed with the input-short
* switch's off dummy in place (Bhasel design failures, section 2.10). It
* drains a held 0.4 V on 1 pF by 20 nV in a 50 ns hold.
.option rshunt=1e12

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
* iref is the bandgap voltage across an rppd resistor, so it scales as
* 1/rsh_rppd and V2 = iref R stays a ratio of resistors. iref_fixed = 1
* holds it at 10 uA instead, for the fixed-iref crossing.
.param iref_fixed = 0
.param iref_nom   = {10u*(iref_fixed + (1 - iref_fixed)*260/rsh_rppd)}
Vdd    vdd    0  pwl(0 {vstart} {tramp} {vdd})
Vdrv   vdrv   0  pwl(0 {vstart} {tramp} {vdd})
Iref   vdd    iref pwl(0 {vstart/vdd*iref_nom} {tramp} {iref_nom})
.global sub!
Vsub   sub!   0  0

* ------------------------------------------------------------------------------
* Source resistance
* ------------------------------------------------------------------------------
Rsp    sp     inp  50
Rsn    sn     inn  50

* ------------------------------------------------------------------------------
* Clock and test-control drivers
* ------------------------------------------------------------------------------
Xclkd  clk    clks        vdrv 0 sg13g2_buf_4
Xshort short  shorts      vdrv 0 sg13g2_buf_1
Xhold  hold   holds       vdrv 0 sg13g2_buf_1
Xen    en     ens         vdrv 0 sg13g2_buf_1
Xsel0  sel0   sel0s       vdrv 0 sg13g2_buf_1
Xsel1  sel1   sel1s       vdrv 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
Xdut   vdd 0 inp inn outp outn clk iref short hold en sel0 sel1 padcore bhasel

* ------------------------------------------------------------------------------
* ADC load
* ------------------------------------------------------------------------------
* track is ph2 ANDed with the inverted clock. The sampler closes only once
* ph2 has risen, after ph1e has opened S2 and S3, because its capacitor
* still holds the last sample and would kick the reset level that Cf
* stores. It opens at the clk rising edge, ahead of the ph2 falling edge
* that the phase generator derives from the same edge.
Xclkb  clkb   clk         vdrv 0 sg13g2_inv_1
Xtrack track  xdut.ph2 clkb vdrv 0 sg13g2_and2_1
Xadcp  outp   adcp   track       adcsampler
Xadcn  outn   adcn   track       adcsampler

* ------------------------------------------------------------------------------
* Pad and tester
* ------------------------------------------------------------------------------
* The kit's sg13g2_IOPadAnalog stalls the ngspice time step when the mux first
* drives it, so the mux drives the lumped stand-in (Bhasel design failures,
* section 2.1).
Xpad   padcore pad        padstandin
Rtest  pad    0  10meg
Ctest  pad    0  10p
