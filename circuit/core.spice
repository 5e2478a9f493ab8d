* ==============================================================================
* core.spice : opamp with its virtual-ground CMFB
* ==============================================================================

.subckt core vdd vss gp gn outp outn tail tail_ref vcmb vbp vbn vbnc v2 ph1 ph1b ph2 ph2b prb pr
Xota  vdd vss gp gn outp outn tail vcmfb vcmb vbp vbn vbnc v2 prb pr ota
Xcmfb vdd vss tail vcmfb vcmb vbp ph1 ph1b ph2 ph2b tail_ref cmfb
.ends core
