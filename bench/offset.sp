Bhasel offset bench: output offset in input-short
* ==============================================================================
* offset.sp : differential output offset in input-short
* ==============================================================================
.include bench/rig.spice

.param vstart = {vdd}
.param tramp  = 1n
.param vicm   = 0.15
.csparam tstop  = 2.0u

* ------------------------------------------------------------------------------
* Inputs at their common mode, input-short asserted
* ------------------------------------------------------------------------------
Vsp    sp     0  {vicm}
Vsn    sn     0  {vicm}
Vshort shorts 0  {vdd}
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
wrdata offset.dat v(adcp) v(adcn) v(xdut.ph2)
.endc
.end
