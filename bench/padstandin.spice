* ==============================================================================
* padstandin.spice : lumped stand-in for the kit's analog pad
* ==============================================================================
* signoff takes kit cells from the standard-cell netlist alone, so the
* benches load the mux with the series resistor and junction load of
* sg13g2_IOPadAnalog instead. bench/padcell.sp compares the two.

.subckt padstandin core pad
XRpad  core   pad    sub! rppd w=1u l=2u
Cpad   pad    0      250f
Cpadc  core   0      4f
.ends padstandin
