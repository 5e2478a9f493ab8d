* ==============================================================================
* bias.spice : mirrors from iref, vcmb replica and V2 level
* ==============================================================================
* Every mirror reference device has at least the gate area of the device it
* feeds. The long reference channels differ from the fed devices' L, so
* their widths were set in simulation for the ratio at typical.

.subckt bias vdd vss iref vbp vbn vbnc vcmb v2

* ------------------------------------------------------------------------------
* iref input and PMOS reference
* ------------------------------------------------------------------------------
XMn0  iref iref vss  vss sg13_lv_nmos w=8.4u  l=4.75u      $ 10 uA in from the bandgap
XMn2  vbp  iref vss  vss sg13_lv_nmos w=8.4u  l=4.75u      $ copies iref into the PMOS diode
XMp0  vbp  vbp  vdd  vdd sg13_lv_pmos w=29.3u l=5.5u       $ WL 161 um2, at least the tail's 127

* ------------------------------------------------------------------------------
* Bias legs from vbp
* ------------------------------------------------------------------------------
XMp1  vbn  vbp  vdd  vdd sg13_lv_pmos w=29.3u l=5.5u       $ 10 uA into the NMOS reference
* The NMOS reference is a stack of seven sink-sized units, two in parallel
* at each level. A single long device tracks the 1 um sinks badly: its ratio
* moved from 0.77 to 1.20 of typical between slow_cold and fast_hot.
XMn1a vbn  vbn  n1b  vss sg13_lv_nmos w=18.6u l=1u ng=2     $ 14 units of 9.3u/1u, WL 130 um2 over a sink's 56
XMn1b n1b  vbn  n1c  vss sg13_lv_nmos w=18.6u l=1u ng=2
XMn1c n1c  vbn  n1d  vss sg13_lv_nmos w=18.6u l=1u ng=2
XMn1d n1d  vbn  n1e  vss sg13_lv_nmos w=18.6u l=1u ng=2
XMn1e n1e  vbn  n1f  vss sg13_lv_nmos w=18.6u l=1u ng=2
XMn1f n1f  vbn  n1g  vss sg13_lv_nmos w=18.6u l=1u ng=2
XMn1g n1g  vbn  vss  vss sg13_lv_nmos w=18.6u l=1u ng=2
XMp2  vbnc vbp  vdd  vdd sg13_lv_pmos w=14.65u l=5.5u      $ 5 uA
XMnc  vbnc vbnc vss  vss sg13_lv_nmos w=1u    l=8u         $ long diode puts vbnc a fold-node level above the cascode VGS
XMp3  vcmb vbp  vdd  vdd sg13_lv_pmos w=14.65u l=5.5u      $ 5 uA
XMnb  vcmb vcmb cms  vss sg13_lv_nmos w=7.5u  l=1u         $ injector side at its density, 5 of 10 uA
XMns  cms  cms  vss  vss sg13_lv_nmos w=4u    l=1u         $ stands for the injector tail's 0.25 V

* ------------------------------------------------------------------------------
* V2 level shift
* ------------------------------------------------------------------------------
* V2 is a mirrored iref across rppd, so it is a ratio of resistors. The
* 40 uA into 10 kohm charges both C2 and the decoupling in a few cycles.
XMp4  v2   vbp  vdd  vdd sg13_lv_pmos w=117.2u l=5.5u ng=4     $ 40 uA
XR2   v2   vss  vss  rppd w=1u l=37u                        $ 10 kohm for 0.40 V
XC2d  v2   vss  cap_cmim w=36.5u l=36.5u                    $ 2 pF decoupling

* ------------------------------------------------------------------------------
* Decoupling
* ------------------------------------------------------------------------------
XCbp  vdd  vbp  cap_cmim w=25.8u l=25.8u                    $ 1 pF
XCbn  vbn  vss  cap_cmim w=25.8u l=25.8u                    $ 1 pF
XCbc  vbnc vss  cap_cmim w=18.3u l=18.3u                    $ 0.5 pF
XCbm  vcmb vss  cap_cmim w=18.3u l=18.3u                    $ 0.5 pF

.ends bias
