driver operating point: TP high and TP low, tail and cascode headroom

.param tp=1
VCC VCC 0 {vcc}
VDD VDD 0 {vdd}
* static complementary inputs at the logic levels
VTP TP 0 {tp*vdd}
VTN TN 0 {(1-tp)*vdd}
VOFF OFF_EN 0 {vdd}
IBIAS VCC IBIAS 100u
XDRV TP TN OFF_EN NB DRV DRVH VCOIL DRVC VCC 0 onoff_driver
XLC VCOIL DRVC 0 coil_q10
XDAC VDD VDD VDD VDD VDD VDD IBIAS NB V1DAC VCC VDD 0 td_dac
* the switch's pair inputs as load
XSW DRV DRVH V1DAC NB ANT VCC VDD 0 cascode_switch
RANT VCC ANT 10

.control
set num_threads=1
foreach level 1 0
  alterparam tp = $level
  reset
  op
  echo "* TP = $level"
  let tail_vds = v(xdrv.tail)
  let m1_vds = v(xdrv.e3) - v(xdrv.tail)
  let m2_vds = v(xdrv.e4) - v(xdrv.tail)
  let q3_vce = v(drvc) - v(xdrv.e3)
  let q4_vce = v(xdrv.vdump) - v(xdrv.e4)
  let coil_drop = v(vcc) - v(drvc)
  print tail_vds
  print m1_vds
  print m2_vds
  print q3_vce
  print q4_vce
  print coil_drop
end
.endc
.end
