Bhasel offset bench: output offset in input-short
* ==============================================================================
* offset.sp : differential output offset in input-short
* ==============================================================================
.include bench/rig.spice
.include bench/controller.spice

.param vstart = {vdd}
.param tramp  = 1n
.param vicm   = 0.15
.csparam tstop  = 2.0u

* ------------------------------------------------------------------------------
* Inputs at their common mode
* ------------------------------------------------------------------------------
Vsp    sp     0  {vicm}
Vsn    sn     0  {vicm}
Vclk   clks   0  pulse(0 {vdd} 50n 0.2n 0.2n 49.8n {1/fs})

* ------------------------------------------------------------------------------
* Tester
* ------------------------------------------------------------------------------
* One tck edge at 60 ns takes the controller to SHORT_RUN, where the S/H
* runs in input-short, and there it stays.
Vtck   tcks   0  pwl(0 0 60n 0 60.2n {vdd})
Vtrst  trsts  0  pwl(0 0 20n 0 20.2n {vdd})
Vmode  modes  0  {vdd}

.save v(adcp) v(adcn) v(xdut.ph2)

.control
set num_threads=1
* XSPICE lowers trtol from 7 to 1 for the whole circuit once an A device is
* in it, which cost a third more time steps here. xtrtol keeps the default of
* the other benches.
set xtrtol=7
* A 0.5 ns step limit gave the same offset as 0.2 ns within 0.01 uV at
* typical (hand runs of this deck) in three quarters of the time.
tran 0.5n $&tstop 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata offset.dat v(adcp) v(adcn) v(xdut.ph2)
.endc
.end
