* td DAC: V1 = VCC - rppd x (base current + binary-weighted sink current)
.subckt td_dac TD4 TD3 TD2 TD1 TD0 RANGE IBIAS NB V1 VCC VDD VSS

* IBIAS input
* 12u/1u so that the copies stay saturated with their drains 0.3 V up at ss_hot
XMD IBIAS IBIAS VSS VSS sg13_lv_nmos w=12u l=1u ng=4 ad=1.8p as=2.7p pd=13.2u ps=19.8u

* NB, ten times IBIAS
XMB1 NBP IBIAS VSS VSS sg13_lv_nmos w=12u l=1u ng=4 ad=1.8p as=2.7p pd=13.2u ps=19.8u
* hv PMOS, since the mirror drains sit 1.1 to 1.4 V below VCC
* XRB2 drops 0.4 V between drain and gate, so XMB2 runs near the Vsd of XMB3
XMB2 DB2 NBP VCC VCC sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
XRB2 DB2 NBP VSS rppd w=0.5u l=7.5u b=0
XMB3 NB NBP VCC VCC sg13_hv_pmos w=40u l=0.45u ng=10 ad=6p as=7.2p pd=43u ps=51.6u
* NB diode as before: other blocks mirror from it
XMB4 NB NB VSS VSS sg13_lv_nmos w=10u l=0.13u ng=3 ad=1.7p as=1.7p pd=11u ps=11u

* start-up
* At power-up NBP and NRP follow VCC up, and 50 to 100 uA would take 5 ns to pull them
* down. STRT holds both low until NB passes about 0.5 V.
XPST STRT NB VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XNST STRT NB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XMS1 NBP STRT VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
XMS2 NRP STRT VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u

* unit reference NU, 138 uA into nine degenerated diodes
* XRRD drops 0.6 V so that XMRD runs near the 0.6 V that XMR sees above NU
XMB1R NRP IBIAS VSS VSS sg13_lv_nmos w=6u l=1u ng=2 ad=0.9p as=1.8p pd=6.6u ps=13.2u
XMRD DRD NRP VCC VCC sg13_hv_pmos w=4u l=0.45u ng=2 ad=0.6p as=1.2p pd=4.6u ps=9.2u
XRRD DRD NRP VSS rppd w=0.5u l=22.8u b=0
* 1:2.5, the unit current scales with XMR's width (15.6 uA in range A at tt)
XMR NU NRP VCC VCC sg13_hv_pmos w=10u l=0.45u ng=5 ad=1.8p as=1.8p pd=13.8u ps=13.8u
* range B turns XMND7 and XMND8 off, so each unit carries 9/7 as much (LSB 6.9 and 8.6 mV at tt)
XMND0 NU NU SND0 VSS sg13_hv_nmos w=1.5u l=1u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u
XRND0 SND0 BND0 VSS rppd w=0.5u l=23.8u b=0
XSND0 BND0 VDD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XMND1 NU NU SND1 VSS sg13_hv_nmos w=1.5u l=1u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u
XRND1 SND1 BND1 VSS rppd w=0.5u l=23.8u b=0
XSND1 BND1 VDD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XMND2 NU NU SND2 VSS sg13_hv_nmos w=1.5u l=1u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u
XRND2 SND2 BND2 VSS rppd w=0.5u l=23.8u b=0
XSND2 BND2 VDD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XMND3 NU NU SND3 VSS sg13_hv_nmos w=1.5u l=1u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u
XRND3 SND3 BND3 VSS rppd w=0.5u l=23.8u b=0
XSND3 BND3 VDD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XMND4 NU NU SND4 VSS sg13_hv_nmos w=1.5u l=1u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u
XRND4 SND4 BND4 VSS rppd w=0.5u l=23.8u b=0
XSND4 BND4 VDD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XMND5 NU NU SND5 VSS sg13_hv_nmos w=1.5u l=1u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u
XRND5 SND5 BND5 VSS rppd w=0.5u l=23.8u b=0
XSND5 BND5 VDD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XMND6 NU NU SND6 VSS sg13_hv_nmos w=1.5u l=1u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u
XRND6 SND6 BND6 VSS rppd w=0.5u l=23.8u b=0
XSND6 BND6 VDD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XMND7 NU NU SND7 VSS sg13_hv_nmos w=1.5u l=1u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u
XRND7 SND7 BND7 VSS rppd w=0.5u l=23.8u b=0
XSND7 BND7 ENA VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XPND7 BND7 ENA VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XMND8 NU NU SND8 VSS sg13_hv_nmos w=1.5u l=1u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u
XRND8 SND8 BND8 VSS rppd w=0.5u l=23.8u b=0
XSND8 BND8 ENA VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XPND8 BND8 ENA VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u

* unit cells
* hv sink, since its drain is V1. 1.5u/1u with 12.5 kohm of rppd (0.2 V) gives
* sigma 1.2% of the unit current. An off bit's sources are pulled to VDD, which
* cuts the units off hard and keeps NU from creeping while they float.
* TD4, 16 units
XMUTD4_0 V1 NU SUTD4_0 VSS sg13_hv_nmos w=1.5u l=1u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u
XRUTD4_0 SUTD4_0 BTD4 VSS rppd w=0.5u l=23.8u b=0
XMUTD4_1 V1 NU SUTD4_1 VSS sg13_hv_nmos w=1.5u l=1u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u
XRUTD4_1 SUTD4_1 BTD4 VSS rppd w=0.5u l=23.8u b=0
XMUTD4_2 V1 NU SUTD4_2 VSS sg13_hv_nmos w=1.5u l=1u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u
XRUTD4_2 SUTD4_2 BTD4 VSS rppd w=0.5u l=23.8u b=0
XMUTD4_3 V1 NU SUTD4_3 VSS sg13_hv_nmos w=1.5u l=1u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u
XRUTD4_3 SUTD4_3 BTD4 VSS rppd w=0.5u l=23.8u b=0
XMUTD4_4 V1 NU SUTD4_4 VSS sg13_hv_nmos w=1.5u l=1u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u
XRUTD4_4 SUTD4_4 BTD4 VSS rppd w=0.5u l=23.8u b=0
XMUTD4_5 V1 NU SUTD4_5 VSS sg13_hv_nmos w=1.5u l=1u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u
XRUTD4_5 SUTD4_5 BTD4 VSS rppd w=0.5u l=23.8u b=0
XMUTD4_6 V1 NU SUTD4_6 VSS sg13_hv_nmos w=1.5u l=1u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u
XRUTD4_6 SUTD4_6 BTD4 VSS rppd w=0.5u l=23.8u b=0
XMUTD4_7 V1 NU SUTD4_7 VSS sg13_hv_nmos w=1.5u l=1u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u
XRUTD4_7 SUTD4_7 BTD4 VSS rppd w=0.5u l=23.8u b=0
XMUTD4_8 V1 NU SUTD4_8 VSS sg13_hv_nmos w=1.5u l=1u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u
XRUTD4_8 SUTD4_8 BTD4 VSS rppd w=0.5u l=23.8u b=0
XMUTD4_9 V1 NU SUTD4_9 VSS sg13_hv_nmos w=1.5u l=1u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u
XRUTD4_9 SUTD4_9 BTD4 VSS rppd w=0.5u l=23.8u b=0
XMUTD4_10 V1 NU SUTD4_10 VSS sg13_hv_nmos w=1.5u l=1u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u
XRUTD4_10 SUTD4_10 BTD4 VSS rppd w=0.5u l=23.8u b=0
XMUTD4_11 V1 NU SUTD4_11 VSS sg13_hv_nmos w=1.5u l=1u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u
XRUTD4_11 SUTD4_11 BTD4 VSS rppd w=0.5u l=23.8u b=0
XMUTD4_12 V1 NU SUTD4_12 VSS sg13_hv_nmos w=1.5u l=1u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u
XRUTD4_12 SUTD4_12 BTD4 VSS rppd w=0.5u l=23.8u b=0
XMUTD4_13 V1 NU SUTD4_13 VSS sg13_hv_nmos w=1.5u l=1u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u
XRUTD4_13 SUTD4_13 BTD4 VSS rppd w=0.5u l=23.8u b=0
XMUTD4_14 V1 NU SUTD4_14 VSS sg13_hv_nmos w=1.5u l=1u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u
XRUTD4_14 SUTD4_14 BTD4 VSS rppd w=0.5u l=23.8u b=0
XMUTD4_15 V1 NU SUTD4_15 VSS sg13_hv_nmos w=1.5u l=1u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u
XRUTD4_15 SUTD4_15 BTD4 VSS rppd w=0.5u l=23.8u b=0
XSWTD4 BTD4 ENTD4 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8 ad=2.4p as=3p pd=18.4u ps=23u
XPWTD4 BTD4 ENTD4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
* TD3, 8 units
XMUTD3_0 V1 NU SUTD3_0 VSS sg13_hv_nmos w=1.5u l=1u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u
XRUTD3_0 SUTD3_0 BTD3 VSS rppd w=0.5u l=23.8u b=0
XMUTD3_1 V1 NU SUTD3_1 VSS sg13_hv_nmos w=1.5u l=1u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u
XRUTD3_1 SUTD3_1 BTD3 VSS rppd w=0.5u l=23.8u b=0
XMUTD3_2 V1 NU SUTD3_2 VSS sg13_hv_nmos w=1.5u l=1u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u
XRUTD3_2 SUTD3_2 BTD3 VSS rppd w=0.5u l=23.8u b=0
XMUTD3_3 V1 NU SUTD3_3 VSS sg13_hv_nmos w=1.5u l=1u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u
XRUTD3_3 SUTD3_3 BTD3 VSS rppd w=0.5u l=23.8u b=0
XMUTD3_4 V1 NU SUTD3_4 VSS sg13_hv_nmos w=1.5u l=1u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u
XRUTD3_4 SUTD3_4 BTD3 VSS rppd w=0.5u l=23.8u b=0
XMUTD3_5 V1 NU SUTD3_5 VSS sg13_hv_nmos w=1.5u l=1u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u
XRUTD3_5 SUTD3_5 BTD3 VSS rppd w=0.5u l=23.8u b=0
XMUTD3_6 V1 NU SUTD3_6 VSS sg13_hv_nmos w=1.5u l=1u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u
XRUTD3_6 SUTD3_6 BTD3 VSS rppd w=0.5u l=23.8u b=0
XMUTD3_7 V1 NU SUTD3_7 VSS sg13_hv_nmos w=1.5u l=1u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u
XRUTD3_7 SUTD3_7 BTD3 VSS rppd w=0.5u l=23.8u b=0
XSWTD3 BTD3 ENTD3 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.2p as=1.8p pd=9.2u ps=13.8u
XPWTD3 BTD3 ENTD3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
* TD2, 4 units
XMUTD2_0 V1 NU SUTD2_0 VSS sg13_hv_nmos w=1.5u l=1u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u
XRUTD2_0 SUTD2_0 BTD2 VSS rppd w=0.5u l=23.8u b=0
XMUTD2_1 V1 NU SUTD2_1 VSS sg13_hv_nmos w=1.5u l=1u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u
XRUTD2_1 SUTD2_1 BTD2 VSS rppd w=0.5u l=23.8u b=0
XMUTD2_2 V1 NU SUTD2_2 VSS sg13_hv_nmos w=1.5u l=1u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u
XRUTD2_2 SUTD2_2 BTD2 VSS rppd w=0.5u l=23.8u b=0
XMUTD2_3 V1 NU SUTD2_3 VSS sg13_hv_nmos w=1.5u l=1u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u
XRUTD2_3 SUTD2_3 BTD2 VSS rppd w=0.5u l=23.8u b=0
XSWTD2 BTD2 ENTD2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=4.6u ps=9.2u
XPWTD2 BTD2 ENTD2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
* TD1, 2 units
XMUTD1_0 V1 NU SUTD1_0 VSS sg13_hv_nmos w=1.5u l=1u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u
XRUTD1_0 SUTD1_0 BTD1 VSS rppd w=0.5u l=23.8u b=0
XMUTD1_1 V1 NU SUTD1_1 VSS sg13_hv_nmos w=1.5u l=1u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u
XRUTD1_1 SUTD1_1 BTD1 VSS rppd w=0.5u l=23.8u b=0
XSWTD1 BTD1 ENTD1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
XPWTD1 BTD1 ENTD1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
* TD0, 1 unit
XMUTD0_0 V1 NU SUTD0_0 VSS sg13_hv_nmos w=1.5u l=1u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u
XRUTD0_0 SUTD0_0 BTD0 VSS rppd w=0.5u l=23.8u b=0
XSWTD0 BTD0 ENTD0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XPWTD0 BTD0 ENTD0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u

* offsets, m is the unit count
* OA, always on: 1 unit, 6.9 mV in range A and 8.6 mV in range B
XMOA V1 NU SOA VSS sg13_hv_nmos w=1.5u l=1u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u
XROA SOA BOA VSS rppd w=0.5u l=23.8u b=0 m=1
XSOA BOA VDD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
* OB, range B only: 16 units, 138 mV
XMOB V1 NU SOB VSS sg13_hv_nmos w=1.5u l=1u ng=1 m=16 ad=0.45p as=0.45p pd=3.6u ps=3.6u
XROB SOB BOB VSS rppd w=0.5u l=23.8u b=0 m=16
XSOB BOB ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=16 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XPOB BOB ENB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u

* load and hold
* 443 ohm: the load's 0.2 mA of base current alone drops 89 mV, which sets range A's top
XRL VCC V1 VSS rppd w=2u l=3.15u b=0
* 1.2 pF to VCC, so V1 moves with VCC and starts there at power-up; tau 0.53 ns
XCV V1 VCC cap_cmim w=28u l=28u

* input buffers
* drive scaled to each bit's switch, so that the bits of a code change switch together
XPITD4 NTD4 TD4 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XNITD4 NTD4 TD4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XPETD4 ENTD4 NTD4 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.2p as=1.8p pd=9.2u ps=13.8u
XNETD4 ENTD4 NTD4 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
XPITD3 NTD3 TD3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XNITD3 NTD3 TD3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XPETD3 ENTD3 NTD3 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=4.6u ps=9.2u
XNETD3 ENTD3 NTD3 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
XPITD2 NTD2 TD2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XNITD2 NTD2 TD2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XPETD2 ENTD2 NTD2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
XNETD2 ENTD2 NTD2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XPITD1 NTD1 TD1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XNITD1 NTD1 TD1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XPETD1 ENTD1 NTD1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XNETD1 ENTD1 NTD1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XPITD0 NTD0 TD0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XNITD0 NTD0 TD0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XPETD0 ENTD0 NTD0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XNETD0 ENTD0 NTD0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
* ENA high in range A, ENB high in range B
XPIR ENA RANGE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XNIR ENA RANGE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XPER ENB ENA VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
XNER ENB ENA VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u

* wire estimates
CWV1 V1 VSS 5f
CWNU NU VSS 10f
CWNB NB VSS 5f
.ends td_dac
