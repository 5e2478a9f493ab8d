* ==============================================================================
* dcnet.spice : operating point of the floating nodes in AC decks
* ==============================================================================
* The capacitors leave the output level, the virtual ground and vcmfb
* undefined at DC. The elements below stand for the charge that the clocked
* circuit stores on C2, Cf and the CMFB capacitors, so they are ideal and
* noiseless. Every resistor has its corner below 6 kHz against the loop
* capacitors, far under the crossings.

.param dcnet_scale = 0.1

.subckt dcnet outp outn vgp vgn tail tail_ref vcmb vcmfb

* ------------------------------------------------------------------------------
* Output level
* ------------------------------------------------------------------------------
* Each output rests 0.40 V above its virtual ground. Switch
* leakage through the 100 Mohm paths would otherwise set the level, so a
* deck steps Vlsp and Vlsn until the output CM is at its 0.40 V design
* level. The correction is a constant source and leaves every loop as it
* is. dcnet_scale scales every path, to show that the loops do not see them.
Vlsp   lsp    vgp    0.4
Vlsn   lsn    vgn    0.4
Rdcp   outp   lsp    {1e8*dcnet_scale} noisy=0
Rdcn   outn   lsn    {1e8*dcnet_scale} noisy=0

* ------------------------------------------------------------------------------
* Virtual ground
* ------------------------------------------------------------------------------
* The paths to ground exclude the DC state with both outputs at vdd and the
* pair cut off, which the clocked circuit leaves because each hold phase
* returns the virtual ground to its charge.
Rgp    vgp    0      {3e7*dcnet_scale} noisy=0
Rgn    vgn    0      {3e7*dcnet_scale} noisy=0

* ------------------------------------------------------------------------------
* CMFB level
* ------------------------------------------------------------------------------
* vcmfb sits the replica's tail_ref - vcmb away from the tail.
Ecm    ecm    0      vol='v(tail) - v(tail_ref) + v(vcmb)'
Rdcc   ecm    vcmfb  {1e9*dcnet_scale} noisy=0

.ends dcnet
