# Bhasel

Bhasel is a fully differential reset-opamp sample-and-hold on IHP SG13G2, the
front end of the 10-bit ADC of a low-power microcontroller. It samples at
10 MS/s with a 0.8 Vpp differential swing from a 1.2 V core rail (1.08 V to
1.32 V, 0 C to 85 C). The output common mode is held by a virtual-ground CMFB,
which senses the input pair's tail node against a replica pair and steers
bounded current injectors in the folded-cascode opamp. The circuit is sg13_lv
MOS, cap_cmim and rppd throughout, with kit standard cells for the clock
phases and the test decoder. The core (opamp, tail-node detector and
replica pair) is drawn by a script, and every whole-circuit bench simulates
it as extracted from that layout.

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
| core | circuit/core.spice, layout/core.py | ota and cmfb, drawn as one layout cell |
| switches | circuit/switches.spice | sampling, reset and hold switches, C1, Cf, C2 |
| clkgen | circuit/clkgen.spice | ph1, ph1e, ph2 and complements from kit standard cells |
| testmux | circuit/testmux.spice | outp, outn, tail or tail_ref onto the analog pad |
| bhasel | circuit/bhasel.spice | top level |

## Results

The table below gives each row of the specification, and the project's
own rows, as the last whole sign-off run measured them (`signoff run
signoff/bhasel.toml` on the circuit of this commit, mismatch samples at
typical). Every whole-circuit figure is simulated with the core extracted
from its layout (capacitance only) and the other blocks as schematics with
estimated wire loads. The headroom rows are read on the schematic, by device
name. The noise figure is an estimate from .noise plus sampled kT/C, read on
the ADC capacitor, with the ADC sampler's own noise left out. The drawn
core signs off on its own (`signoff run signoff/bhasel_core.toml`, DRC,
LVS and core_pm_hold extracted: 94.6, 103.8 and 86.0 degrees at typical,
slow_cold and fast_hot).

| Row | Limit | typical | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| function_typical, SINAD (dB) | at least 58 | 79.87 | | | met |
| function, SINAD (dB) | at least 58 | 79.87 | 79.18 | 62.81 | met |
| thd (dBc) | at most -60 | -81.0 | -80.2 | -62.8 | met |
| settling (mV) | at most 1 | 0.46 | 0.21 | 0.63 | met |
| noise, estimate (uV) | at most 150 | | 201 at 85 C | | pending |
| hold_cm (mV) | -60 to 60 | +14.6 | +56.6 | -48.0 | met |
| hold_cm_mismatch, worst of 20 (mV) | -60 to 60 | +38.9 | | | met |
| offset, 3 sigma of 20 (mV) | -15 to 15 | -7.8 to +8.4 | | | met |
| power (mW) | at most 1.2 | 1.188 | | | met |
| pm_hold (deg) | at least 55 | 94.4 | 102.8 | 88.2 | met |
| pm_reset (deg) | at least 45 | 99.3 | 109.6 | 88.2 | met |
| pm_cm (deg) | at least 45 | 69.7 | 72.8 | 65.8 | met |
| pm_reset_cm, project row (deg) | at least 45 | 60.9 | 63.9 | 57.0 | met |
| startup (cycles) | at most 10 | 10 | 9 | 9 | met |
| startup_level, project row (mV) | -60 to 60 | +7.8 | +45.2 | -44.3 | met |
| pad_reading (mV) | at most 1 | 0.0002 | 0.0009 | 0.0002 | met |
| headroom, project row (mV) | at least 25 | 94.0 | 39.1 | 57.4 | met |
| headroom_vg75, project row (mV) | at least 50 | | | 4.2 | pending |
| thd_typical, stretch (dBc) | at most -66 | -81.0 | | | met |

Rows not met stand in signoff/pending with their best figure and the
reason, together with every part not built yet: the model, the test
controller's bench, and the planted faults that go with them.

## Test controller flow

The test controller (rtl/bhasel_ctrl.sv) is taken to a routed layout by the
stock OpenROAD flow of the PDK (ihp-sg13g2, sg13g2_stdcell), started by
`make flow`. Yosys reads the SystemVerilog through its slang frontend, and
the flow places the cells in a core of 61 um by 61 um inside a 96 um die,
builds the clock tree, routes, and writes 6_final.odb and 6_final.gds into
build/flow (into $SIGNOFF_DIR under sign-off). The final design is then timed
in one OpenROAD session for each corner, slow (1.08 V, 125 C) and fast
(1.32 V, -40 C), on its extracted parasitics with the constraints of
flow/constraint.sdc and a 5 % derate, early and late. The script prints the
routing DRC and antenna violations and the worst setup and hold slack over
both corners, which the flow bench of signoff/bhasel.toml holds to the rows
flow_violations, flow_setup and flow_hold.

The tester clock tck has a period of 100 ns, because each state must dwell
for at least one 100 ns period of the S/H clock before the analog blocks
respond. Input and output delays are 20 % of the period, counted from the
mean clock arrival at the registers once the tree is built. The release of
trst_n is timed for recovery and removal like any other input.

The table below gives the figures of one run of the routed controller
(`signoff sim signoff/bhasel.toml flow --corner typical`, about one minute
on two cores). The design holds 8 flip-flops, because synthesis merges the
hold and enable bits of the decode, which are equal in every state, and its
cells cover 847 um2, 25 % of the core.

| Figure | Limit | Value |
|---|---|---|
| violations (routing DRC and antenna) | at most 0 | 0 |
| setup_slack_ns, worst of slow and fast | at least 0 | 58.823 |
| hold_slack_ns, worst of slow and fast | at least 0 | 0.132 |

The setup slack is set by the path from test_mode through the output gating
to the ports, and the hold slack by a register-to-register path at the fast
corner. `make doc/ctrl_layout.png` draws the routed layout into
doc/ctrl_layout.png.

## Set-up

The project needs the sign-off command `signoff`, ngspice with the IHP
SG13G2 kit under `$PDK_ROOT`, KLayout's Python module (`$PYTHON_EXE`), GNU
make, and Python 3.11 with numpy, scipy, gdstk and pytest. The controller's
flow needs OpenROAD-flow-scripts under `$FLOW_HOME`, with openroad, Yosys
and KLayout on the path. The last line of a sign-off run is its verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure
is on the pending list.

The main job, the drawn core and the whole sign-off of both
configurations:

    make signoff

The tests, then the whole sign-off, as CI runs them:

    make check

One bench at one corner runs as `make tone CORNER=typical`. `make layout`
draws the core into build/layout/core.gds and checks LU.b and the
wide-metal spacing rules on it, and `make tables` rebuilds the gm/ID
tables in gmid/ from ngspice sweeps. Two targets run outside CI, and their
results are recorded in the datasheet: `make crossings` (the loop, cm,
startup and settle benches at ss with bcs passives at 85 C, at sf and fs,
at fast_hot with 1.08 V, and with a fixed 10 uA iref at slow_cold and
fast_hot) and `make mismatch` (300 samples of the cm bench at typical and
20 at fast_hot).

## Repository

| Folder | Contents |
|---|---|
| circuit/ | one SPICE subcircuit a block |
| bench/ | one ngspice deck a bench, named as the sign-off rows name them, the shared rig with the ADC sampler, and the DC network of the AC benches |
| bhasel/ | measurements that the decks cannot make (spectrum, settling, offset, CM) |
| tests/ | tests of the measurements and of the pad stand-in |
| rtl/ | the SystemVerilog test controller |
| flow/ | the controller's OpenROAD flow settings, constraints, run script and final timing |
| signoff/ | sign-off configuration, locked limits and the pending list |
| layout/ | the layout script of the core and the project's own rule check |
| crossings/ | the configuration of the crossings outside CI |
| tools/ | gm/ID table generator, datasheet plots and the layout pictures |
| doc/ | datasheet, design review table and design failures |
