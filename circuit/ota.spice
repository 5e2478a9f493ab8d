* ==============================================================================
* ota.spice : two-stage folded-cascode opamp with CM injectors
* ==============================================================================
* The pair's gate gp steers fold node fn and so drives outn, which makes gp
* the inverting input for outp. The switch network closes each output back
* onto its own virtual ground.

.subckt ota vdd vss gp gn outp outn tail vcmfb vbp vbn vbnc

* ------------------------------------------------------------------------------
* Input pair and tail
* ------------------------------------------------------------------------------
XM0   tail vbp  vdd  vdd sg13_lv_pmos w=160u l=1u   ng=16   $ 300 uA, gm/ID 8 keeps 0.4 V of VSD at slow_cold
XM1p  fn   gp   tail vdd sg13_lv_pmos w=160u l=0.3u ng=16   $ gm/ID 16 at 150 uA, gm 2.4 mS; WL 48 um2 for offset
XM1n  fp   gn   tail vdd sg13_lv_pmos w=160u l=0.3u ng=16   $ n-well at vdd lifts the tail by body effect

* ------------------------------------------------------------------------------
* Fold sinks and cascodes
* ------------------------------------------------------------------------------
XM3p  fp   vbn  vss  vss sg13_lv_nmos w=40u  l=1u   ng=4    $ 225 uA, gm/ID 10 to sit in 0.3 V
XM3n  fn   vbn  vss  vss sg13_lv_nmos w=40u  l=1u   ng=4
XM5p  op   vbnc fp   vss sg13_lv_nmos w=10u  l=0.5u ng=2    $ 50 uA cascode branch, sets fold node near 0.3 V
XM5n  on   vbnc fn   vss sg13_lv_nmos w=10u  l=0.5u ng=2

* ------------------------------------------------------------------------------
* PMOS loads
* ------------------------------------------------------------------------------
XM6p  op   vbp  vdd  vdd sg13_lv_pmos w=26.7u l=1u  ng=3    $ 50 uA, one sixth of the tail at its density
XM6n  on   vbp  vdd  vdd sg13_lv_pmos w=26.7u l=1u  ng=3

* ------------------------------------------------------------------------------
* CM injectors
* ------------------------------------------------------------------------------
* The CM current enters each fold node from a PMOS mirror output, so the fold
* node keeps its high impedance. A source-follower injector would shunt it
* with its own gm and take a third of the signal current.
XMt   vinj vcmfb vss vss sg13_lv_nmos w=20u  l=1u   ng=2    $ 12.5 uA at gm/ID 20, gm 0.28 mS
XMd   vinj vinj vdd  vdd sg13_lv_pmos w=2.5u l=1u   ng=1    $ mirror input, 1:2 into each fold node
XM4p  fp   vinj vdd  vdd sg13_lv_pmos w=5u   l=1u   ng=1    $ 25 uA nominal, 0.55 mS from vcmfb
XM4n  fn   vinj vdd  vdd sg13_lv_pmos w=5u   l=1u   ng=1

* ------------------------------------------------------------------------------
* Output stage and compensation
* ------------------------------------------------------------------------------
XM7p  outp op   vdd  vdd sg13_lv_pmos w=90u  l=0.3u ng=9    $ 170 uA at gm/ID 13, gm 2.2 mS
XM7n  outn on   vdd  vdd sg13_lv_pmos w=90u  l=0.3u ng=9
XM8p  outp vbn  vss  vss sg13_lv_nmos w=30u  l=1u   ng=3    $ 170 uA, three quarters of a fold sink
XM8n  outn vbn  vss  vss sg13_lv_nmos w=30u  l=1u   ng=3
XCcp  op   zp   cap_cmim w=57.7u l=57.7u                    $ Cc 5 pF sets GBW near 76 MHz
XCcn  on   zn   cap_cmim w=57.7u l=57.7u
XRzp  zp   outp vss rppd w=2u l=5.4u                        $ Rz places the zero on the output pole
XRzn  zn   outn vss rppd w=2u l=5.4u

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
Cwfp  fp   vss 10f
Cwfn  fn   vss 10f
Cwop  op   vss 10f
Cwon  on   vss 10f
Cwtl  tail vss 15f
Cwxp  outp vss 20f
Cwxn  outn vss 20f

.ends ota
