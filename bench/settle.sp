Bhasel settle bench: full-scale steps between ordinary holds, both polarities
* ==============================================================================
* settle.sp : hold settling, reset residue and frozen-hold droop
* ==============================================================================
.include bench/rig.spice

.param vstart = {vdd}
.param tramp  = 1n
.param vicm   = 0.15
.param ampl   = 0.2

* ------------------------------------------------------------------------------
* Input steps and test controls
* ------------------------------------------------------------------------------
* The input changes 10 ns into a ph1, so the hold that follows holds the new
* value. It starts at zero, because with the extracted core ngspice found no
* operating point at slow_cold with the input at full scale, and goes to
* positive full scale from the hold at 0.5 us. The steps to negative and
* positive full scale land on the holds at 1.0 us and 2.4 us, each after
* at least four ordinary holds of the other sign, and each is followed by
* five ordinary holds of its own input. hold is raised in ph1 and lowered
* 300 ns later, and the synchroniser stretches one hold phase to about
* 350 ns, so the holds from 1.6 us and 3.0 us are long frozen holds at
* negative and positive full scale. From 3.4 us the input is zero, so the
* last reset gives the reference residue.
Vsp    sp     0  pwl(0 {vicm} 0.46u {vicm} 0.465u {vicm+ampl} 0.96u {vicm+ampl} 0.965u {vicm-ampl}
+                    2.36u {vicm-ampl} 2.365u {vicm+ampl} 3.36u {vicm+ampl} 3.365u {vicm})
Vsn    sn     0  pwl(0 {vicm} 0.46u {vicm} 0.465u {vicm-ampl} 0.96u {vicm-ampl} 0.965u {vicm+ampl}
+                    2.36u {vicm+ampl} 2.365u {vicm-ampl} 3.36u {vicm-ampl} 3.365u {vicm})
Vshort shorts 0  0
Vhold  holds  0  pwl(0 0 1.47u 0 1.4702u {vdd} 1.77u {vdd} 1.7702u 0
+                    2.87u 0 2.8702u {vdd} 3.17u {vdd} 3.1702u 0)
Ven    ens    0  0
Vsel0  sel0s  0  0
Vsel1  sel1s  0  0

.save v(adcp) v(adcn) v(xdut.ph2) v(outp) v(outn) v(xdut.ph1e)

.control
set num_threads=1
tran 0.1n 3.9u 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(adcp) v(adcn) v(xdut.ph2) v(outp) v(outn) v(xdut.ph1e)
.endc
.end
