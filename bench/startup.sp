Bhasel startup bench: power-up with the outputs held at either rail
* ==============================================================================
* startup.sp : cycles to a settled hold common mode
* ==============================================================================
.include circuit/core.spice
.include circuit/bhasel.spice
.include bench/padstandin.spice

.param fs     = 10e6
.param fin    = {31/64*fs}
.param ampl   = 0.2
.param vicm   = 0.15
.csparam tstop  = 2.05u
.param rail   = 1
.param tramp  = 50n

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
* Every node starts at zero, the CMFB capacitors, V2 and C2 included. The
* supply ramps within the first hold, so counting holds from the start of
* the file counts from supply-valid, at most one cycle early.
Vdd    vdd    0  pwl(0 0 {tramp} {vdd})
Vdrv   vdrv   0  pwl(0 0 {tramp} {vdd})
Iref   vdd    iref pwl(0 0 {tramp} {10u*260/rsh_rppd})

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

* ------------------------------------------------------------------------------
* Output clamps
* ------------------------------------------------------------------------------
* Bench switches hold both outputs at the rail chosen by rail until 100 ns,
* after the supply is valid.
Vrail  railv  0  pwl(0 0 {tramp} {rail*vdd})
Vrel   relc   0  pwl(0 1 100n 1 100.2n 0)
Sclp   outp   railv relc 0 clamp
Scln   outn   railv relc 0 clamp
.model clamp sw vt=0.5 vh=0.1 ron=10 roff=1e12
.global sub!
Vsub   sub!   0  0
Xpad   padcore pad    padstandin
Rtest  pad    0  10meg
Ctest  pad    0  10p

.save v(outp) v(outn) v(xdut.ph2)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n $&tstop 0 0.2n uic
wrdata startup_vdd.dat v(outp) v(outn) v(xdut.ph2)
alterparam rail = 0
reset
tran 0.1n $&tstop 0 0.2n uic
wrdata startup_vss.dat v(outp) v(outn) v(xdut.ph2)
.endc
.end
