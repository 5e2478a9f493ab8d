* ==============================================================================
* cmfb.spice : virtual-ground SC-CMFB with tail replica pair
* ==============================================================================
* In ph2 Cs is charged to tail_ref - vcmb. In ph1 it is shared with Ccm,
* which holds vcmfb at tail - (tail_ref - vcmb), so the injectors sit at
* their nominal current when the virtual-ground CM equals the replica's gates.

.subckt cmfb vdd vss tail vcmfb vcmb vbp vbnc ph1 ph1b ph2 ph2b tail_ref

* ------------------------------------------------------------------------------
* Replica pair at 1/20
* ------------------------------------------------------------------------------
XMr0  tail_ref vbp vdd      vdd sg13_lv_pmos w=8u  l=1u   ng=1   $ 15 uA, 1/20 of the main tail
XMrp  fr       vss tail_ref vdd sg13_lv_pmos w=8u  l=0.3u ng=1   $ 1/20 of the pair, gates at ground
XMrn  fr       vss tail_ref vdd sg13_lv_pmos w=8u  l=0.3u ng=1
XMrc  vdd      vbnc fr      vss sg13_lv_nmos w=3u  l=0.5u ng=1   $ cascode at main density, so fr tracks the fold nodes

* ------------------------------------------------------------------------------
* Switched capacitors
* ------------------------------------------------------------------------------
XCcm  tail  vcmfb cap_cmim w=25.8u l=25.8u                       $ Ccm 1.0 pF
XCs   st    sb    cap_cmim w=25.8u l=25.8u                       $ Cs = Ccm, so the error halves each cycle

* ------------------------------------------------------------------------------
* Switches
* ------------------------------------------------------------------------------
* The tail-side switches pass about 0.6 V. Long channels put their
* threshold near 0.25 V through the reverse short-channel effect, so they
* keep their overdrive at slow_cold.
XS1   st    ph1  tail     vss sg13_lv_nmos w=1u   l=1u           $ Cs to tail in ph1
XS2   st    ph2  tail_ref vss sg13_lv_nmos w=1u   l=1u           $ Cs to tail_ref in ph2
XS3   sb    ph1  vcmfb    vss sg13_lv_nmos w=0.5u l=0.13u        $ Cs to vcmfb in ph1, near 0.35 V
XS4   sb    ph2  vcmb     vss sg13_lv_nmos w=0.5u l=0.13u        $ Cs to vcmb in ph2
XS3d  vcmfb ph1b vcmfb    vss sg13_lv_nmos w=0.25u l=0.13u       $ half-size dummy takes back the charge of XS3

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
Cwst  st       vss 3f
Cwsb  sb       vss 3f
Cwtr  tail_ref vss 5f
Cwcm  vcmfb    vss 5f

.ends cmfb
