Bhasel model block run: opamp transfer, hold step response, feedback factors and CM levels
* ==============================================================================
* model_gain.sp : opamp static transfer and feedback factors in hold
* ==============================================================================
.include bench/padstandin.spice
.include bench/adc.spice

* The circuit is held in one phase as in the loop bench, and the output
* level is stepped four times to its 0.40 V design level. In hold, the
* output is moved across the swing by the DC network's level sources, and
* the opamp's own gate difference that holds each output is read at DC. The
* feedback factors are the capacitive divider from the outputs to the
* gates at 1 MHz, differential and common mode. A step at the gates inside
* the hold loop moves the output by about 0.4 V of either sign, with the
* loop, the capacitors and the ADC load of the hold phase.

.param vicm = 0.15
.param clkv = 1
.param step = {0.4*0.496/2}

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
* Gate probes
* ------------------------------------------------------------------------------
Vdifp  gpo    brp  dc 0 ac 0
Vstpp  brp    stp  pwl(0 0 10n 0 10.1n {step} 110n {step} 110.1n 0 210n 0 210.1n {-step})
Vcomp  stp    gpn  dc 0 ac 0
Vdifn  gno    brn  dc 0 ac 0
Vstpn  brn    stn  pwl(0 0 10n 0 10.1n {-step} 110n {-step} 110.1n 0 210n 0 210.1n {step})
Vcomn  stn    gnn  dc 0 ac 0

* ------------------------------------------------------------------------------
* DC network
* ------------------------------------------------------------------------------
* The network of the loop bench, with the output levels set apart by vdiff
* so that one DC sweep moves the outputs across the swing. Each output
* rests v(outlevel) +/- v(outdiff)/2 above its virtual ground through 10 Mohm.
Vlevel outlevel 0 0.4
Vdiff  outdiff  0 0
Elsp   lsp    gpn    vol='v(outlevel) + v(outdiff)/2'
Elsn   lsn    gnn    vol='v(outlevel) - v(outdiff)/2'
Rdcp   outp   lsp    1e7 noisy=0
Rdcn   outn   lsn    1e7 noisy=0
Rgp    gpn    0      3e6 noisy=0
Rgn    gnn    0      3e6 noisy=0
Ecm    ecm    0      vol='v(tail) - v(tail_ref) + v(vcmb)'
Rdcc   ecm    xcore.vcmfb 1e8 noisy=0

* ------------------------------------------------------------------------------
* ADC load, pad and tester
* ------------------------------------------------------------------------------
Xadcp  outp   adcp   track      adcsampler
Xadcn  outn   adcn   track      adcsampler
Radcp  adcp   0  1e9 noisy=0
Radcn  adcn   0  1e9 noisy=0
Xpad   padcore pad   padstandin
Rtest  pad    0  10meg
Ctest  pad    0  10p

.nodeset v(gpn)=0 v(gnn)=0 v(gpo)=0 v(gno)=0 v(outp)=0.4 v(outn)=0.4 v(tail)=0.55
+        v(xcore.vcmfb)=0.6
+        v(ph1)={clkv*vdd} v(ph1e)={clkv*vdd} v(ph2)={vdd-clkv*vdd}
+        v(ph1b)={vdd-clkv*vdd} v(ph2b)={clkv*vdd} v(clk)={clkv*vdd}

.control
set num_threads=1

* reset, virtual-ground CM and V2
set level = 0.4
repeat 4
  op
  let level = $level + 0.4 - (v(outp) + v(outn))/2
  set level = $&level
  alter vlevel dc = $level
end
op
let vgcm_reset_mv = 500*(v(gpn) + v(gnn))
let v2_v = v(v2)
echo "vgcm_reset_mv = $&vgcm_reset_mv"
echo "v2_v = $&v2_v"

* hold, operating point at the 0.40 V design level
alterparam clkv = 0
reset
set level = 0.4
repeat 4
  op
  let level = $level + 0.4 - (v(outp) + v(outn))/2
  set level = $&level
  alter vlevel dc = $level
end
op
let vgcm_hold_mv = 500*(v(gpn) + v(gnn))
echo "vgcm_hold_mv = $&vgcm_hold_mv"
echo "hold_level_v = $level"

* hold, feedback factors at 1 MHz
alter vdifp acmag = 0.5
alter vdifn acmag = 0.5
alter vdifn acphase = 180
ac lin 1 1e6 1e6
let beta = mag((v(gpn) - v(gnn)) / (v(outp) - v(outn)))
echo "beta = $&beta"
alter vdifp acmag = 0
alter vdifn acmag = 0
alter vcomp acmag = 0.5
alter vcomn acmag = 0.5
ac lin 1 1e6 1e6
let beta_cm = mag((v(gpn) + v(gnn)) / (v(outp) + v(outn)))
echo "beta_cm = $&beta_cm"

* hold, step response
* The gate step of 0.2 V differential is the output step times beta. The
* rising output step starts at 10 ns and the falling one at 210 ns.
set wr_singlescale
set wr_vecnames
tran 0.05n 320n 0 0.1n
let outd = v(outp) - v(outn)
wrdata model_step.dat outd

* hold, transfer across the swing
* The gate difference is some 100 uV, and its curvature is a few uV, so the
* sweep runs at tighter tolerances than the operating points above.
option reltol=1e-5 vntol=1e-10
dc vdiff -0.6 0.6 0.025
let outd = v(outp) - v(outn)
let gated = v(gpo) - v(gno)
let outcm = (v(outp) + v(outn))/2
wrdata model_gain.dat outd gated outcm
.endc
.end
