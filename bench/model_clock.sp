Bhasel model block run: hold time from the phase generator
* ==============================================================================
* model_clock.sp : time from the start of hold to the ADC sampling edge
* ==============================================================================
* The phase generator drives the switch network as its load. The ADC's
* sampler opens at the clk rising edge, so the hold that the model settles
* in runs from ph2 rising to that edge.

.param fs   = 10e6
.param vicm = 0.15

* ------------------------------------------------------------------------------
* Supplies, clock and inputs
* ------------------------------------------------------------------------------
Vdd    vdd    0  {vdd}
Vdrv   vdrv   0  {vdd}
.global sub!
Vsub   sub!   0  0
Vclk   clks   0  pulse(0 {vdd} 50n 0.2n 0.2n 49.8n {1/fs})
Xclkd  clk    clks   vdrv 0 sg13g2_buf_4
Vlow   low    0  0
Xhold  hold   low    vdrv 0 sg13g2_buf_1
Xshort short  low    vdrv 0 sg13g2_buf_1
Vinp   inp    0  {vicm}
Vinn   inn    0  {vicm}
Voutp  outp   0  0.4
Voutn  outn   0  0.4
Vv2    v2     0  0.4

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
Xclk   vdd 0 clk hold ph1 ph1e ph2 ph1b ph2b pr prb ph2d                  clkgen
Xsw    vdd 0 inp inn gp gn outp outn v2 ph1 ph1e ph2 short ph2d pr  switches
Rgp    gp     0  1meg
Rgn    gn     0  1meg

.control
set num_threads=1
tran 0.1n 460n
meas tran ph2_rise when v(ph2)={vdd/2} rise=1 td=390n
meas tran clk_rise when v(clk)={vdd/2} rise=1 td=410n
let hold_time_s = clk_rise - ph2_rise
echo "hold_time_s = $&hold_time_s"
.endc
.end
