* ==============================================================================
* bias.spice : mirrors from iref, vcmb replica and V2 level
* ==============================================================================

.subckt bias vdd vss iref vbp vbnc vcmb v2

* ------------------------------------------------------------------------------
* NMOS reference
* ------------------------------------------------------------------------------
* Both references are stacks of the very units that they feed, at the same
* L, so every branch is a fixed multiple of iref at every corner. A single
* long reference device moved the sink-to-tail ratio by 25 % between
* slow_cold and fast_hot, more than the CM injectors can take up.
* The iref pin itself is the sinks' gate bias. The stack is seven levels of
* two 9.3u/1u sink units.
XMn0a iref iref n0b  vss sg13_lv_nmos w=18.6u l=1u ng=2     $ 14 units, WL 130 um2 against a sink's 65
XMn0b n0b  iref n0c  vss sg13_lv_nmos w=18.6u l=1u ng=2
XMn0c n0c  iref n0d  vss sg13_lv_nmos w=18.6u l=1u ng=2
XMn0d n0d  iref n0e  vss sg13_lv_nmos w=18.6u l=1u ng=2
XMn0e n0e  iref n0f  vss sg13_lv_nmos w=18.6u l=1u ng=2
XMn0f n0f  iref n0g  vss sg13_lv_nmos w=18.6u l=1u ng=2
XMn0g n0g  iref vss  vss sg13_lv_nmos w=18.6u l=1u ng=2

* ------------------------------------------------------------------------------
* PMOS reference
* ------------------------------------------------------------------------------
* A copy of the NMOS stack pulls iref out of a stack of ten levels of four
* 9.5u/1u tail units.
XMn2a vbp  iref n2b  vss sg13_lv_nmos w=18.6u l=1u ng=2     $ copy of the NMOS stack
XMn2b n2b  iref n2c  vss sg13_lv_nmos w=18.6u l=1u ng=2
XMn2c n2c  iref n2d  vss sg13_lv_nmos w=18.6u l=1u ng=2
XMn2d n2d  iref n2e  vss sg13_lv_nmos w=18.6u l=1u ng=2
XMn2e n2e  iref n2f  vss sg13_lv_nmos w=18.6u l=1u ng=2
XMn2f n2f  iref n2g  vss sg13_lv_nmos w=18.6u l=1u ng=2
XMn2g n2g  iref vss  vss sg13_lv_nmos w=18.6u l=1u ng=2
XMp0a vbp  vbp  p0b  vdd sg13_lv_pmos w=38u   l=1u ng=4     $ 40 units, WL 380 um2 against the tail's 114
XMp0b p0b  vbp  p0c  vdd sg13_lv_pmos w=38u   l=1u ng=4
XMp0c p0c  vbp  p0d  vdd sg13_lv_pmos w=38u   l=1u ng=4
XMp0d p0d  vbp  p0e  vdd sg13_lv_pmos w=38u   l=1u ng=4
XMp0e p0e  vbp  p0f  vdd sg13_lv_pmos w=38u   l=1u ng=4
XMp0f p0f  vbp  p0g  vdd sg13_lv_pmos w=38u   l=1u ng=4
XMp0g p0g  vbp  p0h  vdd sg13_lv_pmos w=38u   l=1u ng=4
XMp0h p0h  vbp  p0i  vdd sg13_lv_pmos w=38u   l=1u ng=4
XMp0i p0i  vbp  p0j  vdd sg13_lv_pmos w=38u   l=1u ng=4
XMp0j p0j  vbp  vdd  vdd sg13_lv_pmos w=38u   l=1u ng=4

* ------------------------------------------------------------------------------
* Start-up kick
* ------------------------------------------------------------------------------
* The 10 uA copy stack alone takes about 400 ns to pull vbp down across the
* PMOS gates at power-up. While a small sense device on vbp still gives
* less than its weak pull-down, the inverter turns on a pull-down on vbp.
* The kick ends with vbp still short of its final level, and vbp settles
* by about 350 ns at slow_cold in a hand run of the startup deck. It is
* off in normal operation.
XMs1  sns  vbp  vdd  vdd sg13_lv_pmos w=1u    l=1u         $ 2.6 uA when vbp is settled
XMs2  sns  iref vss  vss sg13_lv_nmos w=1.45u l=4u         $ about half the sense current
Xsinv kick sns                vdd vss sg13g2_inv_1
XMsk  vbp  kick vss  vss sg13_lv_nmos w=2u    l=0.13u      $ pulls vbp down in a few ns
Cwsn  sns  vss  2f

* ------------------------------------------------------------------------------
* Cascode and injector levels
* ------------------------------------------------------------------------------
XMp2  vbnc vbp  p2s  vdd sg13_lv_pmos w=9.5u  l=1u         $ two tail units in series, 12.5 uA
XMp2s p2s  vbp  vdd  vdd sg13_lv_pmos w=9.5u  l=1u
XMc5  vbnc vbnc ncs  vss sg13_lv_nmos w=3.3u  l=0.5u       $ cascode at its density, one VGS above the fold level
XMc3  ncs  ncs  vss  vss sg13_lv_nmos w=9.3u  l=1u         $ a sink unit at a third of its density sets the fold level
XMp3  vcmb vbp  p3s  vdd sg13_lv_pmos w=9.5u  l=1u         $ two tail units in series, 12.5 uA
XMp3s p3s  vbp  vdd  vdd sg13_lv_pmos w=9.5u  l=1u
XMnb  vcmb vcmb cms  vss sg13_lv_nmos w=22.5u l=1u ng=3  $ injector device at its own density
XMns  cms  vcmb vss  vss sg13_lv_nmos w=1u    l=1u         $ triode, holds the injector tail near 0.26 V

* ------------------------------------------------------------------------------
* V2 level shift
* ------------------------------------------------------------------------------
* V2 is two tail units across rppd, so it is a ratio of resistors. Both C2
* join V2 only in ph2, and the 50 uA leg alone took about 20 cycles to
* charge them at slow_cold.
XMp4  v2   vbp  vdd  vdd sg13_lv_pmos w=19u   l=1u ng=2    $ two tail units, 50 uA
XR2   v2   vss  vss  rppd w=1u l=29.6u                      $ 8 kohm for 0.40 V
XC2d  v2   vss  cap_cmim w=36.5u l=36.5u                    $ 2 pF decoupling

* V2 boost
* A replica of the V2 leg at 1/40 gives the two thresholds of a comparator
* with hysteresis. A pull-up into V2 turns on when V2 falls below about
* 85 % of its level and off above about 96 %, so it only fires while the
* C2 pair is still far from its charge. The dips that ph2 leaves on V2 in
* normal operation stay above 95 %. Idle, the boost draws 2.3 uA (tone
* bench, typical). An extra tail while the boost is on keeps its turn-off
* within about 5 ns, which bounds the overshoot.
XMr0  v2r  vbp  r1   vdd sg13_lv_pmos w=2.375u l=1u        $ five quarter tail units in series, 1.25 uA
XMr1  r1   vbp  r2   vdd sg13_lv_pmos w=2.375u l=1u
XMr2  r2   vbp  r3   vdd sg13_lv_pmos w=2.375u l=1u
XMr3  r3   vbp  r4   vdd sg13_lv_pmos w=2.375u l=1u
XMr4  r4   vbp  vdd  vdd sg13_lv_pmos w=2.375u l=1u
XRra  v2r  v2hi vss  rppd w=0.5u l=22.9u                    $ 40 times R2 less 3 %, as the stack gives 3 % more than 1/40
XRrb  v2hi v2lo vss  rppd w=0.5u l=46.1u                    $ upper threshold, 96 % of V2
XRrc  v2lo vss  vss  rppd w=0.5u l=510.3u                   $ lower threshold, 85 % of V2
XMct  cs   vbp  vdd  vdd sg13_lv_pmos w=0.5u  l=2u         $ standing tail, about 1 uA
XMcx  cx   vbp  vdd  vdd sg13_lv_pmos w=8u    l=1u         $ extra tail while the boost is on
XMcs  cs   boostb cx vdd sg13_lv_pmos w=2u    l=0.13u
XMca  ca   v2   cs   vdd sg13_lv_pmos w=4u    l=0.5u
XMcb  cb   ref  cs   vdd sg13_lv_pmos w=4u    l=0.5u
XMmb  cb   cb   vss  vss sg13_lv_nmos w=1u    l=1u
XMma  ca   cb   vss  vss sg13_lv_nmos w=1u    l=1u
XMd   d    ca   vss  vss sg13_lv_nmos w=2u    l=0.13u
XMu   d    vss  vdd  vdd sg13_lv_pmos w=0.3u  l=1u         $ weak pull-up, holds the boost off while the bias ramps
Xbi1  on   d                  vdd vss sg13g2_inv_1
Xbi2  boostb on               vdd vss sg13g2_inv_1
XMsh  ref  on     v2hi vss sg13_lv_nmos w=1u  l=0.13u
XMsl  ref  boostb v2lo vss sg13_lv_nmos w=1u  l=0.13u
XMb   v2   boostb vdd  vdd sg13_lv_pmos w=4u    l=1u         $ 75 uA at slow_cold, 140 uA at fast_hot, V2 at 0.3 V

* ------------------------------------------------------------------------------
* Decoupling
* ------------------------------------------------------------------------------
XCbp  vdd  vbp  cap_cmim w=12.9u l=12.9u                    $ 0.25 pF, small for a fast start
XCbn  iref vss  cap_cmim w=12.9u l=12.9u                    $ 0.25 pF
XCbc  vbnc vss  cap_cmim w=18.3u l=18.3u                    $ 0.5 pF
XCbm  vcmb vss  cap_cmim w=18.3u l=18.3u                    $ 0.5 pF

.ends bias
