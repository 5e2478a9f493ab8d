Bhasel tone bench: 31/64 fs coherent tone sampled by the whole circuit
* ==============================================================================
* tone.sp : coherent tone, SINAD, THD and supply power
* ==============================================================================
.include circuit/core.spice
.include circuit/bhasel.spice
.include bench/padstandin.spice

.param fs     = 10e6
.param fin    = {31/64*fs}
.param ampl   = 0.2
.param vicm   = 0.15
.csparam tstart = 1.2u
.csparam tstop  = {1.2u + 80/10e6}

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
Vdd    vdd    0  {vdd}
Vdrv   vdrv   0  {vdd}
Iref   vdd    iref {10u*260/rsh_rppd}

* ------------------------------------------------------------------------------
* Input tone through the source resistance
* ------------------------------------------------------------------------------
Vsp    sp     0  sin({vicm} {ampl} {fin} 0 0 0)
Vsn    sn     0  sin({vicm} {ampl} {fin} 0 0 180)
Rsp    sp     inp  50
Rsn    sn     inn  50

* ------------------------------------------------------------------------------
* Clock and test controls through drivers
* ------------------------------------------------------------------------------
Vclk   clks   0  pulse(0 {vdd} 50n 0.2n 0.2n 49.8n {1/fs})
Xclkd  clk    clks        vdrv 0 sg13g2_buf_4
Vtst   tlow   0  0
Xshort short  tlow        vdrv 0 sg13g2_buf_1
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

.save v(outp) v(outn) v(xdut.ph2) v(vdd) i(vdd)

.control
set num_threads=1
tran 0.1n $&tstop 0 0.2n
meas tran idd  avg i(vdd) from=$&tstart to=$&tstop
meas tran vsup avg v(vdd) from=$&tstart to=$&tstop
let power_mw = -idd*vsup*1e3
echo "power_mw = $&power_mw"
set wr_singlescale
set wr_vecnames
wrdata tone.dat v(outp) v(outn) v(xdut.ph2)
.endc
.end
