Bhasel sumnode bench: summing-node dips at the two phase changes
* ==============================================================================
* sumnode.sp : lowest summing-node voltage after each phase change
* ==============================================================================
.include bench/rig.spice

* A full-scale tone from the operating point. Its samples nearly alternate in
* sign, so every reset starts from a full-scale hold of either sign. The
* measurement skips the first microsecond.
.param vstart = {vdd}
.param tramp  = 1n
.param fin    = {31/64*fs}
.param ampl   = 0.2
.param vicm   = 0.15
.csparam tstop  = 2.0u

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

* The clock, the phases and the ADC track signal are saved for the timing
* table of the datasheet.
.save v(xdut.gp) v(xdut.gn) v(xdut.ph1) v(xdut.ph2) v(clk) v(track) v(xdut.ph1e) v(xdut.pr)

.control
set num_threads=1
* The dips last a nanosecond or two, so the step is held to 0.1 ns.
tran 0.1n $&tstop 0 0.1n
set wr_singlescale
set wr_vecnames
wrdata sumnode.dat v(xdut.gp) v(xdut.gn) v(xdut.ph1) v(xdut.ph2) v(clk) v(track) v(xdut.ph1e) v(xdut.pr)
.endc
.end
