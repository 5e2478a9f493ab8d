* ==============================================================================
* cmfb.spice : virtual-ground SC-CMFB with tail replica pair
* ==============================================================================
* In ph2 Cs is charged to tail_ref - vcmb. In ph1 it is shared with Ccm,
* which holds vcmfb at tail - (tail_ref - vcmb), so the injectors sit at
* their nominal current when the virtual-ground CM equals the replica's gates.

.subckt cmfb vdd vss tail vcmfb vcmb vbp ph1 ph1b ph2 ph2b tail_ref

* ------------------------------------------------------------------------------
* Replica pair at 1/24
* ------------------------------------------------------------------------------
XMr0  tail_ref vbp rs       vdd sg13_lv_pmos w=9.5u l=1u   ng=1   $ two tail units in series, 12.5 uA, 1/24 of the tail
XMr1  rs       vbp vdd      vdd sg13_lv_pmos w=9.5u l=1u   ng=1
XMrp  fr       vss tail_ref vdd sg13_lv_pmos w=6.67u l=0.3u ng=1 $ 1/24 of the pair, gates at ground
XMrn  fr       vss tail_ref vdd sg13_lv_pmos w=6.67u l=0.3u ng=1
XMrd  fr       fr   vss      vss sg13_lv_nmos w=10u l=1u ng=1   $ diode holds the replica drains near the 0.3 V fold level

* ------------------------------------------------------------------------------
* Switched capacitors
* ------------------------------------------------------------------------------
XCcm  tail  vcmfb cap_cmim w=25.8u l=25.8u                       $ Ccm 1.0 pF
XCs   st    sb    cap_cmim w=36.5u l=36.5u                       $ Cs = 2 Ccm, so a start-up error falls to a third each cycle

* ------------------------------------------------------------------------------
* Switches
* ------------------------------------------------------------------------------
* Every switch is a transmission gate. NMOS-only switches clip vcmfb near
* 0.75 V and the tail near 0.9 V, and the CM loop then latched with both
* outputs at vdd after a start from the rails. The NMOS of the tail-side
* gates are long, so the reverse short-channel effect puts their threshold
* near 0.25 V and they keep their overdrive at slow_cold.
XS1n  st    ph1  tail     vss sg13_lv_nmos w=4u   l=1u           $ Cs to tail in ph1
XS1p  st    ph1b tail     vdd sg13_lv_pmos w=4u   l=0.3u
XS2n  st    ph2  tail_ref vss sg13_lv_nmos w=4u   l=1u           $ Cs to tail_ref in ph2
XS2p  st    ph2b tail_ref vdd sg13_lv_pmos w=4u   l=0.3u
XS3n  sb    ph1  vcmfb    vss sg13_lv_nmos w=2u   l=0.13u        $ Cs to vcmfb in ph1
XS3p  sb    ph1b vcmfb    vdd sg13_lv_pmos w=4u   l=0.13u        $ PMOS twice as wide to cancel the NMOS charge
XS4n  sb    ph2  vcmb     vss sg13_lv_nmos w=2u   l=0.13u        $ Cs to vcmb in ph2
XS4p  sb    ph2b vcmb     vdd sg13_lv_pmos w=4u   l=0.13u

.ends cmfb
