* ==============================================================================
* adc.spice : next-stage ADC sampler, one per output
* ==============================================================================
* The ADC tracks an output through its own switch during hold and opens at
* the end of hold. Its gate is bootstrapped, one vdd above the output while
* track is high, because a plain 1.08 V gate leaves a kit NMOS at 16 kohm
* for 20 um at a 0.6 V output at slow_cold. The kT/C of this switch and
* capacitor is the ADC's own noise, not the S/H's.

.subckt adcsampler out adc track
Bboot  gate   0      v = {1/vdd}*v(track)*(v(out) + {vdd})
XMs    out    gate   adc   0 sg13_lv_nmos w=2.5u l=0.13u     $ 400 ohm at 0.6 V, slow_cold
XCadc  adc    0      cap_cmim w=18.3u l=18.3u                $ 0.5 pF
.ends adcsampler
