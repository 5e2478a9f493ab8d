Bhasel settle bench: full-scale steps into long holds, both polarities
* ==============================================================================
* settle.sp : hold settling and reset residue after full scale
* ==============================================================================
.include bench/rig.spice

.param vstart = {vdd}
.param tramp  = 1n
.param vicm   = 0.15
.param ampl   = 0.2

* ------------------------------------------------------------------------------
* Input steps and test controls
* ------------------------------------------------------------------------------
* The input steps early in the ph1 that samples for each long hold, so the
* hold before it holds full scale of the other sign and the long hold is a
* 0.8 V differential step. The long holds from 1.0 us and 2.0 us go negative
* and positive. From 2.36 us the input is zero, so the last reset gives the
* reference residue. hold is raised in ph1 and lowered 300 ns later, and the
* synchroniser stretches one hold phase to about 350 ns. The input starts at
* zero, because with the extracted core ngspice found no operating point at
* slow_cold with the input at full scale.
Vsp    sp     0  pwl(0 {vicm} 0.5u {vicm} 0.505u {vicm+ampl} 0.96u {vicm+ampl} 0.965u {vicm-ampl}
+                    1.96u {vicm-ampl} 1.965u {vicm+ampl} 2.36u {vicm+ampl} 2.365u {vicm})
Vsn    sn     0  pwl(0 {vicm} 0.5u {vicm} 0.505u {vicm-ampl} 0.96u {vicm-ampl} 0.965u {vicm+ampl}
+                    1.96u {vicm+ampl} 1.965u {vicm-ampl} 2.36u {vicm-ampl} 2.365u {vicm})
Vshort shorts 0  0
Vhold  holds  0  pwl(0 0 0.87u 0 0.8702u {vdd} 1.17u {vdd} 1.1702u 0
+                    1.87u 0 1.8702u {vdd} 2.17u {vdd} 2.1702u 0)
Ven    ens    0  0
Vsel0  sel0s  0  0
Vsel1  sel1s  0  0

.save v(adcp) v(adcn) v(xdut.ph2) v(outp) v(outn) v(xdut.ph1e)

.control
set num_threads=1
tran 0.1n 2.9u 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(adcp) v(adcn) v(xdut.ph2) v(outp) v(outn) v(xdut.ph1e)
.endc
.end
