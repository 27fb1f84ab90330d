drive_quick: drive_block with only the measured nodes saved, no rate runs

.param fsweep=5.2 ntrig=3 tfirst=100p drop=0.4 offen=1
.param ftrig_ghz={fsweep}
.param vset={vcc-drop}
.csparam fsweep_now={fsweep}
.csparam tstop={10p*ceil((tfirst + ntrig/ftrig_ghz*1n + 150p)/10p) + 3.3p}

* supplies through bond wires, the switch's VDD and the driver's VCC sensed apart
VCCS VCCS 0 {vcc}
LBVCC VCCS VCCB 1n
RBVCC VCCB VCC 0.2
VCCAS VCCAS 0 {vcc}
LBVCCA VCCAS VCCAB 1n
RBVCCA VCCAB VCCA 0.2
VDDS VDDS 0 {vdd}
LBVDD VDDS VDDB 1n
RBVDD VDDB VDD 0.2
XSHORT VCCA 0 supply_short
VMD VCC VCCD 0
VMW VDD VDDW 0

* trigger, 50 ohm with 50 ps edges, the last of ntrig measured
VTRIG TSRC 0 PULSE(0 {vdd} {tfirst-31.25p} 62.5p 62.5p {0.5n/ftrig_ghz-62.5p} {1n/ftrig_ghz} {ntrig})
RTRIG TSRC TRIG 50
VOFF OFFS 0 {offen*vdd}
ROFF OFFS OFF_EN 1k

* bias line: 1 mA diode fed from VCC, as the DAC makes NB
IBNB VCCS NB 1m
XMNB NB NB 0 0 sg13_lv_nmos w=10u l=0.13u ng=3 ad=1.7p as=1.7p pd=11u ps=11u

* V1 through the DAC's output resistance and hold capacitance
VV1 V1S 0 {vset}
RV1 V1S V1 660
CV1 V1 0 1.2p

* near-field loop, antenna current in VMA, switch current into ANT in VMS
RA VCCA NA1 10
VMA NA1 NA2 0
LA NA2 NA3 77.3p
CA NA3 VCCA 30.9f
VMS NA3 ANT 0

XCHAIN TRIG TP TN VDD 0 trig_chain
XDRV TP TN OFF_EN V1 NB DRV DRVH DREF VCCD VDD 0 onoff_driver
XSW DRV DRVH DREF NB ANT VCCA VDDW 0 cascode_switch

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set sweep_drops = ( 0.70 0.62 0.54 0.46 0.38 0.30 0.22 )

* device terminals for the stress figures, and the probes
set probes = ( ant dref drv drvh nb off_en tn tp trig v1 )
set probes = ( $probes vccd vccs vdd vddw xdrv.c1 xdrv.c2 xdrv.cec xdrv.drvc xdrv.e xdrv.fi )
set probes = ( $probes xdrv.fp xdrv.g2 xdrv.hi xdrv.lsa xdrv.lsb xdrv.out xdrv.outb xdrv.s1 xdrv.s2 xdrv.sfi )
set probes = ( $probes xdrv.sri xdrv.srp xdrv.vbc xdrv.vcf xdrv.vdump xsw.b2 xsw.ei xsw.ep xsw.x xdrv.gk )

* V1 sweep at 5.2 GHz, as VCC minus drop
foreach d $sweep_drops
  alterparam drop = $d
  reset
  save $probes i(vms) i(vma) i(vmd) i(vmw)
  tran 0.1p $&tstop 0 0.4p
  linearize
  wrdata sweep_{$d}.txt all
end

* OFF_EN low, both tails held: I_on and the release
alterparam offen = 0
alterparam drop = 0.44
reset
save $probes i(vms) i(vma) i(vmd) i(vmw)
tran 0.1p $&tstop 0 0.4p
linearize
wrdata held.txt all
echo "runs = 1"
.endc
.end
