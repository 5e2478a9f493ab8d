Bhasel model block run: hold settling of the opamp in its switch network
* ==============================================================================
* model_settle.sp : hold steps from the reset level to either full scale
* ==============================================================================
.include bench/rig.spice

.param vstart = {vdd}
.param tramp  = 1n
.param vicm   = 0.15
.param ampl   = 0.2

* ------------------------------------------------------------------------------
* Inputs and test controls
* ------------------------------------------------------------------------------
* The input is held at positive full scale from 0.5 us, then at negative
* full scale from 1.36 us, so every hold steps from the reset level to 0.4 V
* of either sign. It starts at zero, as in the settle bench, for the
* operating point. hold is raised in ph1 at 0.87 us and 1.57 us and lowered
* 300 ns later, which stretches one hold of each sign to about 350 ns for
* its final value.
Vsp    sp     0  pwl(0 {vicm} 0.5u {vicm} 0.505u {vicm+ampl} 1.36u {vicm+ampl} 1.365u {vicm-ampl})
Vsn    sn     0  pwl(0 {vicm} 0.5u {vicm} 0.505u {vicm-ampl} 1.36u {vicm-ampl} 1.365u {vicm+ampl})
Vshort shorts 0  0
Vhold  holds  0  pwl(0 0 0.87u 0 0.8702u {vdd} 1.17u {vdd} 1.1702u 0
+                    1.57u 0 1.5702u {vdd} 1.87u {vdd} 1.8702u 0)
Ven    ens    0  0
Vsel0  sel0s  0  0
Vsel1  sel1s  0  0

.save v(outp) v(outn) v(xdut.ph2) v(clk)

.control
set num_threads=1
tran 0.1n 2.1u 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata model_settle.dat v(outp) v(outn) v(xdut.ph2) v(clk)
.endc
.end
