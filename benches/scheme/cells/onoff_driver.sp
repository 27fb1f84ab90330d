* ON/OFF driver: coil bump, threshold against V1, coupled drive DRV and DRVH
.subckt onoff_driver TP TN OFF_EN V1 NB DRV DRVH DREF VCC VDD VSS

* level shift, TP and TN into the VCC domain
* Each side has its own tail, because a shared one starves where TP and TN cross.
* 2.5 mA into 120 ohm gives 0.3 V at the coil pair, 2.5 times what it needs to switch
XMT1 S1 NB VSS VSS sg13_lv_nmos w=25u l=0.13u ng=6 ad=4.3p as=4.9p pd=28u ps=33u
XMS1 C1 TP S1 VSS sg13_lv_nmos w=20u l=0.13u ng=4 ad=1.9p as=3.4p pd=11u ps=21u
XMT2 S2 NB VSS VSS sg13_lv_nmos w=25u l=0.13u ng=6 ad=4.3p as=4.9p pd=28u ps=33u
XMS2 C2 G2 S2 VSS sg13_lv_nmos w=20u l=0.13u ng=4 ad=1.9p as=3.4p pd=11u ps=21u
* 6 fF matches the switches' gate-drain capacitance; without it TP's edge lifted C1 by
* 0.35 V and held LSA up for 8 ps
XCN1 TN C1 cap_cmim w=2u l=2u
XCN2 TP C2 cap_cmim w=2u l=2u
* cascodes keep the switches' drains under 1.5 V
XQC1 LSA VBC C1 VSS npn13G2 Nx=1
XQC2 LSB VBC C2 VSS npn13G2 Nx=1
* 0.8 mA on the coil side puts LSA's high level 0.1 V under LSB's, so at the trigger's
* fall the coil current waits for LSB, which G2 brings down slowly.
* 0.1 mA on the other side keeps its cascode from floating up.
XMK1 C1 NB VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.5p as=2.7p pd=9u ps=17u
XMK2 C2 NB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
* slow release: G2 follows TN through 500 ohm, TP empties it at once for the rising edge
XRG2 TN G2 VSS rppd w=1u l=2u b=0
XMG2 G2 TP VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
XRL1 VLS LSA VSS rppd w=4u l=1.7u b=0
XRL2 VLS LSB VSS rppd w=4u l=1.7u b=0
* 130 ohm puts the coil pair's bases 0.45 V under VCC (Q3 Vce with the bump on top)
XRA VCC VLS VSS rppd w=4u l=1.9u b=0

* cascode base, 0.7 VCC
XRBC1 VCC VBC VSS rppd w=0.5u l=14u b=0
XRBC2 VBC VSS VSS rppd w=0.5u l=33u b=0
XCBC VBC VSS cap_cmim w=20u l=20u

* coil pair, 6 mA, which gives a 0.6 V bump at tt
XQ3 DRVC LSA E VSS npn13G2 Nx=2
XQ4 VDUMP LSB E VSS npn13G2 Nx=2
XMCT E NB VSS VSS sg13_lv_nmos w=60u l=0.13u ng=16 ad=10.2p as=11.1p pd=68u ps=78u

* coil hung 0.7 V below VCC, so V1 stays 0.1 V under VCC at the narrow end and Q3 under 1.5 V
XRH VCC VCOIL VSS rppd w=4u l=1.5u b=0
XCVC VCOIL VSS cap_cmim w=40u l=40u
XLC VCOIL DRVC VSS coil_q10
* 550 ohm damping, Q near 3, the second lobe 0.13 V over rest
XRP VCOIL DRVC VSS rppd w=2u l=4u b=0
XRD VCOIL VDUMP VSS rsil w=6u l=5u b=0

* comparator, coil node against V1, 6 mA into 84 ohm for a 0.5 V output
XQ5 OUTB DRVC CEC VSS npn13G2 Nx=2
XQ6 OUT V1 CEC VSS npn13G2 Nx=2
XMCC CEC NB VSS VSS sg13_lv_nmos w=60u l=0.13u ng=16 ad=10.2p as=11.1p pd=68u ps=78u
XRLC VCL OUT VSS rppd w=4u l=1.15u b=0
XRLD VCL OUTB VSS rppd w=4u l=1.15u b=0
* loads hung 0.2 V below VCC, so the comparator keeps Vce under 1.5 V at the lowest V1.
* A larger swing saturates Q6 at the narrow end.
XRCL VCC VCL VSS rppd w=8u l=1u b=0
* follower collectors hung 0.55 to 0.6 V below VCC for the same reason
XRCF VCC VCF VSS rppd w=8u l=5.2u b=0
XCCF VCF VSS cap_cmim w=36u l=36u
* 0.7 mA bleed holds VCF about 0.12 V lower with OFF_EN low, where the followers carry
* almost nothing and QFI reached 1.6 V of Vce at ss_cold
XRCB VCF VSS VSS rppd w=0.5u l=4.6u b=0

* impulse follower, 4 mA pulldown with OFF_EN high; with OFF_EN low it holds on CHI like FP
* 4 mA into a 110 fF CCI, because the pulldown's slew sets the OFF edge
* Nx=2 because an Nx=1 follower slowed at the 10 mA it pushes into CCI
XQFI VCF OUT FI VSS npn13G2 Nx=2
XMFI FI NB SFI VSS sg13_lv_nmos w=40u l=0.13u ng=10 ad=6.8p as=7.4p pd=45u ps=52u
XMFE SFI OFF_EN VSS VSS sg13_lv_nmos w=30u l=0.13u ng=8 ad=5.1p as=5.8p pd=34u ps=39u
* OFF kick: OUTB's rise at the OFF crossing lifts GK for about 10 ps, and XMFK then pulls
* FI down far harder than its standing 1 mA. GK idles at a filtered copy of NB through
* 150 ohm, so the kick has died out long before the next trigger and its baseline does
* not follow the rate. The filter keeps the kick's charge off the shared bias line.
XMFK FI GK SFI VSS sg13_lv_nmos w=10u l=0.13u ng=3 ad=1.7p as=1.7p pd=11u ps=11u
XCKI OUTB GK cap_cmim w=6u l=6u
XRKI NBK GK VSS rppd w=2u l=1u b=0
XRKF NB NBK VSS rppd w=0.5u l=4u b=0
XCKF NBK VSS cap_cmim w=20u l=20u
XMHI FI OFF_EN HI VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
XCHI HI VSS cap_cmim w=6u l=6u
* 0.6 mA release while the trigger is low, 0.3 V over about 30 ps
XMRI FI TN SRI VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
XMRIC SRI NB VSS VSS sg13_lv_nmos w=6u l=0.13u ng=4 ad=2.9p as=3.4p pd=17u ps=21u
* 110 fF against the steering base's 60 fF or so, which still gives DRV 0.3 V of swing
XCCI FI DRV cap_cmim w=8.5u l=8.5u
XMBI DRV GR VB VCC sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u

* plateau follower, peak hold on CHP (55 fF), released while the trigger is low
XQFP VCF OUT FP VSS npn13G2 Nx=2
XCHP FP VSS cap_cmim w=6u l=6u
XMRP FP TN SRP VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
XMRPC SRP NB VSS VSS sg13_lv_nmos w=6u l=0.13u ng=4 ad=2.9p as=3.4p pd=17u ps=21u
XCCP FP DRVH cap_cmim w=12u l=12u
XMBP DRVH GR VB VCC sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u

* DC restore of DRV and DRVH while the trigger is low
* The restore devices are sg13_hv because their gate swings to 0 V under a 1.3 to 1.7 V
* channel. The gate follows TP through 500 ohm, so the restore lets go a few ps after the
* trigger rises, once FP has settled from its release current.
XRGR TP GR VSS rppd w=0.5u l=0.9u b=0

* steering reference DREF (0.69 VCC) and restore level VB (DREF - 0.07 V)
* 0.35 mA in the string, ten times the reference pairs' base current
XRR1 VCC DREF VSS rppd w=1u l=6.44u b=0
XRR2 DREF VB VSS rppd w=1u l=0.64u b=0
XRR3 VB VSS VSS rppd w=1u l=14.3u b=0
XCDR DREF VSS cap_cmim w=25u l=25u
XCVB VB VSS cap_cmim w=25u l=25u

* local VCC short
* bulk 34 pF damped with 2.5 ohm, fast 2 pF nearly undamped for the bump
XCVS VCCS VSS cap_cmim w=75u l=75u m=4
XRVS VCC VCCS VSS rsil w=10u l=2.8u b=0
XCVF VCC VSS cap_cmim w=36u l=36u

* wire estimates
CW1 DRVC VSS 3f
CW2 OUT VSS 3f
CW3 DRV VSS 5f
CW4 DRVH VSS 5f
.ends onoff_driver
