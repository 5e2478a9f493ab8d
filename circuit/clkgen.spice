* ==============================================================================
* clkgen.spice : non-overlapping phase generator with synchronised hold
* ==============================================================================

.subckt clkgen vdd vss clk hold ph1 ph1e ph2 ph1b ph2b

* ------------------------------------------------------------------------------
* Hold synchroniser
* ------------------------------------------------------------------------------
* Both flip-flops load on the falling clk edge, so the synchronised hold only
* moves while clk is low and the gated clock below cannot glitch.
Xclkb   clkb    clk                  vdd vss sg13g2_inv_1
Xsync1  holdm   holdmb  clkb holdin  vdd vdd vss sg13g2_dfrbp_1
Xsync2  holds   holdsb  clkb holdm   vdd vdd vss sg13g2_dfrbp_1
Xholdin holdin  hold                 vdd vss sg13g2_buf_1

* ------------------------------------------------------------------------------
* Gated clock
* ------------------------------------------------------------------------------
Xgate   ckb     clk     holdsb       vdd vss sg13g2_nand2_1
Xck     ck      ckb                  vdd vss sg13g2_inv_1

* ------------------------------------------------------------------------------
* Cross-coupled phase logic
* ------------------------------------------------------------------------------
Xlog1   req1b   ck      ph2lo        vdd vss sg13g2_nand2_1
Xreq1   req1    req1b                vdd vss sg13g2_inv_1
Xlog2   req2b   ckb     ph1lo        vdd vss sg13g2_nand2_1
Xreq2   req2    req2b                vdd vss sg13g2_inv_1

* ------------------------------------------------------------------------------
* Non-overlap feedback
* ------------------------------------------------------------------------------
* Each phase is sensed at its loaded output, so the gap holds whatever the
* driver edge is.
Xsen1   ph1off  ph1                  vdd vss sg13g2_inv_1
Xfb1    ph1lo   ph1off               vdd vss sg13g2_dlygate4sd3_1   $ sets most of the 1 ns gap
Xsen2   ph2off  ph2                  vdd vss sg13g2_inv_1
Xfb2    ph2lo   ph2off               vdd vss sg13g2_dlygate4sd3_1

* ------------------------------------------------------------------------------
* Early-phase lead
* ------------------------------------------------------------------------------
Xlead1  req1d1  req1                 vdd vss sg13g2_dlygate4sd3_1   $ ph1 falls 0.7 ns after ph1e
Xlead2  req1d   req1d1               vdd vss sg13g2_dlygate4sd2_1

* ------------------------------------------------------------------------------
* Phase 1 drivers
* ------------------------------------------------------------------------------
* The spare NOR inputs are tied low so that ph1e and ph2 see the same gate
* delay as ph1.
Xor1    p1b     req1    req1d        vdd vss sg13g2_nor2_1
Xp1     p1      p1b                  vdd vss sg13g2_inv_2
Xp1n    p1n     p1                   vdd vss sg13g2_inv_4
Xdrv1   ph1     p1n                  vdd vss sg13g2_inv_16          $ 400 fF switch gates
Xdrv1b  ph1b    p1                   vdd vss sg13g2_inv_2           $ 50 fF, one stage less to line up with ph1

Xor1e   p1eb    req1    vss          vdd vss sg13g2_nor2_1
Xp1e    p1e     p1eb                 vdd vss sg13g2_inv_2
Xp1en   p1en    p1e                  vdd vss sg13g2_inv_2
Xdrv1e  ph1e    p1en                 vdd vss sg13g2_inv_8           $ 150 fF switch gates

* ------------------------------------------------------------------------------
* Phase 2 drivers
* ------------------------------------------------------------------------------
Xor2    p2b     req2    vss          vdd vss sg13g2_nor2_1
Xp2     p2      p2b                  vdd vss sg13g2_inv_2
Xp2n    p2n     p2                   vdd vss sg13g2_inv_4
Xdrv2   ph2     p2n                  vdd vss sg13g2_inv_16          $ 400 fF switch gates
Xdrv2b  ph2b    p2                   vdd vss sg13g2_inv_2           $ 50 fF

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
Cwck    ck      vss 2f
Cwckb   ckb     vss 2f
Cwr1    req1    vss 2f
Cwr2    req2    vss 2f
Cwp1n   p1n     vss 3f
Cwp2n   p2n     vss 3f
Cwph1   ph1     vss 10f
Cwph1e  ph1e    vss 5f
Cwph2   ph2     vss 10f
Cwph1b  ph1b    vss 3f
Cwph2b  ph2b    vss 3f

.ends clkgen
