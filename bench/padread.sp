Bhasel padread bench: input-short offset read through the mux and pad
* ==============================================================================
* padread.sp : pad reading of outp and outn after equal dwells
* ==============================================================================
.include circuit/core.spice
.include circuit/bhasel.spice
.include bench/padstandin.spice

.param fs     = 10e6
.param vicm   = 0.15
.csparam tstop  = 4.6u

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
* The S/H runs in input-short, freezes, and the pad shows outp. It then runs
* again and freezes for the same dwell before the pad shows outn. Both
* readings are taken 0.95 us after their hold begins at 1.6 us and 3.6 us.
Vtst   tlow   0  0
Vthi   thigh  0  {vdd}
Vholds holds  0  pwl(0 0 1.47u 0 1.4702u {vdd} 2.57u {vdd} 2.5702u 0
+                    3.47u 0 3.4702u {vdd})
Vens   ens    0  pwl(0 0 1.65u 0 1.6502u {vdd} 2.56u {vdd} 2.5602u 0
+                    3.65u 0 3.6502u {vdd})
Vsel0s sel0s  0  pwl(0 0 3.0u 0 3.0002u {vdd})
Vread  read   0  pwl(0 1 2.55u 1 2.5502u 0 2.6u 0 2.6002u 1 4.55u 1 4.5502u 0)
Xshort short  thigh       vdrv 0 sg13g2_buf_1
Xhold  hold   holds       vdrv 0 sg13g2_buf_1
Xen    en     ens         vdrv 0 sg13g2_buf_1
Xsel0  sel0   sel0s       vdrv 0 sg13g2_buf_1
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

.save v(outp) v(outn) v(pad) v(read)

.control
set num_threads=1
tran 0.1n $&tstop 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata padread.dat v(outp) v(outn) v(pad) v(read)
.endc
.end
