Bhasel model block run: hold settling of the opamp in its switch network
* ==============================================================================
* model_settle.sp : hold steps from the reset level to either full scale
* ==============================================================================
.include bench/adc.spice
.include bench/padstandin.spice

* The input is held at positive full scale from 0.5 us, then at negative
* full scale, so every hold steps from the reset level to 0.4 V of either
* sign. It starts at zero, as in the settle bench, for the operating point. hold is
* raised in ph1 at 0.87 us and 1.87 us and lowered 300 ns later, which
* stretches one hold phase of each sign to about 350 ns for its final value.

.param fs    = 10e6
.param vicm  = 0.15
.param ampl  = 0.2

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
Vdd    vdd    0  {vdd}
Vdrv   vdrv   0  {vdd}
Iref   vdd    iref {10u*260/rsh_rppd}
.global sub!
Vsub   sub!   0  0

* ------------------------------------------------------------------------------
* Inputs, clock and hold
* ------------------------------------------------------------------------------
Vsp    sp     0  pwl(0 {vicm} 0.5u {vicm} 0.505u {vicm+ampl} 1.465u {vicm+ampl} 1.47u {vicm-ampl})
Vsn    sn     0  pwl(0 {vicm} 0.5u {vicm} 0.505u {vicm-ampl} 1.465u {vicm-ampl} 1.47u {vicm+ampl})
Rsp    sp     inp  50
Rsn    sn     inn  50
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
* Blocks
* ------------------------------------------------------------------------------
Xbias  vdd 0 iref vbp vbnc vcmb v2                                      bias
Xcore  vdd 0 gp gn outp outn tail tail_ref vcmb vbp iref vbnc v2 ph1 ph1b ph2 ph2b core
Xsw    vdd 0 inp inn gp gn outp outn v2 ph1 ph1e ph2 short              switches
Xclk   vdd 0 clk hold ph1 ph1e ph2 ph1b ph2b                            clkgen
Xmux   vdd 0 outp outn tail tail_ref en sel0 sel1 padcore               testmux

* ------------------------------------------------------------------------------
* ADC load, pad and tester
* ------------------------------------------------------------------------------
Xclkb  clkb   clk         vdrv 0 sg13g2_inv_1
Xtrack track  ph2  clkb   vdrv 0 sg13g2_and2_1
Xadcp  outp   adcp   track      adcsampler
Xadcn  outn   adcn   track      adcsampler
Xpad   padcore pad   padstandin
Rtest  pad    0  10meg
Ctest  pad    0  10p

.save v(outp) v(outn) v(ph2) v(clk)

.control
set num_threads=1
tran 0.1n 2.4u 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata model_settle.dat v(outp) v(outn) v(ph2) v(clk)
.endc
.end
