* ==============================================================================
* testmux.spice : analog test multiplexer onto the pad
* ==============================================================================

.subckt testmux vdd vss outp outn tail tail_ref en sel0 sel1 pad

* ------------------------------------------------------------------------------
* Decoder
* ------------------------------------------------------------------------------
Xenb    enb     en                   vdd vss sg13g2_inv_1
Xs0b    sel0b   sel0                 vdd vss sg13g2_inv_1
Xs1b    sel1b   sel1                 vdd vss sg13g2_inv_1
Xd0     on0     enb   sel1  sel0     vdd vss sg13g2_nor3_1
Xd1     on1     enb   sel1  sel0b    vdd vss sg13g2_nor3_1
Xd2     on2     enb   sel1b sel0     vdd vss sg13g2_nor3_1
Xd3     on3     enb   sel1b sel0b    vdd vss sg13g2_nor3_1
Xi0     on0b    on0                  vdd vss sg13g2_inv_1
Xi1     on1b    on1                  vdd vss sg13g2_inv_1
Xi2     on2b    on2                  vdd vss sg13g2_inv_1
Xi3     on3b    on3                  vdd vss sg13g2_inv_1

* ------------------------------------------------------------------------------
* Transmission gates
* ------------------------------------------------------------------------------
* Signals sit between 0.2 V and 0.7 V, where at 1.08 V neither device alone
* conducts well, so both halves are sized for about 600 ohm at the slow corner.
* The pad side of every gate joins one 10 pF tester load, so the gate
* resistance sets a 7 ns time constant against a dwell of microseconds.
XN0     outp     on0   pad   vss  sg13_lv_nmos w=10u l=0.13u ng=2
+       ad=2.7p as=3.4p pd=11.1u ps=16.6u                       $ 15 fF on outp
XP0     outp     on0b  pad   vdd  sg13_lv_pmos w=20u l=0.13u ng=4
+       ad=5.4p as=6.8p pd=22.2u ps=33.2u
XN1     outn     on1   pad   vss  sg13_lv_nmos w=10u l=0.13u ng=2
+       ad=2.7p as=3.4p pd=11.1u ps=16.6u
XP1     outn     on1b  pad   vdd  sg13_lv_pmos w=20u l=0.13u ng=4
+       ad=5.4p as=6.8p pd=22.2u ps=33.2u
XN2     tail     on2   pad   vss  sg13_lv_nmos w=4u  l=0.13u ng=1
+       ad=1.4p as=1.4p pd=8.7u  ps=8.7u                         $ tail and tail_ref are read at DC only
XP2     tail     on2b  pad   vdd  sg13_lv_pmos w=8u  l=0.13u ng=2
+       ad=1.1p as=2.7p pd=8.6u  ps=17.4u
XN3     tail_ref on3   pad   vss  sg13_lv_nmos w=4u  l=0.13u ng=1
+       ad=1.4p as=1.4p pd=8.7u  ps=8.7u
XP3     tail_ref on3b  pad   vdd  sg13_lv_pmos w=8u  l=0.13u ng=2
+       ad=1.1p as=2.7p pd=8.6u  ps=17.4u

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
* The pad route is long, from the core edge to the IO ring.
Cwpad   pad      vss 150f
Cwoutp  outp     vss 5f
Cwoutn  outn     vss 5f
Cwtail  tail     vss 5f
Cwref   tail_ref vss 5f
Cwon0   on0      vss 2f
Cwon1   on1      vss 2f
Cwon2   on2      vss 2f
Cwon3   on3      vss 2f
Cwon0b  on0b     vss 2f
Cwon1b  on1b     vss 2f
Cwon2b  on2b     vss 2f
Cwon3b  on3b     vss 2f

.ends testmux
