Bhasel headroom bench: saturation margins over the hold swing
* ==============================================================================
* headroom.sp : smallest VDS less VDSAT of the saturated devices
* ==============================================================================
.include circuit/bias.spice
.include circuit/ota.spice
.include circuit/cmfb.spice

* The opamp, its CMFB and the bias are taken as schematics here, whatever
* view the other benches simulate, because the margins are read by device
* name. Every device listed below must stay saturated: the tail, the pair,
* the fold sinks and cascodes, the loads, the injector pair, its tail and
* mirror outputs, the output stage, the replica and the bias legs that feed
* the levels. Diodes and the lower devices of series stacks are left out.

.param vdiff = 0
.param forced = 0
.param vgcm = 0
.param cmgain = 2.07

* ------------------------------------------------------------------------------
* Supplies, reference and static hold phase
* ------------------------------------------------------------------------------
Vdd    vdd    0  {vdd}
Iref   vdd    iref {10u*260/rsh_rppd}
Vph1   ph1    0  0
Vph1b  ph1b   0  {vdd}
Vph2   ph2    0  {vdd}
Vph2b  ph2b   0  0

* ------------------------------------------------------------------------------
* Opamp at its hold operating point
* ------------------------------------------------------------------------------
* Controlled sources stand for the loops. The differential one closes the
* opamp in unity gain around vdiff. The CM ones give the hold in its steady
* state: vcmfb = tail - (tail_ref - vcmb), where the switched-capacitor CMFB
* settles, and Vout,CM = V2 + cmgain VG,CM from the charge on C1 and Cf.
* The output CM is therefore the corner's own hold CM.
*
* cmgain is 2.07, not the 3 of input plates held at the input CM, because
* the plates float in hold and follow the virtual ground through C1. Hand
* runs of the switch network and clkgen around an ideal amplifier gave
* 2.06, 2.07 and 2.09 at slow_cold, typical and fast_hot. With 3 the CM
* found here was 16 to 19 mV beyond the cm bench at slow_cold and fast_hot.
* With 2.07 it lies within 1.5 mV of the middle of the cm bench's range of
* hold CM at every corner, and 5.5 to 6.5 mV inside its worst hold, because
* the hold CM moves with the size of the sample (signoff sim of the cm
* bench, extracted core, and of this bench).
*
* With forced = 1 the virtual grounds sit at vgcm instead, and vcmfb is
* servoed until the output CM is 0.40 V. Its tanh bounds vcmfb, because an
* unbounded servo lands on a gate-leakage solution far below ground.
Xbias  vdd 0 iref vbp vbnc vcmb v2                                   bias
Xota   vdd 0 gp gn outp outn tail vcmfb vcmb vbp iref vbnc v2 vdd 0  ota
Xcmfb  vdd 0 tail vcmfbc vcmb vbp ph1 ph1b ph2 ph2b tail_ref         cmfb
Bvg    vg     0  v='forced*vgcm + (1 - forced)*(0.5*(v(outp) + v(outn)) - v(v2))/cmgain'
Egp    gp     0  vol='v(vg) + 0.5*(v(outp) - v(outn) - vdiff)'
Egn    gn     0  vol='v(vg) - 0.5*(v(outp) - v(outn) - vdiff)'
Bcm    vcmfb  0  v='forced*(v(vcmb) + 0.4*tanh(50*(0.5*(v(outp) + v(outn)) - 0.40)))
+                   + (1 - forced)*(v(tail) - v(tail_ref) + v(vcmb))'
Cadcp  outp   0  0.5p
Cadcn  outn   0  0.5p

.nodeset v(vcmfb)=0.6 v(outp)={0.4+vdiff/2} v(outn)={0.4-vdiff/2} v(tail)=0.55
+        v(xota.fp)=0.3 v(xota.fn)=0.3 v(xota.op)=0.7 v(xota.on)=0.7

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Hold swing: zero differential and both extremes
* ------------------------------------------------------------------------------
set pmos = ( xota.xm0 xota.xm1p xota.xm1n xota.xm6p xota.xm6n xota.xm4p xota.xm4n xota.xm7p xota.xm7n xcmfb.xmr0 xcmfb.xmrp xcmfb.xmrn xbias.xmp2 xbias.xmp3 xbias.xmp4 )
set nmos = ( xota.xm3p xota.xm3n xota.xm5p xota.xm5n xota.xmjt xota.xmja xota.xmjb xota.xm8p xota.xm8n xbias.xmc5 )
let margin_mv = 1e9
set margin_device = none
set margin_case = none

let index = 0
let unsolved = 0
foreach swing 0 0.4 -0.4
  let index = index + 1
  set case = zero
  if index = 2
    set case = pos
  end
  if index = 3
    set case = neg
  end
  alterparam vdiff = $swing
  reset
  op

  let case_mv = 1e9
  set case_device = none
  foreach dev $pmos
    set vds = @n.{$dev}.nsg13_lv_pmos[vds]
    set vdss = @n.{$dev}.nsg13_lv_pmos[vdss]
    let margin = 1e3*(abs($vds) - abs($vdss))
    if margin < case_mv
      let case_mv = margin
      set case_device = $dev
    end
  end
  foreach dev $nmos
    set vds = @n.{$dev}.nsg13_lv_nmos[vds]
    set vdss = @n.{$dev}.nsg13_lv_nmos[vdss]
    let margin = 1e3*(abs($vds) - abs($vdss))
    if margin < case_mv
      let case_mv = margin
      set case_device = $dev
    end
  end

  let out_cm_mv = 1e3*(0.5*(v(outp) + v(outn)) - 0.40)
  let out_diff_mv = 1e3*(v(outp) - v(outn))
  let vg_cm_mv = 1e3*v(vg)
  let m8p_mv = 1e3*(@n.xota.xm8p.nsg13_lv_nmos[vds] - @n.xota.xm8p.nsg13_lv_nmos[vdss])
  let m8n_mv = 1e3*(@n.xota.xm8n.nsg13_lv_nmos[vds] - @n.xota.xm8n.nsg13_lv_nmos[vdss])
  let m8_margin_mv = m8p_mv
  if m8n_mv < m8p_mv
    let m8_margin_mv = m8n_mv
  end
  echo "margin_{$case}_mv = $&case_mv"
  echo "device_{$case}: $case_device"
  echo "m8_margin_{$case}_mv = $&m8_margin_mv"
  echo "out_cm_{$case}_mv = $&out_cm_mv"
  echo "out_diff_{$case}_mv = $&out_diff_mv"
  echo "vg_cm_{$case}_mv = $&vg_cm_mv"
  if case_mv < margin_mv
    let margin_mv = case_mv
    set margin_device = $case_device
    set margin_case = $case
  end

  * a solution away from the wanted swing or CM must not pass as a margin
  let swing_error_mv = abs(out_diff_mv - 1e3*$swing)
  if swing_error_mv > 1
    let unsolved = unsolved + 1
    echo "headroom: case $case holds $&out_diff_mv mV differential"
  end
  if abs(out_cm_mv) > 150
    let unsolved = unsolved + 1
    echo "headroom: case $case holds its output CM $&out_cm_mv mV from design"
  end
end

if unsolved = 0
  echo "margin_mv = $&margin_mv"
  echo "margin_device: $margin_device"
  echo "margin_case: $margin_case"
end

* ------------------------------------------------------------------------------
* Virtual-ground CM 75 mV low, first stage only
* ------------------------------------------------------------------------------
alterparam vdiff = 0
alterparam forced = 1
alterparam vgcm = -0.075
reset
op
set pmos = ( xota.xm0 xota.xm1p xota.xm1n xota.xm6p xota.xm6n )
set nmos = ( xota.xm3p xota.xm3n xota.xm5p xota.xm5n )
let margin_vg75_mv = 1e9
set margin_vg75_device = none
foreach dev $pmos
  set vds = @n.{$dev}.nsg13_lv_pmos[vds]
  set vdss = @n.{$dev}.nsg13_lv_pmos[vdss]
  let margin = 1e3*(abs($vds) - abs($vdss))
  if margin < margin_vg75_mv
    let margin_vg75_mv = margin
    set margin_vg75_device = $dev
  end
end
foreach dev $nmos
  set vds = @n.{$dev}.nsg13_lv_nmos[vds]
  set vdss = @n.{$dev}.nsg13_lv_nmos[vdss]
  let margin = 1e3*(abs($vds) - abs($vdss))
  if margin < margin_vg75_mv
    let margin_vg75_mv = margin
    set margin_vg75_device = $dev
  end
end
echo "margin_vg75_mv = $&margin_vg75_mv"
echo "margin_vg75_device: $margin_vg75_device"
.endc
.end
