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
XMp0  vbp  vbp  vdd  vdd sg13_lv_pmos w=29.3u l=5.5u       $ WL 161 um2, at least the tail's 160

* ------------------------------------------------------------------------------
* Bias legs from vbp
* ------------------------------------------------------------------------------
XMp1  vbn  vbp  vdd  vdd sg13_lv_pmos w=29.3u l=5.5u       $ 10 uA into the NMOS reference
XMn1  vbn  vbn  vss  vss sg13_lv_nmos w=8.4u  l=4.75u      $ WL 40 um2, equal to a fold sink
XMp2  vbnc vbp  vdd  vdd sg13_lv_pmos w=14.65u l=5.5u      $ 5 uA
XMnc  vbnc vbnc vss  vss sg13_lv_nmos w=1u    l=8u         $ long diode puts vbnc a fold-node level above the cascode VGS
XMp3  vcmb vbp  vdd  vdd sg13_lv_pmos w=14.65u l=5.5u      $ 5 uA
XMnb  vcmb vcmb vss  vss sg13_lv_nmos w=20u   l=2.5u       $ injector replica, 2/5 of its W/L at 2/5 of its current

* ------------------------------------------------------------------------------
* V2 level shift
* ------------------------------------------------------------------------------
* V2 is a mirrored iref across rppd, so it is a ratio of resistors. The
* 40 uA into 10 kohm charges both C2 and the decoupling in a few cycles.
XMp4  v2   vbp  vdd  vdd sg13_lv_pmos w=117.2u l=5.5u      $ 40 uA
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
