Bhasel model block run: input switch S1 resistance over the input range
* ==============================================================================
* model_switch.sp : S1 on-resistance against input level
* ==============================================================================
* The switch network is held in ph1 with S2 closed, so C1 is the sampling
* capacitor. A small current is forced through S1p both ways at each input
* level and the resistance is read from the difference.

.param vin = 0.15
.param itest = 50u

.option reltol=1e-6 vntol=1e-10 abstol=1e-15

* ------------------------------------------------------------------------------
* Supplies and phases
* ------------------------------------------------------------------------------
Vdd    vdd    0  {vdd}
Vdrv   vdrv   0  {vdd}
.global sub!
Vsub   sub!   0  0
Vph    phs    0  {vdd}
Vlow   low    0  0
Xph1   ph1    phs   vdrv 0 sg13g2_buf_4
Xph1e  ph1e   phs   vdrv 0 sg13g2_buf_4
Xph2   ph2    low   vdrv 0 sg13g2_buf_4
Xshort short  low   vdrv 0 sg13g2_buf_1
Xph2d  ph2d   low   vdrv 0 sg13g2_buf_1
Xpr    pr     low   vdrv 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Switch network
* ------------------------------------------------------------------------------
Vinp   inp    0  {vin}
Vinn   inn    0  {vin}
Vout   out    0  0.4
Vv2    v2     0  0.4
Xsw    vdd 0 inp inn gp gn out out v2 ph1 ph1e ph2 short ph2d pr switches
Rgp    gp     0  1meg
Rgn    gn     0  1meg
Itest  xsw.ap 0  0

.control
set num_threads=1
echo "* vin_v r_ohm" > model_switch.txt
set step = 0
repeat 12
  let level = -0.1 + 0.05*$step
  set level = $&level
  alter vinp dc = $level
  alter vinn dc = $level
  alter itest dc = 50u
  op
  let forward = v(inp) - v(xsw.ap)
  set forward = $&forward
  alter itest dc = -50u
  op
  let backward = v(inp) - v(xsw.ap)
  let resistance = ($forward - backward)/100u
  echo "$level $&resistance" >> model_switch.txt
  let next = $step + 1
  set step = $&next
end
let c1_pf = 1e12*@c.xsw.xc1p.c1[capacitance]
let cf_pf = 1e12*@c.xsw.xcfp.c1[capacitance]
echo "c1_pf = $&c1_pf"
echo "cf_pf = $&cf_pf"
.endc
.end
