Bhasel loop bench: differential and common-mode loop gains in hold and reset
* ==============================================================================
* loop.sp : phase margins of the hold, reset and CM loops
* ==============================================================================
* The blocks are placed one by one so that the loops can be broken at the
* opamp's inputs, where the injection sees the high impedance of the gates.
* The CM loop is broken at the same place with a common-mode injection, so
* it holds both CM paths through the tail: the tail-node detector and the
* tail current source's output conductance, which works against it.

.param fs   = 10e6
.param vicm = 0.15
.param clkv = 0
.param dmag = 1
.param cmag = 0

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
Vdd    vdd    0  {vdd}
Vdrv   vdrv   0  {vdd}
Vddio  iovdd  0  {vddio}
Iref   vdd    iref {10u*260/rsh_rppd}

* ------------------------------------------------------------------------------
* Inputs and static phase
* ------------------------------------------------------------------------------
* clk is held low for hold (ph2) and high for reset (ph1).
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

* ------------------------------------------------------------------------------
* Blocks with the loops broken
* ------------------------------------------------------------------------------
Xbias  vdd 0 iref vbp vbn vbnc vcmb v2                                  bias
Xota   vdd 0 gpo gno outp outn tail vcmfb vcmb vbp vbn vbnc             ota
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
* undefined at DC. Resistors of 10 to 100 Mohm set them, with corners
* below 20 kHz against the loop capacitors, far under the crossovers. The
* sources stand for the charge that the clocked circuit stores: the outputs
* rest 0.40 V above the virtual ground, and vcmfb sits the replica's
* tail_ref - vcmb away from the tail. The virtual ground is also tied to
* ground through 10 Mohm. Without that, a state with both outputs at vdd
* and the pair cut off is a DC solution too, which the clocked circuit
* leaves because each hold phase returns the virtual ground to its charge.
Vlsp   lsp    gpn  0.4
Vlsn   lsn    gnn  0.4
Rdcp   outp   lsp  1e8
Rdcn   outn   lsn  1e8
Rgp    gpn    0    1e7
Rgn    gnn    0    1e7
Ecm    ecm    0    vol='v(tail) - v(tail_ref) + v(vcmb)'
Rdcc   ecm    vcmfb 1e8

* ------------------------------------------------------------------------------
* ADC load, pad and tester
* ------------------------------------------------------------------------------
Cadcp  outp   0  0.5p
Cadcn  outn   0  0.5p
.global sub!
Vsub   sub!   0  0
Xpad   0 vdd 0 iovdd pad padcore sg13g2_IOPadAnalog
Rtest  pad    0  10meg
Ctest  pad    0  10p

.control
set num_threads=1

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

* hold, common mode
alterparam dmag = 0
alterparam cmag = 1
reset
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

* reset, differential
alterparam dmag = 1
alterparam cmag = 0
alterparam clkv = 1
reset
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
.endc
.end
