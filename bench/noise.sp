Bhasel noise bench: estimate from .noise in hold and reset plus sampled kT/C
* ==============================================================================
* noise.sp : input-referred noise estimate
* ==============================================================================
.include circuit/core.spice
.include bench/padstandin.spice
.include bench/adc.spice
.include bench/dcnet.spice

* The figure is an estimate, because ngspice has no periodic noise analysis.
* The circuit is held in each phase in turn and python3 -m bhasel.post noise
* adds the terms below. The S/H gain is one, so output and input-referred
* noise agree.
*
*   hold    differential noise on the ADC capacitors in hold, whole band,
*           less the ADC sampler's own switch
*   reset   differential noise across Cf in reset, whole band, which S3
*           stores when it opens and which holds Cf's own kT/C
*   kT/C    2kT/C1 and 2kT/C2 from the drawn capacitors, each once
*   flicker the part below 1 MHz of each device's noise in hold and in
*           reset, added linearly because the reset stores it on Cf with
*           the sign that the hold adds
*
* The kT/C of the ADC's switch and capacitor belongs to the ADC and is left
* out. The charge on the virtual-ground parasitics when S5 opens is not
* counted.

.param fs   = 10e6
.param vicm = 0.15
.param clkv = 0

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
Vdd    vdd    0  {vdd}
Vdrv   vdrv   0  {vdd}
Iref   vdd    iref {10u*260/rsh_rppd}

* ------------------------------------------------------------------------------
* Inputs and static phase
* ------------------------------------------------------------------------------
* clk is held low for hold (ph2) and high for reset (ph1). The ADC tracks in
* hold and is open in reset.
Vsp    sp     0  dc {vicm} ac 1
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
Xcore  vdd 0 gp gn outp outn tail tail_ref vcmb vbp iref vbnc v2 ph1 ph1b ph2 ph2b prb pr core
Xsw    vdd 0 inp inn gp gn outp outn v2 ph1 ph1e ph2 short ph2d pr            switches
Xclk   vdd 0 clk hold ph1 ph1e ph2 ph1b ph2b pr prb ph2d                            clkgen
Xmux   vdd 0 outp outn tail tail_ref en sel0 sel1 padcore               testmux

* ------------------------------------------------------------------------------
* Operating point, ADC load, pad and tester
* ------------------------------------------------------------------------------
* The ADC capacitors float while their switches are open in reset. Without
* the 1 Gohm paths no operating point is found at slow_cold.
Xdc    outp   outn   gp   gn   tail tail_ref vcmb xcore.vcmfb   dcnet
Xadcp  outp   adcp   track      adcsampler
Xadcn  outn   adcn   track      adcsampler
Radcp  adcp   0  1e9 noisy=0
Radcn  adcn   0  1e9 noisy=0
.global sub!
Vsub   sub!   0  0
Xpad   padcore pad   padstandin
Rtest  pad    0  10meg
Ctest  pad    0  10p

* ------------------------------------------------------------------------------
* Solver start
* ------------------------------------------------------------------------------
* A state with both outputs at vdd and the pair cut off is also a DC
* solution. The node set starts the solver at the operating point.
.nodeset v(gp)=0 v(gn)=0 v(outp)=0.4 v(outn)=0.4 v(tail)=0.55
+        v(xcore.vcmfb)=0.6
+        v(ph1)={clkv*vdd} v(ph1e)={clkv*vdd} v(ph2)={vdd-clkv*vdd}
+        v(ph1b)={vdd-clkv*vdd} v(ph2b)={clkv*vdd} v(clk)={clkv*vdd}

* ------------------------------------------------------------------------------
* Probes
* ------------------------------------------------------------------------------
Ecf    cf     0  vol='v(xsw.fp) - v(outp) - v(xsw.fn) + v(outn)'
Bkt    kt     0  v={1.380649e-23*(temper+273.15)*1e21}
Rkt    kt     0  1 noisy=0

.control
set num_threads=1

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
echo "outcm_hold_v = $&outcm_hold_v"

* drawn capacitors and kT
let c1_pf = 1e12*@c.xsw.xc1p.c1[capacitance]
let cf_pf = 1e12*@c.xsw.xcfp.c1[capacitance]
let c2_pf = 1e12*@c.xsw.xc2p.c1[capacitance]
let kt_zj = v(kt)
echo "c1_pf = $&c1_pf"
echo "cf_pf = $&cf_pf"
echo "c2_pf = $&c2_pf"
echo "kt_zj = $&kt_zj"
echo "$&c1_pf $&cf_pf $&c2_pf $&kt_zj" > noise_caps.txt

* hold, on the ADC capacitors
noise v(adcp,adcn) Vsp dec 20 1k 10g 1
setplot previous
write noise_hold.raw all

* reset, across Cf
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
echo "outcm_reset_v = $&outcm_reset_v"
noise v(cf) Vsp dec 20 1k 10g 1
setplot previous
write noise_reset.raw all
.endc
.end
