driver operating point: TP high and TP low, headroom of the level shift, coil pair and comparator

.param tp=1 vset=1.6
VCC VCC 0 {vcc}
VDD VDD 0 {vdd}
* static complementary inputs at the logic levels
VTP TP 0 {tp*vdd}
VTN TN 0 {(1-tp)*vdd}
VOFF OFF_EN 0 {vdd}
IBNB VCC NB 1m
XMNB NB NB 0 0 sg13_lv_nmos w=10u l=0.13u ng=3 ad=1.7p as=1.7p pd=11u ps=11u
VV1 V1 0 {vset}
XDRV TP TN OFF_EN V1 NB DRV DRVH DREF VCC VDD 0 onoff_driver
* the switch's pair inputs as load
XSW DRV DRVH DREF NB ANT VCC VDD 0 cascode_switch
RANT VCC ANT 10

.control
set num_threads=1
* V1 halfway up the td span, 0.3 V over the coil node's rest
op
let vmid = v(xdrv.drvc) + 0.3
alterparam vset = $&vmid
foreach level 1 0
  alterparam tp = $level
  reset
  op
  echo "* TP = $level"
  let ls_tail1_vds = v(xdrv.s1)
  let ls_tail2_vds = v(xdrv.s2)
  let pair_tail_vds = v(xdrv.e)
  let q3_vce = v(xdrv.drvc) - v(xdrv.e)
  let q4_vce = v(xdrv.vdump) - v(xdrv.e)
  let comp_tail_vds = v(xdrv.cec)
  let coil_rest = v(xdrv.drvc)
  let coil_below_vcc = v(vcc) - v(xdrv.drvc)
  let steer_ce = v(xsw.ei)
  let steer_vce = v(xsw.x) - v(xsw.ei)
  let drv_below_dref = v(dref) - v(drv)
  print ls_tail1_vds ls_tail2_vds pair_tail_vds q3_vce q4_vce comp_tail_vds coil_rest coil_below_vcc
  print steer_ce steer_vce drv_below_dref v(dref) v(xdrv.vb)
end
.endc
.end
