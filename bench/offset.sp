Bhasel offset bench: output offset in input-short
* ==============================================================================
* offset.sp : differential output offset in input-short
* ==============================================================================
.include circuit/core.spice
.include circuit/bhasel.spice
.include bench/padstandin.spice

.param fs     = 10e6
.param vicm   = 0.15
.csparam tstop  = 2.05u

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
Vdd    vdd    0  {vdd}
Vdrv   vdrv   0  {vdd}
Iref   vdd    iref {10u*260/rsh_rppd}

* ------------------------------------------------------------------------------
* Inputs at their common mode through the source resistance
* ------------------------------------------------------------------------------
Vsp    sp     0  {vicm}
Vsn    sn     0  {vicm}
Rsp    sp     inp  50
Rsn    sn     inn  50

* ------------------------------------------------------------------------------
* Clock and test controls through drivers
* ------------------------------------------------------------------------------
Vclk   clks   0  pulse(0 {vdd} 50n 0.2n 0.2n 49.8n {1/fs})
Xclkd  clk    clks        vdrv 0 sg13g2_buf_4
Vtst   tlow   0  0
Vthi   thigh  0  {vdd}
Xshort short  thigh       vdrv 0 sg13g2_buf_1
Xhold  hold   tlow        vdrv 0 sg13g2_buf_1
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

.save v(outp) v(outn) v(xdut.ph2)

.control
set num_threads=1
tran 0.1n $&tstop 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata offset.dat v(outp) v(outn) v(xdut.ph2)
.endc
.end
