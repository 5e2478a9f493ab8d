* ==============================================================================
* ota.spice : two-stage folded-cascode opamp with CM injectors
* ==============================================================================
* The pair's gate gp steers fold node fn and so drives outn, which makes gp
* the inverting input for outp. The switch network closes each output back
* onto its own virtual ground.

.subckt ota vdd vss gp gn outp outn tail vcmfb vcmb vbp vbn vbnc v2 prb pr

* ------------------------------------------------------------------------------
* Input pair and tail
* ------------------------------------------------------------------------------
XM0   tail vbp  vdd  vdd sg13_lv_pmos w=114u l=1u   ng=12   $ 12 units of 25 uA, gm/ID 8 keeps 0.4 V of VSD at slow_cold
XM1p  fn   gp   tail vdd sg13_lv_pmos w=160u l=0.3u ng=16   $ gm/ID 16 at 150 uA, gm 2.4 mS; WL 48 um2 for offset
XM1n  fp   gn   tail vdd sg13_lv_pmos w=160u l=0.3u ng=16   $ n-well at vdd lifts the tail by body effect

* ------------------------------------------------------------------------------
* Input CM clamp
* ------------------------------------------------------------------------------
* If both gates rise above V2, as after a start with the outputs near vdd,
* the pair is cut off and the sinks pull the fold nodes down, which holds
* the outputs high. The clamp then carries the tail into both fold nodes
* alike, so the loops keep control. In normal operation its gates sit 0.3 V
* or more above the pair's and it takes a few nA.
XMkp  fp   v2   tail vdd sg13_lv_pmos w=20u  l=0.3u ng=2
XMkn  fn   v2   tail vdd sg13_lv_pmos w=20u  l=0.3u ng=2

* ------------------------------------------------------------------------------
* Fold sinks and cascodes
* ------------------------------------------------------------------------------
XM3p  fp   vbn  vss  vss sg13_lv_nmos w=74.4u l=1u  ng=8    $ 8 units, pair 157 + injector 66 + cascode 70
XM3n  fn   vbn  vss  vss sg13_lv_nmos w=74.4u l=1u  ng=8
XM5p  op   vbnc fp   vss sg13_lv_nmos w=20u  l=0.5u ng=4    $ 70 uA cascode branch, sets fold node near 0.3 V
XM5n  on   vbnc fn   vss sg13_lv_nmos w=20u  l=0.5u ng=4

* ------------------------------------------------------------------------------
* PMOS loads
* ------------------------------------------------------------------------------
XM6p  op   vbp  vdd  vdd sg13_lv_pmos w=25.5u l=1u  ng=3    $ 70 uA cascode branch, 17 V/us into Cc as the output falls
XM6n  on   vbp  vdd  vdd sg13_lv_pmos w=25.5u l=1u  ng=3

* ------------------------------------------------------------------------------
* CM injectors
* ------------------------------------------------------------------------------
* The injector pair steers a fixed tail between the fold nodes' PMOS mirror
* and vdd, so the CM current can never exceed twice its nominal value. An
* unbounded injector lets a start from the rails latch the CM loop with the
* fold nodes at vdd. The mirror outputs also keep the fold nodes at high
* impedance, where a source-follower injector would shunt them.
XMjt  jt   vbn   vss  vss sg13_lv_nmos w=9.3u l=1u   ng=1    $ 37 uA, one sink unit tracks the sinks
XMja  vinj vcmfb jt   vss sg13_lv_nmos w=30u  l=1u   ng=4    $ weak inversion at 18 uA for gm/ID near 22
XMjb  jd   vcmb  jt   vss sg13_lv_nmos w=30u  l=1u   ng=4    $ reference side
XMdd  jd   jd    vdd  vdd sg13_lv_pmos w=12u  l=1u   ng=2    $ dummy diode gives XMjb the drain voltage of XMja
XMd   vinj vinj  vdd  vdd sg13_lv_pmos w=12u  l=1u   ng=2    $ mirror input, 1:3.3 into each fold node
XM4p  fp   vinj  vdd  vdd sg13_lv_pmos w=42u  l=1u   ng=8    $ 61 uA nominal, 122 uA at most, 1.4 mS from vcmfb
XM4n  fn   vinj  vdd  vdd sg13_lv_pmos w=42u  l=1u   ng=8

* ------------------------------------------------------------------------------
* Output stage and compensation
* ------------------------------------------------------------------------------
XM7p  outp op   vdd  vdd sg13_lv_pmos w=90u  l=0.3u ng=9    $ 113 uA at gm/ID 16, gm 1.8 mS
XM7n  outn on   vdd  vdd sg13_lv_pmos w=90u  l=0.3u ng=9
XM8p  outp g8p  vss  vss sg13_lv_nmos w=27.9u l=1u  ng=3    $ 113 uA, three sink units
XM8n  outn g8n  vss  vss sg13_lv_nmos w=27.9u l=1u  ng=3
* The sink gates follow the source gates through Cb, so a falling output is
* pulled down as hard as a rising one is pushed. Each sink gate is set back
* to vbn during the pre-reset, while op and on are shorted, so every hold
* starts from the same gate level. The keepers only hold the DC level where
* no pre-reset comes, and must stay slow, because a keeper that moves the
* gate within a hold leaves a tail on the held output.
XCbp  g8p  op   cap_cmim w=18.3u l=18.3u                    $ 0.5 pF against 0.25 pF of sink gate
XCbn  g8n  on   cap_cmim w=18.3u l=18.3u
XMbp  g8p  vdd  vbn  vss sg13_lv_nmos w=0.15u l=6u          $ about 0.3 Mohm, corner near 0.7 MHz
XMbn  g8n  vdd  vbn  vss sg13_lv_nmos w=0.15u l=6u
XSgp  g8p  pr   vbn  vss sg13_lv_nmos w=4u l=0.13u          $ settles the gate within pr at slow_cold
XSgn  g8n  pr   vbn  vss sg13_lv_nmos w=4u l=0.13u
XCcp  op   zp   cap_cmim w=51.6u l=51.6u                    $ Cc 4 pF, hold crossing near 40 MHz
XCcn  on   zn   cap_cmim w=51.6u l=51.6u
XRzp  zp   outp vss rppd w=2u l=5.4u                        $ Rz places the zero on the output pole
XRzn  zn   outn vss rppd w=2u l=5.4u

* ------------------------------------------------------------------------------
* Miller node pre-reset
* ------------------------------------------------------------------------------
* While the switch network shorts the outputs at the start of reset, this
* switch shorts op and on, so Cc loses its held differential charge with
* them. With the outputs alone shorted, Cc kept the held sample and pushed
* the outputs back apart as soon as the short opened.
XSop  op   prb  on   vdd sg13_lv_pmos w=20u l=0.13u ng=2        $ PMOS, op and on sit 0.5 V to 0.7 V

.ends ota
