Bhasel cm bench: hold output common mode with a full-scale tone
* ==============================================================================
* cm.sp : hold output common mode at full scale
* ==============================================================================
.include bench/rig.spice

.param vstart = {vdd}
.param tramp  = 1n
.param fin    = {31/64*fs}
.param ampl   = 0.2
.param vicm   = 0.15
.csparam tstop  = 3.0u

* ------------------------------------------------------------------------------
* Input tone and test controls
* ------------------------------------------------------------------------------
Vsp    sp     0  sin({vicm} {ampl} {fin} 0 0 0)
Vsn    sn     0  sin({vicm} {ampl} {fin} 0 0 180)
Vshort shorts 0  0
Vhold  holds  0  0
Ven    ens    0  0
Vsel0  sel0s  0  0
Vsel1  sel1s  0  0

.save v(adcp) v(adcn) v(xdut.ph2)

.control
set num_threads=1
tran 0.1n $&tstop 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata cm.dat v(adcp) v(adcn) v(xdut.ph2)
.endc
.end
