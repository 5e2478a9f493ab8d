Bhasel loop bench: differential and common-mode loop gains in hold and reset
* ==============================================================================
* loop.sp : phase margins of the hold, reset and CM loops
* ==============================================================================
.include bench/padstandin.spice

* Each loop is taken on its own copy of the circuit, held in one phase, so
* that one operating point and one AC run serve all three. The opamp's
* inputs are broken by voltage sources in series with the gates, where the
* injection sees a high impedance. The CM loop is broken at the same place
* with a common-mode injection, so it holds both CM paths through the tail:
* the tail-node detector and the tail current source's output conductance.

.param vicm = 0.15

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
Vdd    vdd    0  {vdd}
Vdrv   vdrv   0  {vdd}
.global sub!
Vsub   sub!   0  0

* ------------------------------------------------------------------------------
* Circuit held in one phase
* ------------------------------------------------------------------------------
* clkv = 0 holds clk low for hold (ph2), clkv = 1 high for reset (ph1).
.subckt loopcopy vdd vdrv clkv=0 dmag=1 cmag=0
Iref   vdd    iref {10u*260/rsh_rppd}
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

Xbias  vdd 0 iref vbp vbnc vcmb v2                                      bias
Xota   vdd 0 gpo gno outp outn tail vcmfb vcmb vbp iref vbnc v2            ota
Xcmfb  vdd 0 tail vcmfb vcmb vbp ph1 ph1b ph2 ph2b tail_ref            cmfb
Xsw    vdd 0 inp inn gpn gnn outp outn v2 ph1 ph1e ph2 short            switches
Xclk   vdd 0 clk hold ph1 ph1e ph2 ph1b ph2b                            clkgen
Xmux   vdd 0 outp outn tail tail_ref en sel0 sel1 padcore               testmux

Vdifp  gpo    brp  dc 0 ac {dmag/2}
Vcomp  brp    gpn  dc 0 ac {cmag/2}
Vdifn  gno    brn  dc 0 ac {dmag/2} 180
Vcomn  brn    gnn  dc 0 ac {cmag/2}

* ------------------------------------------------------------------------------
* Operating point of the floating nodes
* ------------------------------------------------------------------------------
* The capacitors leave the output level, the virtual ground and vcmfb
* undefined at DC. Resistors of 3 to 100 Mohm set them, with corners
* below 20 kHz against the loop capacitors, far under the crossovers.
* Larger ones let the switch leakage at fast_hot move the virtual ground
* by tens of mV and push the outputs to ground. The
* sources stand for the charge that the clocked circuit stores: the outputs
* rest 0.40 V above the virtual ground, and vcmfb sits the replica's
* tail_ref - vcmb away from the tail. The virtual ground is also tied to
* ground through 3 Mohm. Without that, a state with both outputs at vdd
* and the pair cut off is a DC solution too, which the clocked circuit
* leaves because each hold phase returns the virtual ground to its charge.
Vlsp   lsp    gpn  0.4
Vlsn   lsn    gnn  0.4
Rdcp   outp   lsp  1e7
Rdcn   outn   lsn  1e7
Rgp    gpn    0    3e6
Rgn    gnn    0    3e6
Ecm    ecm    0    vol='v(tail) - v(tail_ref) + v(vcmb)'
Rdcc   ecm    vcmfb 1e8

Cadcp  outp   0  0.5p
Cadcn  outn   0  0.5p
Xpad   padcore pad    padstandin
Rtest  pad    0  10meg
Ctest  pad    0  10p
.ends loopcopy

Xh     vdd vdrv loopcopy clkv=0 dmag=1 cmag=0
Xc     vdd vdrv loopcopy clkv=0 dmag=0 cmag=1
Xr     vdd vdrv loopcopy clkv=1 dmag=1 cmag=0

* ------------------------------------------------------------------------------
* Solver start
* ------------------------------------------------------------------------------
* A state with both outputs at vdd and the pair cut off is also a DC
* solution of each copy. The node set starts the solver at the operating
* point.
.nodeset
+ v(xh.gpn)=0 v(xh.gnn)=0 v(xh.gpo)=0 v(xh.gno)=0 v(xh.outp)=0.4 v(xh.outn)=0.4 v(xh.tail)=0.55
+ v(xh.vcmfb)=0.65 v(xh.xota.fp)=0.35 v(xh.xota.fn)=0.35 v(xh.xota.op)=0.73 v(xh.xota.on)=0.73
+ v(xh.ph1)=0 v(xh.ph1e)=0 v(xh.ph2)={vdd} v(xh.ph1b)={vdd} v(xh.ph2b)=0 v(xh.clk)=0
+ v(xc.gpn)=0 v(xc.gnn)=0 v(xc.gpo)=0 v(xc.gno)=0 v(xc.outp)=0.4 v(xc.outn)=0.4 v(xc.tail)=0.55
+ v(xc.vcmfb)=0.65 v(xc.xota.fp)=0.35 v(xc.xota.fn)=0.35 v(xc.xota.op)=0.73 v(xc.xota.on)=0.73
+ v(xc.ph1)=0 v(xc.ph1e)=0 v(xc.ph2)={vdd} v(xc.ph1b)={vdd} v(xc.ph2b)=0 v(xc.clk)=0
+ v(xr.gpn)=0 v(xr.gnn)=0 v(xr.gpo)=0 v(xr.gno)=0 v(xr.outp)=0.4 v(xr.outn)=0.4 v(xr.tail)=0.55
+ v(xr.vcmfb)=0.65 v(xr.xota.fp)=0.35 v(xr.xota.fn)=0.35 v(xr.xota.op)=0.73 v(xr.xota.on)=0.73
+ v(xr.ph1)={vdd} v(xr.ph1e)={vdd} v(xr.ph2)=0 v(xr.ph1b)=0 v(xr.ph2b)={vdd} v(xr.clk)={vdd}

.control
set num_threads=1
ac dec 40 1k 10g

* hold, differential
let t = -(v(xh.gpn) - v(xh.gnn)) / (v(xh.gpo) - v(xh.gno))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf_hold when tdb=0 fall=1
meas ac ph_hold find tph at=ugf_hold
meas ac ph0_hold find tph at=1e3
let pm_hold_deg = 180 + ph_hold - 360*floor((ph0_hold + 180)/360)
let ugf_hold_mhz = ugf_hold/1e6
echo "pm_hold_deg = $&pm_hold_deg"
echo "ugf_hold_mhz = $&ugf_hold_mhz"

* hold, common mode
let t = -(v(xc.gpn) + v(xc.gnn)) / (v(xc.gpo) + v(xc.gno))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf_cm when tdb=0 fall=1
meas ac ph_cm find tph at=ugf_cm
meas ac ph0_cm find tph at=1e3
let pm_cm_deg = 180 + ph_cm - 360*floor((ph0_cm + 180)/360)
let ugf_cm_mhz = ugf_cm/1e6
echo "pm_cm_deg = $&pm_cm_deg"
echo "ugf_cm_mhz = $&ugf_cm_mhz"

* reset, differential
let t = -(v(xr.gpn) - v(xr.gnn)) / (v(xr.gpo) - v(xr.gno))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf_reset when tdb=0 fall=1
meas ac ph_reset find tph at=ugf_reset
meas ac ph0_reset find tph at=1e3
let pm_reset_deg = 180 + ph_reset - 360*floor((ph0_reset + 180)/360)
let ugf_reset_mhz = ugf_reset/1e6
echo "pm_reset_deg = $&pm_reset_deg"
echo "ugf_reset_mhz = $&ugf_reset_mhz"
.endc
.end
