* ==============================================================================
* switches.spice : sampling, reset and hold switch network
* ==============================================================================
* Every MIM capacitor has its bottom plate (MINUS) on the driven node and its
* top plate on the virtual-ground side, because the bottom plate carries the
* larger parasitic to the substrate.

.subckt switches vdd vss inp inn gp gn outp outn v2 ph1 ph1e ph2 short ph2d pr

* ------------------------------------------------------------------------------
* Capacitors
* ------------------------------------------------------------------------------
XC1p  bp   ap   cap_cmim w=51.6u l=51.6u                    $ C1 4.0 pF
XC1n  bn   an   cap_cmim w=51.6u l=51.6u
XCfp  fp   outp cap_cmim w=51.6u l=51.6u                    $ Cf = C1 for unity gain
XCfn  fn   outn cap_cmim w=51.6u l=51.6u
XC2p  qp   pp   cap_cmim w=73u   l=73u                      $ C2 8.0 pF
XC2n  qn   pn   cap_cmim w=73u   l=73u

* ------------------------------------------------------------------------------
* Input switch gates
* ------------------------------------------------------------------------------
* The p-half gate is an AND with one input tied high, so both halves see the
* same delay from ph1. The short path has its own AND and buffer.
XIshort shortb   short           vdd vss sg13g2_inv_1
XAp     andp     ph1   vdd       vdd vss sg13g2_and2_2
XAn     andn     ph1   shortb    vdd vss sg13g2_and2_2
XAs     andshort ph1   short     vdd vss sg13g2_and2_2
XBp     ph1p     andp            vdd vss sg13g2_buf_16      $ drives about 0.3 pF of S1 gate
XBn     ph1n     andn            vdd vss sg13g2_buf_16
XBs     ph1short andshort        vdd vss sg13g2_buf_16

* ------------------------------------------------------------------------------
* Sample phase
* ------------------------------------------------------------------------------
XS1p  ap   ph1p     inp  vss sg13_lv_nmos w=180u l=0.13u ng=18   $ 15 ohm at a 0.35 V input, slow corner
XS1n  an   ph1n     inn  vss sg13_lv_nmos w=180u l=0.13u ng=18
XS1s  an   ph1short inp  vss sg13_lv_nmos w=180u l=0.13u ng=18   $ same as S1, so an settles like ap
XS1d  ap   vss      inn  vss sg13_lv_nmos w=180u l=0.13u ng=18   $ off dummy of S1s, so inp and inn, ap and an see equal loads
XS2p  bp   ph1e     vss  vss sg13_lv_nmos w=1u   l=0.13u ng=1    $ 1 kohm at slow, 4 ns on C1
XS2n  bn   ph1e     vss  vss sg13_lv_nmos w=1u   l=0.13u ng=1
XS3p  fp   ph1e     vss  vss sg13_lv_nmos w=1u   l=0.13u ng=1    $ 1 kohm at slow, 4 ns on Cf
XS3n  fn   ph1e     vss  vss sg13_lv_nmos w=1u   l=0.13u ng=1
XS4p  pp   ph1      outp vss sg13_lv_nmos w=40u  l=0.13u ng=4    $ 100 ohm at 0.4 V, slow corner
XS4n  pn   ph1      outn vss sg13_lv_nmos w=40u  l=0.13u ng=4
XS5p  qp   ph1      gp   vss sg13_lv_nmos w=1u   l=0.13u ng=1    $ 1 kohm at slow, 0.3 pF at G puts the pole near 500 MHz
XS5n  qn   ph1      gn   vss sg13_lv_nmos w=1u   l=0.13u ng=1

* ------------------------------------------------------------------------------
* Hold phase
* ------------------------------------------------------------------------------
* S2, S3 and S5 are kept narrow. Their sources see the virtual ground kicked
* to 0.1 V below vss at the start of hold, and their subthreshold current
* lands on the summing node.
* S6 is split at a middle node, which Sm holds at ground through reset. A
* fast input edge in reset takes the C1 top plate up to 0.3 V below ground
* while S2 holds it, and a single off S6 then drew charge from the floating
* summing node into the reset level. The outer half closes and opens after
* the inner one, on ph2s, so the charge it releases as it opens stays off the
* summing node.
XS6p  bp   ph2s     mp   vss sg13_lv_nmos w=20u  l=0.13u ng=4    $ 55 ohm, 165 ohm with S6g
XS6n  bn   ph2s     mn   vss sg13_lv_nmos w=20u  l=0.13u ng=4
XS6gp mp   ph2      gp   vss sg13_lv_nmos w=10u  l=0.13u ng=2    $ same width on the summing node as before the split
XS6gn mn   ph2      gn   vss sg13_lv_nmos w=10u  l=0.13u ng=2
XSmp  mp   ph1      vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1    $ narrow, since it leaks into the plate between ph1 and ph2
XSmn  mn   ph1      vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XS8p  fp   ph2      gp   vss sg13_lv_nmos w=10u  l=0.13u ng=2    $ 110 ohm or less within 0.1 V of vss
XS8n  fn   ph2      gn   vss sg13_lv_nmos w=10u  l=0.13u ng=2
* S7 closes in two steps. The narrow S7w meets the two C1 input plates
* through about 2 kohm, a 4 ns time constant that the opamp can follow, and
* the full-width S7 takes over once ph2d rises. A single fast S7 moved each
* input plate by up to 0.2 V at once and took the summing node of the low
* half to -0.18 V.
XS7w  ap   ph2      an   vss sg13_lv_nmos w=1u   l=0.5u ng=1     $ 2.2 kohm at the 0.15 V input CM
XS7   ap   ph2d     an   vss sg13_lv_nmos w=10u  l=0.13u ng=2    $ 120 ohm at the 0.15 V input CM
XS9p  pp   ph2      v2   vss sg13_lv_nmos w=20u  l=0.13u ng=2    $ 200 ohm at 0.4 V, 3 ns on C2 with S10
XS9n  pn   ph2      v2   vss sg13_lv_nmos w=20u  l=0.13u ng=2
XS10p qp   ph2      vss  vss sg13_lv_nmos w=5u   l=0.13u ng=1    $ 170 ohm near vss
XS10n qn   ph2      vss  vss sg13_lv_nmos w=5u   l=0.13u ng=1

* ------------------------------------------------------------------------------
* Output pre-reset
* ------------------------------------------------------------------------------
* pr shorts the outputs from the end of hold until S4 and S5 have closed,
* while the core shorts its Miller nodes, so C2 meets an output that already
* sits at the output CM. Joined to the held sample instead, C2 took the
* summing node to -0.17 V, and the off switches on it stored a cubic of the
* last sample in the reset level. The switch sees 0.2 V to 0.6 V as it
* closes, above the 0.4 V of the other NMOS switches, because the outputs
* themselves are what it joins.
XSpr  outp pr       outn vss sg13_lv_nmos w=20u  l=0.13u ng=2    $ 200 ohm at 0.4 V, slow corner

* ------------------------------------------------------------------------------
* Charge dummies
* ------------------------------------------------------------------------------
* S6g and S8 release their channel charge onto the floating summing node
* when ph2 falls. A shorted dummy of half their width takes it back. Its gate
* is ph2 inverted at the switch gates, so the dummy turns on only after S6g
* and S8 are off and turns off only after they are on, when its own charge
* spreads over the bottom plates. The outer S6 and its dummy on the middle
* node follow one and two inverters later.
XIdg  gdum  ph2              vdd vss sg13g2_inv_8
XId2  ph2s  gdum             vdd vss sg13g2_inv_8           $ 100 fF of outer S6 gates
XId3  gdum2 ph2s             vdd vss sg13g2_inv_8
XDgp  gp   gdum     gp   vss sg13_lv_nmos w=10u  l=0.13u ng=2
XDgn  gn   gdum     gn   vss sg13_lv_nmos w=10u  l=0.13u ng=2
XDmp  mp   gdum2    mp   vss sg13_lv_nmos w=20u  l=0.13u ng=4    $ gives back the outer S6's charge at the start of hold
XDmn  mn   gdum2    mn   vss sg13_lv_nmos w=20u  l=0.13u ng=4

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
Cwap  ap   vss 10f
Cwan  an   vss 10f
Cwbp  bp   vss 5f
Cwbn  bn   vss 5f
Cwfp  fp   vss 5f
Cwfn  fn   vss 5f
Cwqp  qp   vss 5f
Cwqn  qn   vss 5f
Cwpp  pp   vss 5f
Cwpn  pn   vss 5f
Cwgp  gp   vss 5f
Cwgn  gn   vss 5f
Cwgd  gdum vss 3f
Cwmp  mp   vss 3f
Cwmn  mn   vss 3f
Cwps  ph2s vss 5f
Cwg2  gdum2 vss 3f

.ends switches
