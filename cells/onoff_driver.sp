* ON/OFF driver: peaked drive DRV and its held copy DRVH
.subckt onoff_driver TP TN OFF_EN NB DRV DRVH VCOIL DRVC VCC VSS

* steering pair, MOS switches under npn13G2 cascodes
* TN idles the current in the coil side, so the rising trigger turns it off and DRVC kicks up
XM1 E3 G1 TAIL VSS sg13_lv_nmos w=22u l=0.13u ng=6 ad=3.3p as=3.9p pd=27u ps=32u
XM2 E4 TP TAIL VSS sg13_lv_nmos w=22u l=0.13u ng=6 ad=3.3p as=3.9p pd=27u ps=32u
* slow path for the release: G1 follows TN through 400 ohm on the way up, so the coil
* current returns over about 20 ps and DRVC does not ring back above V1; TP empties G1 at once.
* 400 ohm still lets G1 settle within the 96 ps low time of a 5.2 GHz trigger.
XRG TN G1 VSS rppd w=1u l=1.35u b=0
XMG G1 TP VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
* tail, 95 x the NB unit for 9.5 mA; the MOS switches leave it only 0.13 V at tt, so it
* carries about 6 mA there (driver-op run), and the bump, and A0's current, grow with it
XM3 TAIL NB VSS VSS sg13_lv_nmos w=95u l=0.13u ng=24 ad=14.3p as=15p pd=107u ps=113u
* Nx=2 keeps the coil node light, the bump width is set by L and this node
XQ3 DRVC VBD E3 VSS npn13G2 Nx=2
XQ4 VDUMP VBD E4 VSS npn13G2 Nx=2
* 7.5 ohm in series with the coil drops DRVC by a further 60 mV while the coil side
* conducts, so DRVH idles clear of the lowest V1
XRS VCC VCOIL VSS rsil w=6u l=5u b=0
* damping across the top level's coil, about 360 ohm
XRP VCOIL DRVC VSS rppd w=2u l=2.5u b=0
* dummy load, same DC drop as the coil side
XRD VCC VDUMP VSS rsil w=2u l=5.8u b=0

* cascode base near 1.95 V, keeps Q3 under 1.5 V at the bump peak at tt
* XRB1 gives 121 ohm at 0.5 um, the shortest rppd that the kit allows (Rppd.e), so it is 1.64 um wide
XRB1 VCC VBD VSS rppd w=1.64u l=0.5u b=0
XRB2 VBD VSS VSS rppd w=1u l=6.7u b=0
XCB VBD VSS cap_cmim w=12u l=12u

* DRV follower, pulldown off with OFF_EN low so DRV then holds like DRVH
* 5 mA pulldown lets DRV fall at about 50 mV/ps into the impulse pair's input
XQE1 VCC DRVC DRV VSS npn13G2 Nx=2
XME1 DRV NB SE1 VSS sg13_lv_nmos w=50u l=0.13u ng=16 ad=4.7p as=5.0p pd=40u ps=43u
XMS1 SE1 OFF_EN VSS VSS sg13_lv_nmos w=20u l=0.13u ng=6 ad=3.0p as=3.5p pd=25u ps=29u
* 50 uA keeper, 0.5 mA reset while TN is high
XMK1 DRV NB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMR1 DRV NB SR1 VSS sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.75p as=1.5p pd=5.6u ps=11.2u
XMRS1 SR1 TN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u

* DRVH peak hold on the plateau pair's own input capacitance, reset while the trigger is low
* same follower as DRV so the rising flanks match; 20 uA keeper droops DRVH about 1 mV/ps,
* and the 0.4 mA reset releases the plateau pair over about 20 ps
XQE2 VCC DRVC DRVH VSS npn13G2 Nx=2
XMK2 DRVH NB VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.06p as=0.06p pd=1u ps=1u
XMR2 DRVH NB SR2 VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=5u ps=10u
XMRS2 SR2 TN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u

* local VCC short, the coil current returns here and not through the bond wire
* bulk 34 pF damped with 2.5 ohm puts the bond-wire resonance near 0.85 GHz,
* fast 2 pF nearly undamped for the 30 GHz bump
XCVB VCCB VSS cap_cmim w=75u l=75u m=4
XRVB VCC VCCB VSS rsil w=10u l=2.8u b=0
XCVF VCCF VSS cap_cmim w=36u l=36u
XRVF VCC VCCF VSS rsil w=20u l=0.6u b=0
.ends onoff_driver
