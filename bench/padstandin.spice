* ==============================================================================
* padstandin.spice : lumped stand-in for the kit's analog pad
* ==============================================================================
* The kit's pad stalls the ngspice time step when the mux first drives it, so
* the benches load the mux with its series resistor and junction load
* instead. bench/padcell.sp compares the two.

.subckt padstandin core pad
XRpad  core   pad    sub! rppd w=1u l=2u
Cpad   pad    0      250f
Cpadc  core   0      4f
.ends padstandin
