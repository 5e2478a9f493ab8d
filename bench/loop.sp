Bhasel loop bench: differential and common-mode loop gains in hold and reset
* ==============================================================================
* loop.sp : phase margins of the hold, reset and CM loops
* ==============================================================================
.include circuit/core.spice
.include bench/padstandin.spice
.include bench/adc.spice
.include bench/dcnet.spice

* The circuit is held in one phase and each loop is taken in its own AC
* run. The opamp's inputs are broken by voltage sources in series with the
* gates, where the injection sees a high impedance. The CM loop is broken
* at the same place with a common-mode injection, so it holds both CM paths
* through the tail: the tail-node detector and the tail current source's
* output conductance. In reset the CM loop also sees Cs beside Ccm and a
* feedback factor near 1.
*
* The output level is stepped eight times at each phase to bring the output CM
* to its 0.40 V design level. At fast_hot the first steps start with the
* outputs at ground, where a step moves them less than it asks.

.param vicm = 0.15
.param clkv = 0

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
Vdd    vdd    0  {vdd}
Vdrv   vdrv   0  {vdd}
Iref   vdd    iref {10u*260/rsh_rppd}
.global sub!
Vsub   sub!   0  0

* ------------------------------------------------------------------------------
* Inputs and static phase
* ------------------------------------------------------------------------------
* clk is held low for hold (ph2) and high for reset (ph1). The ADC tracks in
* hold and is open in reset.
Vsp    sp     0  {vicm}
Vsn    sn     0  {vicm}
Rsp    sp     inp  50
Rsn    sn     inn  50
Vclk   clks   0  {clkv*vdd}
Xclkd  clk    clks        vdrv 0 sg13g2_buf_4
Vtst   tlow   0  0
Xshort short  tlow        vdrv 0 sg13g2_buf_1
Xhold  hold   tlow        vdrv 0 sg13g2_buf_1
Xen    en     tlow        vdrv 0 sg13g2_buf_1
Xsel0  sel0   tlow        vdrv 0 sg13g2_buf_1
Xsel1  sel1   tlow        vdrv 0 sg13g2_buf_1
Vtrack track  0  {vdd - clkv*vdd}

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
Xbias  vdd 0 iref vbp vbnc vcmb v2                                      bias
Xcore  vdd 0 gpo gno outp outn tail tail_ref vcmb vbp iref vbnc v2 ph1 ph1b ph2 ph2b prb pr core
Xsw    vdd 0 inp inn gpn gnn outp outn v2 ph1 ph1e ph2 short ph2d pr            switches
Xclk   vdd 0 clk hold ph1 ph1e ph2 ph1b ph2b pr prb ph2d                            clkgen
Xmux   vdd 0 outp outn tail tail_ref en sel0 sel1 padcore               testmux

* ------------------------------------------------------------------------------
* Loop break
* ------------------------------------------------------------------------------
Vdifp  gpo    brp  dc 0 ac 0.5
Vcomp  brp    gpn  dc 0 ac 0
Vdifn  gno    brn  dc 0 ac 0.5 180
Vcomn  brn    gnn  dc 0 ac 0

* ------------------------------------------------------------------------------
* Operating point, ADC load, pad and tester
* ------------------------------------------------------------------------------
* The ADC capacitors float while their switches are open in reset. Without
* the 1 Gohm paths no operating point is found at slow_cold.
Xdc    outp   outn   gpn  gnn  tail tail_ref vcmb xcore.vcmfb   dcnet
Xadcp  outp   adcp   track      adcsampler
Xadcn  outn   adcn   track      adcsampler
Radcp  adcp   0  1e9 noisy=0
Radcn  adcn   0  1e9 noisy=0
Xpad   padcore pad   padstandin
Rtest  pad    0  10meg
Ctest  pad    0  10p

* ------------------------------------------------------------------------------
* Solver start
* ------------------------------------------------------------------------------
* A state with both outputs at vdd and the pair cut off is also a DC
* solution. The node set starts the solver at the operating point.
.nodeset v(gpn)=0 v(gnn)=0 v(gpo)=0 v(gno)=0 v(outp)=0.4 v(outn)=0.4 v(tail)=0.55
+        v(xcore.vcmfb)=0.6
+        v(ph1)={clkv*vdd} v(ph1e)={clkv*vdd} v(ph2)={vdd-clkv*vdd}
+        v(ph1b)={vdd-clkv*vdd} v(ph2b)={clkv*vdd} v(clk)={clkv*vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* hold, operating point
set level = 0.4
repeat 8
  op
  let level = $level + 0.4 - (v(outp) + v(outn))/2
  set level = $&level
  alter @v.xdc.vlsp[dc] = $level
  alter @v.xdc.vlsn[dc] = $level
end
op
let outcm_hold_v = (v(outp) + v(outn))/2
let vgcm_hold_mv = 500*(v(gpn) + v(gnn))
echo "outcm_hold_v = $&outcm_hold_v"
echo "vgcm_hold_mv = $&vgcm_hold_mv"

* hold, differential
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
wrdata loop_hold.dat tdb tph

* hold, common mode
alter vdifp acmag = 0
alter vdifn acmag = 0
alter vcomp acmag = 0.5
alter vcomn acmag = 0.5
ac dec 40 1k 10g
let t = -(v(gpn) + v(gnn)) / (v(gpo) + v(gno))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf_cm when tdb=0 fall=1
meas ac ph_cm find tph at=ugf_cm
meas ac ph0_cm find tph at=1e3
let pm_cm_deg = 180 + ph_cm - 360*floor((ph0_cm + 180)/360)
let ugf_cm_mhz = ugf_cm/1e6
echo "pm_cm_deg = $&pm_cm_deg"
echo "ugf_cm_mhz = $&ugf_cm_mhz"
wrdata loop_hold_cm.dat tdb tph

* reset, operating point
alterparam clkv = 1
reset
set level = 0.4
repeat 8
  op
  let level = $level + 0.4 - (v(outp) + v(outn))/2
  set level = $&level
  alter @v.xdc.vlsp[dc] = $level
  alter @v.xdc.vlsn[dc] = $level
end
op
let outcm_reset_v = (v(outp) + v(outn))/2
let vgcm_reset_mv = 500*(v(gpn) + v(gnn))
echo "outcm_reset_v = $&outcm_reset_v"
echo "vgcm_reset_mv = $&vgcm_reset_mv"

* reset, differential
ac dec 40 1k 10g
let t = -(v(gpn) - v(gnn)) / (v(gpo) - v(gno))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf_reset when tdb=0 fall=1
meas ac ph_reset find tph at=ugf_reset
meas ac ph0_reset find tph at=1e3
let pm_reset_deg = 180 + ph_reset - 360*floor((ph0_reset + 180)/360)
let ugf_reset_mhz = ugf_reset/1e6
echo "pm_reset_deg = $&pm_reset_deg"
echo "ugf_reset_mhz = $&ugf_reset_mhz"
wrdata loop_reset.dat tdb tph

* reset, common mode
alter vdifp acmag = 0
alter vdifn acmag = 0
alter vcomp acmag = 0.5
alter vcomn acmag = 0.5
ac dec 40 1k 10g
let t = -(v(gpn) + v(gnn)) / (v(gpo) + v(gno))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf_reset_cm when tdb=0 fall=1
meas ac ph_reset_cm find tph at=ugf_reset_cm
meas ac ph0_reset_cm find tph at=1e3
let pm_reset_cm_deg = 180 + ph_reset_cm - 360*floor((ph0_reset_cm + 180)/360)
let ugf_reset_cm_mhz = ugf_reset_cm/1e6
echo "pm_reset_cm_deg = $&pm_reset_cm_deg"
echo "ugf_reset_cm_mhz = $&ugf_reset_cm_mhz"
wrdata loop_reset_cm.dat tdb tph
.endc
.end
