# Bhasel

Bhasel is a fully differential reset-opamp sample-and-hold on IHP SG13G2, the
front end of the 10-bit ADC of a low-power microcontroller. It samples at
10 MS/s with a 0.8 Vpp differential swing from a 1.2 V core rail (1.08 V to
1.32 V, 0 C to 85 C). The output common mode is held by a virtual-ground CMFB,
which senses the input pair's tail node against a replica pair and steers
bounded current injectors in the folded-cascode opamp. The circuit is sg13_lv
MOS, cap_cmim and rppd throughout, with kit standard cells for the clock
phases and the test decoder.

## Block diagram

```
            ph1 ph1e ph2             hold synchroniser, non-overlap, drivers
  clk ----> clkgen ----------------------------------------------+
  hold --->                                                       |
                                                                  v
  inp ---> switches (S1..S10, C1, Cf, C2) <---> core (ota + cmfb) ---> outp
  inn --->        ^                                 |   ^          ---> outn
  short ---------+                  v2              |   | tail, tail_ref
                                    ^               v   |
  iref ----------------------> bias (vbp, vbnc, vcmb, v2)
                                                    |
  en, sel0, sel1 ---> testmux (four transmission gates) ---> pad
```

| Block | File | Contents |
|---|---|---|
| bias | circuit/bias.spice | unit-stack references from iref, cascode and injector levels, V2 |
| ota | circuit/ota.spice | folded-cascode two-stage opamp with bounded CM injectors |
| cmfb | circuit/cmfb.spice | replica pair and switched-capacitor virtual-ground CMFB |
| core | circuit/core.spice | ota and cmfb |
| switches | circuit/switches.spice | sampling, reset and hold switches, C1, Cf, C2 |
| clkgen | circuit/clkgen.spice | ph1, ph1e, ph2 and complements from kit standard cells |
| testmux | circuit/testmux.spice | outp, outn, tail or tail_ref onto the analog pad |
| bhasel | circuit/bhasel.spice | top level |

## Results

The table below gives each row of the specification as the last whole
sign-off run measured it (`signoff run signoff/bhasel.toml`). Every figure is
from the schematic with estimated wire loads, none from an extracted layout
or the model. The worst corner is named where it decides the row.

RESULTS_TABLE

Rows not met stand in signoff/pending with their best figure and the reason,
together with every part not built yet.

## Set-up

The project needs the sign-off command `signoff`, ngspice with the IHP
SG13G2 kit under `$PDK_ROOT`, GNU make, and Python 3.11 with numpy, scipy and
pytest. The last line of a sign-off run is its verdict, and only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that every failure is on the pending list.

The main job, the whole sign-off:

    make signoff

The tests, then the whole sign-off, as CI runs them:

    make check

One bench at one corner runs as `make tone CORNER=typical`, and `make tables`
rebuilds the gm/ID tables in gmid/ from ngspice sweeps.

## Repository

| Folder | Contents |
|---|---|
| circuit/ | one SPICE subcircuit a block |
| bench/ | one ngspice deck a bench, named as the sign-off rows name them |
| bhasel/ | measurements that the decks cannot make (spectrum, settling, offset, CM) |
| tests/ | tests of the measurements and of the pad stand-in |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tools/ | gm/ID table generator and datasheet plots |
| doc/ | datasheet, design review table and design failures |
