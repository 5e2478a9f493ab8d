* ==============================================================================
* controller.spice : test controller in the rig, co-simulated in Icarus
* ==============================================================================
* The deck gives the tester sources tcks, trsts and modes. The controller's
* outputs drive the rig's nodes shorts, holds, ens, sel0s and sel1s, whose
* kit buffers stand for its output cells.

* ------------------------------------------------------------------------------
* Bridges and the compiled RTL
* ------------------------------------------------------------------------------
* The delays are those of kit cells, not XSPICE's 1 ns defaults: an input
* buffer of about 50 ps, a flip-flop clock-to-output of 0.25 ns, and 0.1 ns
* edges. The input bridge switches at one threshold, because a band between
* in_low and in_high passes an unknown to Icarus, and 0 to x to 1 on tck is
* two rising edges.
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ctrl_cosim.vvp"]
+                       delay=0.25n
.model ctrl_in  adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f
+                          t_rise=0.1n t_fall=0.1n

Actrlin  [tcks trsts modes] [tck trst_n test_mode]                        ctrl_in
Actrl    [tck trst_n test_mode] [dshort dhold den dsel1 dsel0]             ctrl_rtl
Actrlout [dshort dhold den dsel1 dsel0] [shorts holds ens sel1s sel0s]    ctrl_out
