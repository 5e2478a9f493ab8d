* ==============================================================================
* bhasel.spice : top level of the Bhasel sample-and-hold
* ==============================================================================

.subckt bhasel vdd vss inp inn outp outn clk iref test_short test_hold test_en
+ test_sel0 test_sel1 pad

Xbias  vdd vss iref vbp vbnc vcmb v2                               bias
Xcore  vdd vss gp gn outp outn tail tail_ref vcmb vbp iref vbnc v2
+      ph1 ph1b ph2 ph2b prb pr                                    core
Xsw    vdd vss inp inn gp gn outp outn v2 ph1 ph1e ph2 test_short
+      ph2d pr                                                     switches
Xclk   vdd vss clk test_hold ph1 ph1e ph2 ph1b ph2b pr prb ph2d   clkgen
Xmux   vdd vss outp outn tail tail_ref test_en test_sel0 test_sel1
+      pad                                                         testmux

.ends bhasel
