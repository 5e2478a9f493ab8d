* ==============================================================================
* ota.spice : two-stage folded-cascode opamp with CM injectors
* ==============================================================================
* The pair's gate gp steers fold node fn and so drives outn, which makes gp
* the inverting input for outp. The switch network closes each output back
* onto its own virtual ground.

.subckt ota vdd vss gp gn outp outn tail vcmfb vcmb vbp vbn vbnc

* ------------------------------------------------------------------------------
* Input pair and tail
* ------------------------------------------------------------------------------
XM0   tail vbp  vdd  vdd sg13_lv_pmos w=114u l=1u   ng=12   $ 12 units of 25 uA, gm/ID 8 keeps 0.4 V of VSD at slow_cold
XM1p  fn   gp   tail vdd sg13_lv_pmos w=160u l=0.3u ng=16   $ gm/ID 16 at 150 uA, gm 2.4 mS; WL 48 um2 for offset
XM1n  fp   gn   tail vdd sg13_lv_pmos w=160u l=0.3u ng=16   $ n-well at vdd lifts the tail by body effect

* ------------------------------------------------------------------------------
* Fold sinks and cascodes
* ------------------------------------------------------------------------------
XM3p  fp   vbn  vss  vss sg13_lv_nmos w=65.1u l=1u  ng=7    $ 7 units, pair 150 + injector 31 + cascode 70
XM3n  fn   vbn  vss  vss sg13_lv_nmos w=65.1u l=1u  ng=7
XM5p  op   vbnc fp   vss sg13_lv_nmos w=10u  l=0.5u ng=2    $ 50 uA cascode branch, sets fold node near 0.3 V
XM5n  on   vbnc fn   vss sg13_lv_nmos w=10u  l=0.5u ng=2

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
XMjt  jt   vbn   jts  vss sg13_lv_nmos w=9.3u l=1u   ng=1    $ 19 uA, two sink units in series track the sinks
XMjs  jts  vbn   vss  vss sg13_lv_nmos w=9.3u l=1u   ng=1
XMja  vinj vcmfb jt   vss sg13_lv_nmos w=15u  l=1u   ng=2    $ weak inversion at 10 uA for gm/ID near 22
XMjb  jd   vcmb  jt   vss sg13_lv_nmos w=15u  l=1u   ng=2    $ reference side
XMdd  jd   jd    vdd  vdd sg13_lv_pmos w=6u   l=1u   ng=1    $ dummy diode gives XMjb the drain voltage of XMja
XMd   vinj vinj  vdd  vdd sg13_lv_pmos w=6u   l=1u   ng=1    $ mirror input, 1:3.3 into each fold node
XM4p  fp   vinj  vdd  vdd sg13_lv_pmos w=20u  l=1u   ng=4    $ 31 uA nominal, 63 uA at most, 0.7 mS from vcmfb
XM4n  fn   vinj  vdd  vdd sg13_lv_pmos w=20u  l=1u   ng=4

* ------------------------------------------------------------------------------
* Output stage and compensation
* ------------------------------------------------------------------------------
XM7p  outp op   vdd  vdd sg13_lv_pmos w=90u  l=0.3u ng=9    $ 113 uA at gm/ID 16, gm 1.8 mS
XM7n  outn on   vdd  vdd sg13_lv_pmos w=90u  l=0.3u ng=9
XM8p  outp vbn  vss  vss sg13_lv_nmos w=27.9u l=1u  ng=3    $ 113 uA, three sink units
XM8n  outn vbn  vss  vss sg13_lv_nmos w=27.9u l=1u  ng=3
XCcp  op   zp   cap_cmim w=51.6u l=51.6u                    $ Cc 4 pF, hold crossing near 40 MHz
XCcn  on   zn   cap_cmim w=51.6u l=51.6u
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
Cwjt  jt   vss 5f
Cwvi  vinj vss 5f
Cwjd  jd   vss 3f
Cwxp  outp vss 20f
Cwxn  outn vss 20f

.ends ota
