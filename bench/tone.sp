Bhasel tone bench: 31/64 fs coherent tone sampled by the whole circuit
* ==============================================================================
* tone.sp : coherent tone, SINAD, THD and supply power
* ==============================================================================
.include bench/rig.spice

.param vstart = {vdd}
.param tramp  = 1n
.param fin    = {31/64*fs}
.param ampl   = 0.2
.param vicm   = 0.15
* The record is the last 64 holds; the twelve holds before 1.2 us are left
* for the start, and 66 cycles after it leave two holds to spare. Supply
* power is the mean over the same span.
.csparam tstart = 1.2u
.csparam tstop  = {1.2u + 66/10e6}

* ------------------------------------------------------------------------------
* Input tone and test controls
* ------------------------------------------------------------------------------
Vsp    sp     0  sin({vicm} {ampl} {fin} 0 0 0)
Vsn    sn     0  sin({vicm} {ampl} {fin} 0 0 180)
Vclk   clks   0  pulse(0 {vdd} 50n 0.2n 0.2n 49.8n {1/fs})
Vshort shorts 0  0
Vhold  holds  0  0
Ven    ens    0  0
Vsel0  sel0s  0  0
Vsel1  sel1s  0  0

.save v(adcp) v(adcn) v(xdut.ph2) v(vdd) i(vdd)

.control
set num_threads=1
tran 0.1n $&tstop 0 0.2n
meas tran idd  avg i(vdd) from=$&tstart to=$&tstop
meas tran vsup avg v(vdd) from=$&tstart to=$&tstop
let power_mw = -idd*vsup*1e3
echo "power_mw = $&power_mw"
set wr_singlescale
set wr_vecnames
wrdata tone.dat v(adcp) v(adcn) v(xdut.ph2)
.endc
.end
