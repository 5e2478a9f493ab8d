Bhasel padread bench: input-short offset read through the mux and pad
* ==============================================================================
* padread.sp : pad reading of outp and outn after equal dwells
* ==============================================================================
.include bench/rig.spice

.param vstart = {vdd}
.param tramp  = 1n
.param vicm   = 0.15
.csparam tstop  = 4.6u

* ------------------------------------------------------------------------------
* Inputs at their common mode and the tester sequence
* ------------------------------------------------------------------------------
* The S/H runs in input-short, freezes, and the pad shows outp. It then runs
* again and freezes for the same dwell before the pad shows outn. Both
* readings are taken 0.95 us after their hold begins at 1.6 us and 3.6 us.
Vsp    sp     0  {vicm}
Vsn    sn     0  {vicm}
Vshort shorts 0  {vdd}
Vhold  holds  0  pwl(0 0 1.47u 0 1.4702u {vdd} 2.57u {vdd} 2.5702u 0
+                    3.47u 0 3.4702u {vdd})
Ven    ens    0  pwl(0 0 1.65u 0 1.6502u {vdd} 2.56u {vdd} 2.5602u 0
+                    3.65u 0 3.6502u {vdd})
Vsel0  sel0s  0  pwl(0 0 3.0u 0 3.0002u {vdd})
Vsel1  sel1s  0  0
Vread  read   0  pwl(0 1 2.55u 1 2.5502u 0 2.6u 0 2.6002u 1 4.55u 1 4.5502u 0)

.save v(outp) v(outn) v(pad) v(read)

.control
set num_threads=1
tran 0.1n $&tstop 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata padread.dat v(outp) v(outn) v(pad) v(read)
.endc
.end
