Bhasel padcell bench: the kit's analog pad against the benches' stand-in
* ==============================================================================
* padcell.sp : kit pad cell against its lumped stand-in
* ==============================================================================
* tests/test_padcell.py runs this deck in ngspice with the corner's models in
* front. The kit's pad clamps stall the transient time step when the mux
* first drives the pad, so the two are compared at the operating point and
* in AC.
.include circuit/testmux.spice
.include bench/padstandin.spice

* ------------------------------------------------------------------------------
* Supplies and levels
* ------------------------------------------------------------------------------
Vdd    vdd    0  {vdd}
Vddio  iovdd  0  {vddio}
Von    on     0  {vdd}
Voff   off    0  0
.global sub!
Vsub   sub!   0  0
Vp     outp0  0  0.25 ac 1
Vn     outn0  0  0.55
Vt     tail0  0  0.62
Vr     ref0   0  0.64
Rp     outp0  outp 100
Rn     outn0  outn 100
Rt     tail0  tail 1k
Rr     ref0   tail_ref 10k
Cp     outp   0  0.5p
Cn     outn   0  0.5p

* ------------------------------------------------------------------------------
* Kit pad, one mux a selection
* ------------------------------------------------------------------------------
Xmuxk0 vdd 0 outp outn tail tail_ref on off off corek0 testmux
Xmuxk1 vdd 0 outp outn tail tail_ref on on  off corek1 testmux
Xmuxk2 vdd 0 outp outn tail tail_ref on off on  corek2 testmux
Xmuxk3 vdd 0 outp outn tail tail_ref on on  on  corek3 testmux
Xpadk0 0 vdd 0 iovdd padk0 corek0 sg13g2_IOPadAnalog
Xpadk1 0 vdd 0 iovdd padk1 corek1 sg13g2_IOPadAnalog
Xpadk2 0 vdd 0 iovdd padk2 corek2 sg13g2_IOPadAnalog
Xpadk3 0 vdd 0 iovdd padk3 corek3 sg13g2_IOPadAnalog
Rtk0   padk0  0  10meg
Rtk1   padk1  0  10meg
Rtk2   padk2  0  10meg
Rtk3   padk3  0  10meg
Ctk0   padk0  0  10p
Ctk1   padk1  0  10p
Ctk2   padk2  0  10p
Ctk3   padk3  0  10p

* ------------------------------------------------------------------------------
* Stand-in, one mux a selection
* ------------------------------------------------------------------------------
Xmuxs0 vdd 0 outp outn tail tail_ref on off off cores0 testmux
Xmuxs1 vdd 0 outp outn tail tail_ref on on  off cores1 testmux
Xmuxs2 vdd 0 outp outn tail tail_ref on off on  cores2 testmux
Xmuxs3 vdd 0 outp outn tail tail_ref on on  on  cores3 testmux
Xps0   cores0 pads0  padstandin
Xps1   cores1 pads1  padstandin
Xps2   cores2 pads2  padstandin
Xps3   cores3 pads3  padstandin
Rts0   pads0  0  10meg
Rts1   pads1  0  10meg
Rts2   pads2  0  10meg
Rts3   pads3  0  10meg
Cts0   pads0  0  10p
Cts1   pads1  0  10p
Cts2   pads2  0  10p
Cts3   pads3  0  10p

.control
set num_threads=1
op
print v(padk0) v(pads0) v(padk1) v(pads1) v(padk2) v(pads2) v(padk3) v(pads3)
ac lin 3 1e6 20e6
meas ac kit_mag   find vm(padk0) at=10e6
meas ac stand_mag find vm(pads0) at=10e6
meas ac kit_ph    find vp(padk0) at=10e6
meas ac stand_ph  find vp(pads0) at=10e6
.endc
.end
