Bhasel headroom bench: saturation margins at the hold operating point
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

.param vgcm = 0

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
* The virtual grounds are forced to vgcm. Two controlled sources stand for
* the loops. The differential one closes the opamp in unity gain, and the
* CM one moves vcmfb until the output CM sits at its 0.40 V design level,
* as the CMFB does over many cycles. Its tanh bounds vcmfb, because an
* unbounded servo lands on a gate-leakage solution far below ground.
Xbias  vdd 0 iref vbp vbnc vcmb v2                                   bias
Xota   vdd 0 gp gn outp outn tail vcmfb vcmb vbp iref vbnc v2 vdd    ota
Xcmfb  vdd 0 tail vcmfbc vcmb vbp ph1 ph1b ph2 ph2b tail_ref         cmfb
Egp    gp     0  vol='vgcm + 0.5*(v(outp) - v(outn))'
Egn    gn     0  vol='vgcm - 0.5*(v(outp) - v(outn))'
Bcm    vcmfb  0  v=v(vcmb) + 0.4*tanh(50*(0.5*(v(outp) + v(outn)) - 0.40))
Cadcp  outp   0  0.5p
Cadcn  outn   0  0.5p

.nodeset v(vcmfb)=0.6 v(outp)=0.4 v(outn)=0.4 v(tail)=0.55 v(xota.fp)=0.3 v(xota.fn)=0.3
+        v(xota.op)=0.7 v(xota.on)=0.7

.control
set num_threads=1

* design virtual ground
op
set pmos = ( xota.xm0 xota.xm1p xota.xm1n xota.xm6p xota.xm6n xota.xm4p xota.xm4n xota.xm7p xota.xm7n xcmfb.xmr0 xcmfb.xmrp xcmfb.xmrn xbias.xmp2 xbias.xmp3 xbias.xmp4 )
set nmos = ( xota.xm3p xota.xm3n xota.xm5p xota.xm5n xota.xmjt xota.xmja xota.xmjb xota.xm8p xota.xm8n xbias.xmc5 )
let margin_mv = 1e9
set margin_device = none
foreach dev $pmos
  set vds = @n.{$dev}.nsg13_lv_pmos[vds]
  set vdss = @n.{$dev}.nsg13_lv_pmos[vdss]
  let margin = 1e3*(abs($vds) - abs($vdss))
  if margin < margin_mv
    let margin_mv = margin
    set margin_device = $dev
  end
end
foreach dev $nmos
  set vds = @n.{$dev}.nsg13_lv_nmos[vds]
  set vdss = @n.{$dev}.nsg13_lv_nmos[vdss]
  let margin = 1e3*(abs($vds) - abs($vdss))
  if margin < margin_mv
    let margin_mv = margin
    set margin_device = $dev
  end
end
echo "margin_mv = $&margin_mv"
echo "margin_device: $margin_device"
let out_cm_mv = 1e3*(0.5*(v(outp) + v(outn)) - 0.40)
let vcmfb_offset_mv = 1e3*(v(vcmfb) - v(vcmb))
echo "out_cm_mv = $&out_cm_mv"
echo "vcmfb_offset_mv = $&vcmfb_offset_mv"

* virtual-ground CM 75 mV low, first stage only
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
