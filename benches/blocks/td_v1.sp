td against V1: driver and switch with V1 from the bench, one trigger from the operating point

.param vset=1.3 ftrig_ghz=5.0 tfirst=60p
* tstop is kept off the 0.1 ps grid: ngspice 45 stopped with 'timestep too small' exactly
* at a tstop that the 0.5 ps maximum step divides
.csparam tstop=463.3p
VCC VCC 0 {vcc}
VCCA VCCA 0 {vcc}
VDD VDD 0 {vdd}
VTRIG TSRC 0 PULSE(0 {vdd} {tfirst-31.25p} 62.5p 62.5p {0.5n/ftrig_ghz-62.5p} {1n/ftrig_ghz})
RTRIG TSRC TRIG 50
VOFF OFF_EN 0 {vdd}
IBIAS VCC IBIAS 100u
* V1 from the bench, held like the DAC holds it
VV1 V1S 0 {vset}
RV1 V1S V1 660
CV1 V1 0 1.2p
* near-field loop and switch-current sense
RA VCCA NA1 10
LA NA1 NA3 77.3p
CA NA3 VCCA 30.9f
VMS NA3 ANT 0

XCHAIN TRIG TP TN VDD 0 trig_chain
XDRV TP TN OFF_EN NB DRV DRVH VCOIL DRVC VCC 0 onoff_driver
XLC VCOIL DRVC 0 coil_q10
XSW DRV DRVH V1 NB ANT VCCA VDD 0 cascode_switch
* DAC for the bias diode and REF, its own V1 unused
XDAC VDD VDD VDD VDD VDD VDD IBIAS NB V1DAC VCC VDD 0 td_dac

.control
set num_threads=1
set wr_singlescale
save i(vms) v(v1) v(xdac.ref) v(trig)
foreach offset 0.10 0.12 0.14 0.16 0.18 0.20 0.22 0.24 0.26 0.28 0.30 0.32 0.34 0.36 0.38 0.40
  op
  let vnew = v(xdac.ref) + $offset
  alterparam vset = $&vnew
  reset
  tran 0.2p $&tstop 0 0.5p
  linearize v(trig) i(vms) v(v1) v(xdac.ref)
  set wr_vecnames
  wrdata tdv1_{$offset}.txt v(trig) i(vms) v(v1) v(xdac.ref)
end
.endc
.end
