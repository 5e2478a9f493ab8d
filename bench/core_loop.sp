Bhasel core loop bench: hold-phase differential loop gain of the drawn core
* ==============================================================================
* core_loop.sp : hold loop of the drawn core with switches and ADC load
* ==============================================================================
.include circuit/bias.spice
.include circuit/switches.spice
.include circuit/clkgen.spice
.include bench/adc.spice

* The hold copy of the loop bench, with the core in place of the opamp and
* CMFB and the ADC sampler on each output in place of the test multiplexer.
* The loop is broken at the opamp's inputs by voltage sources in series with
* the gates.

.param vicm = 0.15

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
Vdd    vdd    0  {vdd}
Vdrv   vdrv   0  {vdd}
.global sub!
Vsub   sub!   0  0

* ------------------------------------------------------------------------------
* Circuit held in hold
* ------------------------------------------------------------------------------
Iref   vdd    iref {10u*260/rsh_rppd}
Vsp    sp     0  {vicm}
Vsn    sn     0  {vicm}
Rsp    sp     inp  50
Rsn    sn     inn  50
Vclk   clks   0  0
Xclkd  clk    clks        vdrv 0 sg13g2_buf_4
Vtst   tlow   0  0
Xshort short  tlow        vdrv 0 sg13g2_buf_1
Xhold  hold   tlow        vdrv 0 sg13g2_buf_1

Xbias  vdd 0 iref vbp vbnc vcmb v2                                            bias
Xcore  vdd 0 gpo gno outp outn tail tail_ref vcmb vbp iref vbnc v2 ph1 ph1b ph2 ph2b prb pr core
Xsw    vdd 0 inp inn gpn gnn outp outn v2 ph1 ph1e ph2 short ph2d pr                   switches
Xclk   vdd 0 clk hold ph1 ph1e ph2 ph1b ph2b pr prb ph2d                                  clkgen
Xadcp  outp   adcp   ph2  adcsampler
Xadcn  outn   adcn   ph2  adcsampler

Vdifp  gpo    gpn    dc 0 ac 0.5
Vdifn  gno    gnn    dc 0 ac 0.5 180

* ------------------------------------------------------------------------------
* Operating point of the floating nodes
* ------------------------------------------------------------------------------
* As in the loop bench, large resistors stand for the charge that the clocked
* circuit stores: the outputs rest 0.40 V above the virtual ground, which is
* tied to ground through 3 Mohm, and vcmfb sits the replica's tail_ref - vcmb
* away from the tail. vcmfb is a net of the core alone, reached by its
* flattened name.
Vlsp   lsp    gpn  0.4
Vlsn   lsn    gnn  0.4
Rdcp   outp   lsp  1e7
Rdcn   outn   lsn  1e7
Rgp    gpn    0    3e6
Rgn    gnn    0    3e6
Ecm    ecm    0    vol='v(tail) - v(tail_ref) + v(vcmb)'
Rdcc   ecm    xcore.vcmfb 1e8

* ------------------------------------------------------------------------------
* Solver start
* ------------------------------------------------------------------------------
.nodeset
+ v(gpn)=0 v(gnn)=0 v(gpo)=0 v(gno)=0 v(outp)=0.4 v(outn)=0.4 v(tail)=0.55
+ v(xcore.vcmfb)=0.65 v(ph1)=0 v(ph1e)=0 v(ph2)={vdd} v(ph1b)={vdd} v(ph2b)=0 v(clk)=0

.control
set num_threads=1
op
let out_cm_v = (v(outp) + v(outn))/2
let tail_v = v(tail)
echo "out_cm_v = $&out_cm_v"
echo "tail_v = $&tail_v"
ac dec 40 1k 10g
let t = -(v(gpn) - v(gnn)) / (v(gpo) - v(gno))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf_hold when tdb=0 fall=1
meas ac ph_hold find tph at=ugf_hold
meas ac ph0_hold find tph at=1e3
let pm_hold_deg = 180 + ph_hold - 360*floor((ph0_hold + 180)/360)
let ugf_hold_mhz = ugf_hold/1e6
echo "pm_hold_deg = $&pm_hold_deg"
echo "ugf_hold_mhz = $&ugf_hold_mhz"
.endc
.end
