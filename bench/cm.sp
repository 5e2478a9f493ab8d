Bhasel cm bench: hold output common mode with a full-scale tone
* ==============================================================================
* cm.sp : hold output common mode at full scale
* ==============================================================================
.include bench/rig.spice

* Every node starts at zero and the supplies ramp within the first hold, as
* in the startup bench, which the ten skipped holds allow for. Started from
* the operating point instead, the whole circuit sits latched with both
* outputs near vdd and at slow_cold was still 30 mV above its later level
* at the eleventh hold (Bhasel design failures, section 2.10).
.param vstart = 0
.param tramp  = 50n
.param fin    = {31/64*fs}
.param ampl   = 0.2
.param vicm   = 0.15
.csparam tstop  = 3.0u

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

.save v(adcp) v(adcn) v(xdut.ph2)

.control
set num_threads=1
* A 0.5 ns step limit gave the same hold CM as 0.2 ns within 0.2 mV at
* typical (hand runs of this deck) in three quarters of the time.
tran 0.5n $&tstop 0 0.5n uic
set wr_singlescale
set wr_vecnames
wrdata cm.dat v(adcp) v(adcn) v(xdut.ph2)
.endc
.end
