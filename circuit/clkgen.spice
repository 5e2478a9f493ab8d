* ==============================================================================
* clkgen.spice : non-overlapping phase generator with synchronised hold
* ==============================================================================

.subckt clkgen vdd vss clk hold ph1 ph1e ph2 ph1b ph2b pr prb ph2d

* ------------------------------------------------------------------------------
* Hold synchroniser
* ------------------------------------------------------------------------------
* Both flip-flops load on the falling clk edge, so the synchronised hold only
* moves while clk is low and the gated clock below cannot glitch.
Xclkb   clkb    clk                  vdd vss sg13g2_inv_1
Xholdin holdin  hold                 vdd vss sg13g2_buf_1
Xsync1  holdm   holdmb  clkb holdin  vdd vdd vss sg13g2_dfrbp_1        $ RESET_B held inactive
Xsync2  holds   holdsb  clkb holdm   vdd vdd vss sg13g2_dfrbp_1        $ second stage resolves metastability

* ------------------------------------------------------------------------------
* Gated clock
* ------------------------------------------------------------------------------
Xgate   ckb     clk     holdsb       vdd vss sg13g2_nand2_1         $ fan-out of two, unit size is enough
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
Xfb1    ph1dly  ph1off               vdd vss sg13g2_dlygate4sd3_1   $ 0.36 ns at typical
Xfb1a   ph1lo   ph1dly               vdd vss sg13g2_dlygate4sd2_1   $ 0.18 ns more brings the gap to 0.9 ns
Xsen2   ph2off  ph2                  vdd vss sg13g2_inv_1
Xfb2    ph2dly  ph2off               vdd vss sg13g2_dlygate4sd3_1
Xfb2a   ph2lo   ph2dly               vdd vss sg13g2_dlygate4sd2_1

* ------------------------------------------------------------------------------
* Early-phase lead
* ------------------------------------------------------------------------------
Xlead1  req1d1  req1                 vdd vss sg13g2_dlygate4sd3_1   $ ph1 falls 0.7 ns after ph1e
Xlead2  req1d2  req1d1               vdd vss sg13g2_dlygate4sd2_1
Xlead3  req1d   req1d2               vdd vss sg13g2_dlygate4sd1_1

* ------------------------------------------------------------------------------
* Phase 1 drivers
* ------------------------------------------------------------------------------
* The spare NOR inputs are tied low so that ph1e and ph2 see the same gate
* delay as ph1.
Xor1    p1b     req1    req1d        vdd vss sg13g2_nor2_1
Xp1     p1      p1b                  vdd vss sg13g2_inv_2
Xp1n    p1n     p1                   vdd vss sg13g2_inv_4           $ taper of four into the output stage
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
* Output pre-reset and late input-plate short
* ------------------------------------------------------------------------------
* ph1offd is ph1off about 5 ns late. pr is high from the ph2 falling edge,
* sensed after the non-overlap delay, until ph1offd falls about 5 ns into
* ph1, so the outputs are still clamped when S4 and S5 close. It cannot rise
* while ph2 is held high in a frozen hold. ph2d is ph2 less its first
* nanoseconds, for the full-width S7.
*
* The delay is one slow inverter into a MIM capacitor. Its long-channel
* devices set the two edges apart and follow the corners as gate delays do:
* pr ends 5.4, 7.5 and 4.5 ns after ph1 rises and ph2d rises 4.2, 5.2 and
* 4.2 ns after ph2 at typical, slow_cold and fast_hot (clkgen alone with its
* gate loads, hand runs). One slowly ramping node in place of a chain of
* delay cells keeps the whole-circuit benches to few simulator steps.
Xlate1  late1   ph1off               vdd vss sg13g2_dlygate4sd3_1   $ unit load on ph1off: the non-overlap gap never sees the slow inverter
XMdan   dla     late1   vss vss sg13_lv_nmos w=0.3u l=3.2u          $ slow fall of dla: ph1offd rises about 4 ns into ph2
XMdap   dla     late1   vdd vdd sg13_lv_pmos w=0.6u l=2.3u          $ slow rise of dla: ph1offd falls about 5 ns into ph1
XCdla   dla     vss     cap_cmim w=5u l=5u                          $ 38 fF timing capacitor
XMdbn   dlb     dla     vss vss sg13_lv_nmos w=0.3u l=1u            $ long channels keep the crowbar current of
XMdbp   dlb     dla     vdd vdd sg13_lv_pmos w=0.3u l=1u            $ the slow dla ramp small
Xdlc    ph1offd dlb                  vdd vss sg13g2_buf_1           $ squares the edge for the two NAND gates
Xprn    prn     ph2dly  ph1offd      vdd vss sg13g2_nand2_1
Xdrvpr  pr      prn                  vdd vss sg13g2_inv_4           $ 85 fF of clamp and sink-gate restore gates
Xdrvprb prb     prn                  vdd vss sg13g2_buf_4           $ 50 fF of Miller clamp gate in the core
Xp2dn   p2db    ph2     ph1offd      vdd vss sg13g2_nand2_1
Xdrv2d  ph2d    p2db                 vdd vss sg13g2_inv_2           $ 20 fF, the full-width S7

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
Cwhi    holdin  vss 2f
Cwhm    holdm   vss 1f
Cwhs    holdsb  vss 2f
Cwclkb  clkb    vss 3f
Cwck    ck      vss 2f
Cwckb   ckb     vss 2f
Cwr1b   req1b   vss 1f
Cwr2b   req2b   vss 1f
Cwr1    req1    vss 3f
Cwr2    req2    vss 2f
Cwo1    ph1off  vss 1f
Cwo2    ph2off  vss 1f
Cwd1    ph1dly  vss 1f
Cwd2    ph2dly  vss 1f
Cwl1    ph1lo   vss 3f
Cwl2    ph2lo   vss 3f
Cwq1    req1d1  vss 1f
Cwq2    req1d2  vss 1f
Cwq3    req1d   vss 2f
Cwp1b   p1b     vss 1f
Cwp1    p1      vss 2f
Cwp1eb  p1eb    vss 1f
Cwp1e   p1e     vss 1f
Cwp1en  p1en    vss 2f
Cwp2b   p2b     vss 1f
Cwp2    p2      vss 2f
Cwp1n   p1n     vss 3f
Cwp2n   p2n     vss 3f
Cwph1   ph1     vss 10f
Cwph1e  ph1e    vss 5f
Cwph2   ph2     vss 10f
Cwph1b  ph1b    vss 3f
Cwph2b  ph2b    vss 3f
Cwlt1   late1   vss 1f
Cwdla   dla     vss 1f
Cwdlb   dlb     vss 1f
Cwdlc   ph1offd vss 1f
Cwprn   prn     vss 1f
Cwpr    pr      vss 20f
Cwprb   prb     vss 10f
Cwp2db  p2db    vss 1f
Cwph2d  ph2d    vss 3f

.ends clkgen
