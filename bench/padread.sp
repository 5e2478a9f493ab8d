Bhasel padread bench: input-short offset read through the mux and pad
* ==============================================================================
* padread.sp : pad reading of outp and outn under the test controller
* ==============================================================================
.include bench/rig.spice
.include bench/controller.spice

.param vstart = {vdd}
.param tramp  = 1n
.param vicm   = 0.15
.csparam tstop  = 2.6u

* ------------------------------------------------------------------------------
* Inputs at their common mode
* ------------------------------------------------------------------------------
Vsp    sp     0  {vicm}
Vsn    sn     0  {vicm}

* ------------------------------------------------------------------------------
* Tester
* ------------------------------------------------------------------------------
* tck rises every 500 ns from 0.6 us, so the controller runs SHORT_RUN_P,
* SHORT_P, SHORT_RUN_N and SHORT_N for one period each. The tester strobes
* the pad 50 ns before the end of SHORT_P and of SHORT_N, after equal dwells
* in hold.
Vtck   tcks   0  pulse(0 {vdd} 0.6u 0.2n 0.2n 250n 500n)
Vtrst  trsts  0  pwl(0 0 0.2u 0 0.2002u {vdd})
Vmode  modes  0  {vdd}
Vread  read   0  pwl(0 1 1.55u 1 1.5502u 0 1.6u 0 1.6002u 1 2.55u 1 2.5502u 0)

.save v(outp) v(outn) v(pad) v(read)

.control
set num_threads=1
* XSPICE lowers trtol from 7 to 1 for the whole circuit once an A device is
* in it, which cost a third more time steps here. xtrtol keeps the default of
* the other benches.
set xtrtol=7
tran 0.1n $&tstop 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata padread.dat v(outp) v(outn) v(pad) v(read)
.endc
.end
