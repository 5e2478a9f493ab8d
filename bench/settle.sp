Bhasel settle bench: full-scale steps into long holds, both polarities
* ==============================================================================
* settle.sp : hold settling and reset residue after full scale
* ==============================================================================
.include circuit/core.spice
.include circuit/bhasel.spice
.include bench/padstandin.spice

.param fs   = 10e6
.param vicm = 0.15
.param ampl = 0.2

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
Vdd    vdd    0  {vdd}
Vdrv   vdrv   0  {vdd}
Iref   vdd    iref {10u*260/rsh_rppd}

* ------------------------------------------------------------------------------
* Input steps through the source resistance
* ------------------------------------------------------------------------------
* The input is positive full scale until 1.6 us and negative after it. The
* long holds from 1.0 us and 2.0 us each step from the reset level to a
* full-scale sample, 0.8 V from the other polarity's hold.
Vsp    sp     0  pwl(0 {vicm+ampl} 1.6u {vicm+ampl} 1.61u {vicm-ampl})
Vsn    sn     0  pwl(0 {vicm-ampl} 1.6u {vicm-ampl} 1.61u {vicm+ampl})
Rsp    sp     inp  50
Rsn    sn     inn  50

* ------------------------------------------------------------------------------
* Clock and test controls through drivers
* ------------------------------------------------------------------------------
* hold is raised in ph1 and lowered 300 ns later, so the synchroniser
* stretches one hold phase to about 350 ns.
Vclk   clks   0  pulse(0 {vdd} 50n 0.2n 0.2n 49.8n {1/fs})
Xclkd  clk    clks        vdrv 0 sg13g2_buf_4
Vhold  holds  0  pwl(0 0 0.87u 0 0.8702u {vdd} 1.17u {vdd} 1.1702u 0
+                    1.87u 0 1.8702u {vdd} 2.17u {vdd} 2.1702u 0)
Xhold  hold   holds       vdrv 0 sg13g2_buf_1
Vtst   tlow   0  0
Xshort short  tlow        vdrv 0 sg13g2_buf_1
Xen    en     tlow        vdrv 0 sg13g2_buf_1
Xsel0  sel0   tlow        vdrv 0 sg13g2_buf_1
Xsel1  sel1   tlow        vdrv 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Circuit, ADC load, pad and tester
* ------------------------------------------------------------------------------
Xdut   vdd 0 inp inn outp outn clk iref short hold en sel0 sel1 padcore bhasel
Cadcp  outp   0  0.5p
Cadcn  outn   0  0.5p
.global sub!
Vsub   sub!   0  0
Xpad   padcore pad    padstandin
Rtest  pad    0  10meg
Ctest  pad    0  10p

.save v(outp) v(outn) v(xdut.ph2) v(xdut.ph1e)

.control
set num_threads=1
tran 0.1n 2.9u 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(outp) v(outn) v(xdut.ph2) v(xdut.ph1e)
.endc
.end
