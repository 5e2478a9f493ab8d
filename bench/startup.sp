Bhasel startup bench: power-up with the outputs held at either rail
* ==============================================================================
* startup.sp : cycles to a settled hold common mode
* ==============================================================================
.include bench/rig.spice

* Every node starts at zero, the CMFB capacitors, V2 and C2 included. The
* supplies ramp within the first hold, so counting holds from the start of
* the file counts from supply-valid, at most one cycle early. Each rail
* gets 81 holds: the count is read against the settled CM of the last 64,
* and the measurement refuses fewer than 80. Cut to 80 holds, the 96-hold
* records of a whole sign-off run gave the same counts at every corner and
* final levels within 0.03 mV.
.param vstart = 0
.param tramp  = 50n
.param fin    = {31/64*fs}
.param ampl   = 0.2
.param vicm   = 0.15
.param rail   = 1
.csparam tstop  = 8.1u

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

.save v(adcp) v(adcn) v(xdut.ph2) v(xdut.v2)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* A 0.5 ns step limit gave the same counts and V2 at cycle 10 as 0.2 ns at
* typical, with hold CMs within 0.7 mV from hold 6 on and 0.2 mV from hold
* 10 on, in 12 minutes against 16 (runs of this deck, schematic core).
tran 0.1n $&tstop 0 0.5n uic
wrdata startup_vdd.dat v(adcp) v(adcn) v(xdut.ph2) v(xdut.v2)
alterparam rail = 0
reset
tran 0.1n $&tstop 0 0.5n uic
wrdata startup_vss.dat v(adcp) v(adcn) v(xdut.ph2) v(xdut.v2)
.endc
.end
