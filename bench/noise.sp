Bhasel noise bench: output noise in hold and reset plus sampled kT/C
* ==============================================================================
* noise.sp : input-referred noise estimate
* ==============================================================================
.include bench/padstandin.spice

* The figure is an estimate. The circuit is held in each phase in turn and
* .noise gives the differential output noise of hold and of reset. The
* sampled kT/C of C1, Cf and C2 is added, with C1 read from the input
* current in reset and Cf and C2 taken as one and two times C1, the drawn
* ratios. The S/H gain is one, so output and input-referred noise agree.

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
* clk is held low for hold (ph2) and high for reset (ph1).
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

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
Xbias  vdd 0 iref vbp vbnc vcmb v2                                      bias
Xota   vdd 0 gp gn outp outn tail vcmfb vcmb vbp iref vbnc v2             ota
Xcmfb  vdd 0 tail vcmfb vcmb vbp ph1 ph1b ph2 ph2b tail_ref            cmfb
Xsw    vdd 0 inp inn gp gn outp outn v2 ph1 ph1e ph2 short            switches
Xclk   vdd 0 clk hold ph1 ph1e ph2 ph1b ph2b                            clkgen
Xmux   vdd 0 outp outn tail tail_ref en sel0 sel1 padcore               testmux


* ------------------------------------------------------------------------------
* Operating point of the floating nodes
* ------------------------------------------------------------------------------
* The capacitors leave the output level, the virtual ground and vcmfb
* undefined at DC. Noiseless resistors of 30 to 100 Mohm set them, with corners
* below 20 kHz against the loop capacitors, far under the crossovers. The
* sources stand for the charge that the clocked circuit stores: the outputs
* rest 0.40 V above the virtual ground, and vcmfb sits the replica's
* tail_ref - vcmb away from the tail. The virtual ground is also tied to
* ground through 30 Mohm. Without that, a state with both outputs at vdd
* and the pair cut off is a DC solution too, which the clocked circuit
* leaves because each hold phase returns the virtual ground to its charge.
* The node set starts the solver at the operating point for the same
* reason.
.nodeset v(gp)=0 v(gn)=0 v(outp)=0.4 v(outn)=0.4 v(tail)=0.55
+        v(vcmfb)=0.65 v(xota.fp)=0.35 v(xota.fn)=0.35 v(xota.op)=0.73 v(xota.on)=0.73
+        v(ph1)={clkv*vdd} v(ph1e)={clkv*vdd} v(ph2)={vdd-clkv*vdd}
+        v(ph1b)={vdd-clkv*vdd} v(ph2b)={clkv*vdd} v(clk)={clkv*vdd}
Vlsp   lsp    gp   0.4
Vlsn   lsn    gn   0.4
Rdcp   outp   lsp  1e8 noisy=0
Rdcn   outn   lsn  1e8 noisy=0
Rgp    gp     0    3e7 noisy=0
Rgn    gn     0    3e7 noisy=0
Ecm    ecm    0    vol='v(tail) - v(tail_ref) + v(vcmb)'
Rdcc   ecm    vcmfb 1e8 noisy=0

* ------------------------------------------------------------------------------
* ADC load, pad and tester
* ------------------------------------------------------------------------------
Cadcp  outp   0  0.5p
Cadcn  outn   0  0.5p
.global sub!
Vsub   sub!   0  0
Xpad   padcore pad    padstandin
Rtest  pad    0  10meg
Ctest  pad    0  10p

* ------------------------------------------------------------------------------
* Boltzmann energy at the simulated temperature
* ------------------------------------------------------------------------------
Bkt    kt     0  v={1.380649e-23*(temper+273.15)*1e21}
Rkt    kt     0  1 noisy=0

.control
set num_threads=1

* hold
noise v(outp,outn) Vsp dec 20 1k 10g
setplot noise2
let v2 = onoise_total^2
set hold_v2 = $&v2
op
let kt = v(kt)*1e-21
set kt = $&kt

* reset, with C1 read from the input current at 1 MHz
alterparam clkv = 1
reset
ac lin 1 1meg 1meg
let c1 = mag(i(vsp))/(2*pi*1e6*mag(v(inp)))
set c1 = $&c1
noise v(outp,outn) Vsp dec 20 1k 10g
setplot noise4
let v2 = onoise_total^2
set reset_v2 = $&v2

let ktc_v2 = 2*$kt/$c1 + 2*$kt/$c1 + 2*$kt/(2*$c1)
let noise_uv = 1e6*sqrt($hold_v2 + $reset_v2 + ktc_v2)
let hold_uv = 1e6*sqrt($hold_v2)
let reset_uv = 1e6*sqrt($reset_v2)
let ktc_uv = 1e6*sqrt(ktc_v2)
let c1_pf = $c1*1e12
echo "noise_uv = $&noise_uv"
echo "hold_uv = $&hold_uv"
echo "reset_uv = $&reset_uv"
echo "ktc_uv = $&ktc_uv"
echo "c1_pf = $&c1_pf"
.endc
.end
