Bhasel padread bench: input-short offset read through the mux and pad
* ==============================================================================
* padread.sp : pad reading of outp and outn under the test controller
* ==============================================================================
.include bench/rig.spice
.include bench/controller.spice

.param vstart = {vdd}
.param tramp  = 1n
.param vicm   = 0.15

* ------------------------------------------------------------------------------
* Tester timing
* ------------------------------------------------------------------------------
* Each tck edge comes 25 ns after a falling clk edge, clear of the edge on
* which the hold synchroniser loads. The S/H runs in normal operation until
* tck_first, long enough to settle from power-up.
.param tck_period = 400n
.param tck_first  = 1.225u
.param strobe     = 50n
.param read_p1    = {tck_first + 4*tck_period - strobe}
.param read_n     = {read_p1 + tck_period}
.param read_p2    = {read_n + tck_period}
.csparam tstop    = {tck_first + 6*tck_period}

* ------------------------------------------------------------------------------
* Inputs at their common mode
* ------------------------------------------------------------------------------
Vsp    sp     0  {vicm}
Vsn    sn     0  {vicm}
Vclk   clks   0  pulse(0 {vdd} 50n 0.2n 0.2n 49.8n {1/fs})

* ------------------------------------------------------------------------------
* Tester
* ------------------------------------------------------------------------------
* The controller steps through SHORT_RUN, SHORT_FREEZE, SHORT_SETTLE,
* SHORT_P1, SHORT_N and SHORT_P2, one tck period each. The tester strobes the pad on the
* falling edges of v(read), late in each of the three reading states.
Vtck   tcks   0  pulse(0 {vdd} {tck_first} 0.2n 0.2n {tck_period/2 - 0.2n} {tck_period})
Vtrst  trsts  0  pwl(0 0 0.2u 0 0.2002u {vdd})
Vmode  modes  0  {vdd}
Vread  read   0  pwl(0 1 {read_p1} 1 {read_p1 + 0.2n} 0 {read_p1 + strobe} 0
+                    {read_p1 + strobe + 0.2n} 1 {read_n} 1 {read_n + 0.2n} 0
+                    {read_n + strobe} 0 {read_n + strobe + 0.2n} 1
+                    {read_p2} 1 {read_p2 + 0.2n} 0)

.save v(adcp) v(adcn) v(xdut.ph2) v(short) v(pad) v(read) v(outp) v(outn)

.control
set num_threads=1
* XSPICE lowers trtol from 7 to 1 for the whole circuit once an A device is
* in it, which cost a third more time steps here. xtrtol keeps the default of
* the other benches.
set xtrtol=7
tran 0.1n $&tstop 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata padread.dat v(adcp) v(adcn) v(xdut.ph2) v(short) v(pad) v(read) v(outp) v(outn)
.endc
.end
