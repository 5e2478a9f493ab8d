Bhasel settle bench: full-scale steps and long holds of each polarity
* ==============================================================================
* settle.sp : hold settling against a long hold, reset residue and droop
* ==============================================================================
.include bench/rig.spice

.param vstart = {vdd}
.param tramp  = 1n
.param vicm   = 0.15
.param ampl   = 0.2
.param tedge  = 5n

* ------------------------------------------------------------------------------
* Input steps
* ------------------------------------------------------------------------------
* The input changes 10 ns into a ph1, so the hold that follows holds the new
* value. It starts at zero, because with the extracted core ngspice found no
* operating point at slow_cold with the input at full scale, and goes to
* positive full scale from the hold at 0.5 us. The steps to negative and
* positive full scale land on the holds at 1.0 us and 2.8 us. Each step
* follows at least four ordinary holds of the other sign and is followed by
* four ordinary holds of its own input and one long hold. From 4.3 us the
* input is zero, so the last reset gives the reference residue. Every edge
* lasts tedge: the settling row reads 5 ns edges, and the fast-edge row of
* the configuration sets 1 ns, which pulls the C1 top plates furthest below
* ground in reset.
Vsp    sp     0  pwl(0 {vicm} 0.46u {vicm} {0.46u+tedge} {vicm+ampl} 0.96u {vicm+ampl} {0.96u+tedge} {vicm-ampl}
+                    2.76u {vicm-ampl} {2.76u+tedge} {vicm+ampl} 4.26u {vicm+ampl} {4.26u+tedge} {vicm})
Vsn    sn     0  pwl(0 {vicm} 0.46u {vicm} {0.46u+tedge} {vicm-ampl} 0.96u {vicm-ampl} {0.96u+tedge} {vicm+ampl}
+                    2.76u {vicm+ampl} {2.76u+tedge} {vicm-ampl} 4.26u {vicm-ampl} {4.26u+tedge} {vicm})

* ------------------------------------------------------------------------------
* Clock with two stops
* ------------------------------------------------------------------------------
* The clock stays low after its falling edges at 1.5 us and 3.3 us, so those
* holds run on for 850 ns with the ADC tracking. Each of the three sources
* gives its own run of pulses, and the others sit at 0 V meanwhile.
Vclk   clks   clkab  pulse(0 {vdd} 50n   0.2n 0.2n 49.8n {1/fs} 15)
Vclkb  clkab  clkbc  pulse(0 {vdd} 2.35u 0.2n 0.2n 49.8n {1/fs} 10)
Vclkc  clkbc  0      pulse(0 {vdd} 4.15u 0.2n 0.2n 49.8n {1/fs})

* ------------------------------------------------------------------------------
* Test controls
* ------------------------------------------------------------------------------
Vshort shorts 0  0
Vhold  holds  0  0
Ven    ens    0  0
Vsel0  sel0s  0  0
Vsel1  sel1s  0  0

.save v(adcp) v(adcn) v(xdut.ph2) v(outp) v(outn) v(xdut.ph1e)

.control
set num_threads=1
tran 0.1n 4.7u 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(adcp) v(adcn) v(xdut.ph2) v(outp) v(outn) v(xdut.ph1e)
.endc
.end
