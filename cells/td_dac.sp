* td DAC: binary-weighted current into rppd sets V1 above the DRV baseline replica
.subckt td_dac TD4 TD3 TD2 TD1 TD0 RANGE IBIAS NB V1 VCC VDD VSS

* IBIAS input
XMD IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u

* bias line NB at ten times the pin current, same density as the input diode
* The gates on NB add up to about 2 pF, which 100 uA alone would take 15 ns to charge
* after power-up; 1 mA does it within 2 ns.
XMB1 NBP IBIAS VSS VSS sg13_lv_nmos w=10u l=0.13u ng=3 ad=1.7p as=1.7p pd=11u ps=11u
XMB2 NBP NBP VCC VCC sg13_lv_pmos w=20u l=0.5u ng=5 ad=3p as=4.5p pd=25u ps=37u
XMB3 NB NBP VCC VCC sg13_lv_pmos w=20u l=0.5u ng=5 ad=3p as=4.5p pd=25u ps=37u
XMB4 NB NB VSS VSS sg13_lv_nmos w=10u l=0.13u ng=3 ad=1.7p as=1.7p pd=11u ps=11u

* bit enables, a unit conducts while its bit is low so code 0 gives the highest V1
XIPTD4 EN_TD4 TD4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XINTD4 EN_TD4 TD4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XIPTD3 EN_TD3 TD3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XINTD3 EN_TD3 TD3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XIPTD2 EN_TD2 TD2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XINTD2 EN_TD2 TD2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XIPTD1 EN_TD1 TD1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XINTD1 EN_TD1 TD1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XIPTD0 EN_TD0 TD0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XINTD0 EN_TD0 TD0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XIPRANGE EN_RANGE RANGE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XINRANGE EN_RANGE RANGE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u

* unit cells, one instance each so every unit draws its own mismatch
* w=0.7u l=4u gives about 9.8 uA from NB, 4.2 mV per unit on 430 ohm; l=4u for matching (tdmsb bench)
* TD4, 16 units
XMUTD4_0 UTD4_0 NB VSS VSS sg13_lv_nmos w=0.7u l=4u ng=1 ad=0.21p as=0.21p pd=2u ps=2u
XMSTD4_0 NS EN_TD4 UTD4_0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMUTD4_1 UTD4_1 NB VSS VSS sg13_lv_nmos w=0.7u l=4u ng=1 ad=0.21p as=0.21p pd=2u ps=2u
XMSTD4_1 NS EN_TD4 UTD4_1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMUTD4_2 UTD4_2 NB VSS VSS sg13_lv_nmos w=0.7u l=4u ng=1 ad=0.21p as=0.21p pd=2u ps=2u
XMSTD4_2 NS EN_TD4 UTD4_2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMUTD4_3 UTD4_3 NB VSS VSS sg13_lv_nmos w=0.7u l=4u ng=1 ad=0.21p as=0.21p pd=2u ps=2u
XMSTD4_3 NS EN_TD4 UTD4_3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMUTD4_4 UTD4_4 NB VSS VSS sg13_lv_nmos w=0.7u l=4u ng=1 ad=0.21p as=0.21p pd=2u ps=2u
XMSTD4_4 NS EN_TD4 UTD4_4 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMUTD4_5 UTD4_5 NB VSS VSS sg13_lv_nmos w=0.7u l=4u ng=1 ad=0.21p as=0.21p pd=2u ps=2u
XMSTD4_5 NS EN_TD4 UTD4_5 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMUTD4_6 UTD4_6 NB VSS VSS sg13_lv_nmos w=0.7u l=4u ng=1 ad=0.21p as=0.21p pd=2u ps=2u
XMSTD4_6 NS EN_TD4 UTD4_6 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMUTD4_7 UTD4_7 NB VSS VSS sg13_lv_nmos w=0.7u l=4u ng=1 ad=0.21p as=0.21p pd=2u ps=2u
XMSTD4_7 NS EN_TD4 UTD4_7 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMUTD4_8 UTD4_8 NB VSS VSS sg13_lv_nmos w=0.7u l=4u ng=1 ad=0.21p as=0.21p pd=2u ps=2u
XMSTD4_8 NS EN_TD4 UTD4_8 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMUTD4_9 UTD4_9 NB VSS VSS sg13_lv_nmos w=0.7u l=4u ng=1 ad=0.21p as=0.21p pd=2u ps=2u
XMSTD4_9 NS EN_TD4 UTD4_9 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMUTD4_10 UTD4_10 NB VSS VSS sg13_lv_nmos w=0.7u l=4u ng=1 ad=0.21p as=0.21p pd=2u ps=2u
XMSTD4_10 NS EN_TD4 UTD4_10 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMUTD4_11 UTD4_11 NB VSS VSS sg13_lv_nmos w=0.7u l=4u ng=1 ad=0.21p as=0.21p pd=2u ps=2u
XMSTD4_11 NS EN_TD4 UTD4_11 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMUTD4_12 UTD4_12 NB VSS VSS sg13_lv_nmos w=0.7u l=4u ng=1 ad=0.21p as=0.21p pd=2u ps=2u
XMSTD4_12 NS EN_TD4 UTD4_12 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMUTD4_13 UTD4_13 NB VSS VSS sg13_lv_nmos w=0.7u l=4u ng=1 ad=0.21p as=0.21p pd=2u ps=2u
XMSTD4_13 NS EN_TD4 UTD4_13 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMUTD4_14 UTD4_14 NB VSS VSS sg13_lv_nmos w=0.7u l=4u ng=1 ad=0.21p as=0.21p pd=2u ps=2u
XMSTD4_14 NS EN_TD4 UTD4_14 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMUTD4_15 UTD4_15 NB VSS VSS sg13_lv_nmos w=0.7u l=4u ng=1 ad=0.21p as=0.21p pd=2u ps=2u
XMSTD4_15 NS EN_TD4 UTD4_15 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
* TD3, 8 units
XMUTD3_0 UTD3_0 NB VSS VSS sg13_lv_nmos w=0.7u l=4u ng=1 ad=0.21p as=0.21p pd=2u ps=2u
XMSTD3_0 NS EN_TD3 UTD3_0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMUTD3_1 UTD3_1 NB VSS VSS sg13_lv_nmos w=0.7u l=4u ng=1 ad=0.21p as=0.21p pd=2u ps=2u
XMSTD3_1 NS EN_TD3 UTD3_1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMUTD3_2 UTD3_2 NB VSS VSS sg13_lv_nmos w=0.7u l=4u ng=1 ad=0.21p as=0.21p pd=2u ps=2u
XMSTD3_2 NS EN_TD3 UTD3_2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMUTD3_3 UTD3_3 NB VSS VSS sg13_lv_nmos w=0.7u l=4u ng=1 ad=0.21p as=0.21p pd=2u ps=2u
XMSTD3_3 NS EN_TD3 UTD3_3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMUTD3_4 UTD3_4 NB VSS VSS sg13_lv_nmos w=0.7u l=4u ng=1 ad=0.21p as=0.21p pd=2u ps=2u
XMSTD3_4 NS EN_TD3 UTD3_4 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMUTD3_5 UTD3_5 NB VSS VSS sg13_lv_nmos w=0.7u l=4u ng=1 ad=0.21p as=0.21p pd=2u ps=2u
XMSTD3_5 NS EN_TD3 UTD3_5 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMUTD3_6 UTD3_6 NB VSS VSS sg13_lv_nmos w=0.7u l=4u ng=1 ad=0.21p as=0.21p pd=2u ps=2u
XMSTD3_6 NS EN_TD3 UTD3_6 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMUTD3_7 UTD3_7 NB VSS VSS sg13_lv_nmos w=0.7u l=4u ng=1 ad=0.21p as=0.21p pd=2u ps=2u
XMSTD3_7 NS EN_TD3 UTD3_7 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
* TD2, 4 units
XMUTD2_0 UTD2_0 NB VSS VSS sg13_lv_nmos w=0.7u l=4u ng=1 ad=0.21p as=0.21p pd=2u ps=2u
XMSTD2_0 NS EN_TD2 UTD2_0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMUTD2_1 UTD2_1 NB VSS VSS sg13_lv_nmos w=0.7u l=4u ng=1 ad=0.21p as=0.21p pd=2u ps=2u
XMSTD2_1 NS EN_TD2 UTD2_1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMUTD2_2 UTD2_2 NB VSS VSS sg13_lv_nmos w=0.7u l=4u ng=1 ad=0.21p as=0.21p pd=2u ps=2u
XMSTD2_2 NS EN_TD2 UTD2_2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMUTD2_3 UTD2_3 NB VSS VSS sg13_lv_nmos w=0.7u l=4u ng=1 ad=0.21p as=0.21p pd=2u ps=2u
XMSTD2_3 NS EN_TD2 UTD2_3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
* TD1, 2 units
XMUTD1_0 UTD1_0 NB VSS VSS sg13_lv_nmos w=0.7u l=4u ng=1 ad=0.21p as=0.21p pd=2u ps=2u
XMSTD1_0 NS EN_TD1 UTD1_0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMUTD1_1 UTD1_1 NB VSS VSS sg13_lv_nmos w=0.7u l=4u ng=1 ad=0.21p as=0.21p pd=2u ps=2u
XMSTD1_1 NS EN_TD1 UTD1_1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
* TD0, 1 units
XMUTD0_0 UTD0_0 NB VSS VSS sg13_lv_nmos w=0.7u l=4u ng=1 ad=0.21p as=0.21p pd=2u ps=2u
XMSTD0_0 NS EN_TD0 UTD0_0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u






* RANGE, 8 units: range A sits about 35 mV above range B, so the two overlap by three quarters
XMURANGE_0 URANGE_0 NB VSS VSS sg13_lv_nmos w=0.7u l=4u ng=1 ad=0.21p as=0.21p pd=2u ps=2u
XMSRANGE_0 NS EN_RANGE URANGE_0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMURANGE_1 URANGE_1 NB VSS VSS sg13_lv_nmos w=0.7u l=4u ng=1 ad=0.21p as=0.21p pd=2u ps=2u
XMSRANGE_1 NS EN_RANGE URANGE_1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMURANGE_2 URANGE_2 NB VSS VSS sg13_lv_nmos w=0.7u l=4u ng=1 ad=0.21p as=0.21p pd=2u ps=2u
XMSRANGE_2 NS EN_RANGE URANGE_2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMURANGE_3 URANGE_3 NB VSS VSS sg13_lv_nmos w=0.7u l=4u ng=1 ad=0.21p as=0.21p pd=2u ps=2u
XMSRANGE_3 NS EN_RANGE URANGE_3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMURANGE_4 URANGE_4 NB VSS VSS sg13_lv_nmos w=0.7u l=4u ng=1 ad=0.21p as=0.21p pd=2u ps=2u
XMSRANGE_4 NS EN_RANGE URANGE_4 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMURANGE_5 URANGE_5 NB VSS VSS sg13_lv_nmos w=0.7u l=4u ng=1 ad=0.21p as=0.21p pd=2u ps=2u
XMSRANGE_5 NS EN_RANGE URANGE_5 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMURANGE_6 URANGE_6 NB VSS VSS sg13_lv_nmos w=0.7u l=4u ng=1 ad=0.21p as=0.21p pd=2u ps=2u
XMSRANGE_6 NS EN_RANGE URANGE_6 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMURANGE_7 URANGE_7 NB VSS VSS sg13_lv_nmos w=0.7u l=4u ng=1 ad=0.21p as=0.21p pd=2u ps=2u
XMSRANGE_7 NS EN_RANGE URANGE_7 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
* BASE, 21 units: puts B31 about 90 mV above REF, clear of DRVH's resting level
XMUBASE_0 UBASE_0 NB VSS VSS sg13_lv_nmos w=0.7u l=4u ng=1 ad=0.21p as=0.21p pd=2u ps=2u
XMSBASE_0 NS VDD UBASE_0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMUBASE_1 UBASE_1 NB VSS VSS sg13_lv_nmos w=0.7u l=4u ng=1 ad=0.21p as=0.21p pd=2u ps=2u
XMSBASE_1 NS VDD UBASE_1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMUBASE_2 UBASE_2 NB VSS VSS sg13_lv_nmos w=0.7u l=4u ng=1 ad=0.21p as=0.21p pd=2u ps=2u
XMSBASE_2 NS VDD UBASE_2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMUBASE_3 UBASE_3 NB VSS VSS sg13_lv_nmos w=0.7u l=4u ng=1 ad=0.21p as=0.21p pd=2u ps=2u
XMSBASE_3 NS VDD UBASE_3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMUBASE_4 UBASE_4 NB VSS VSS sg13_lv_nmos w=0.7u l=4u ng=1 ad=0.21p as=0.21p pd=2u ps=2u
XMSBASE_4 NS VDD UBASE_4 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMUBASE_5 UBASE_5 NB VSS VSS sg13_lv_nmos w=0.7u l=4u ng=1 ad=0.21p as=0.21p pd=2u ps=2u
XMSBASE_5 NS VDD UBASE_5 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMUBASE_6 UBASE_6 NB VSS VSS sg13_lv_nmos w=0.7u l=4u ng=1 ad=0.21p as=0.21p pd=2u ps=2u
XMSBASE_6 NS VDD UBASE_6 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMUBASE_7 UBASE_7 NB VSS VSS sg13_lv_nmos w=0.7u l=4u ng=1 ad=0.21p as=0.21p pd=2u ps=2u
XMSBASE_7 NS VDD UBASE_7 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMUBASE_8 UBASE_8 NB VSS VSS sg13_lv_nmos w=0.7u l=4u ng=1 ad=0.21p as=0.21p pd=2u ps=2u
XMSBASE_8 NS VDD UBASE_8 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMUBASE_9 UBASE_9 NB VSS VSS sg13_lv_nmos w=0.7u l=4u ng=1 ad=0.21p as=0.21p pd=2u ps=2u
XMSBASE_9 NS VDD UBASE_9 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMUBASE_10 UBASE_10 NB VSS VSS sg13_lv_nmos w=0.7u l=4u ng=1 ad=0.21p as=0.21p pd=2u ps=2u
XMSBASE_10 NS VDD UBASE_10 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMUBASE_11 UBASE_11 NB VSS VSS sg13_lv_nmos w=0.7u l=4u ng=1 ad=0.21p as=0.21p pd=2u ps=2u
XMSBASE_11 NS VDD UBASE_11 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMUBASE_12 UBASE_12 NB VSS VSS sg13_lv_nmos w=0.7u l=4u ng=1 ad=0.21p as=0.21p pd=2u ps=2u
XMSBASE_12 NS VDD UBASE_12 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMUBASE_13 UBASE_13 NB VSS VSS sg13_lv_nmos w=0.7u l=4u ng=1 ad=0.21p as=0.21p pd=2u ps=2u
XMSBASE_13 NS VDD UBASE_13 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMUBASE_14 UBASE_14 NB VSS VSS sg13_lv_nmos w=0.7u l=4u ng=1 ad=0.21p as=0.21p pd=2u ps=2u
XMSBASE_14 NS VDD UBASE_14 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMUBASE_15 UBASE_15 NB VSS VSS sg13_lv_nmos w=0.7u l=4u ng=1 ad=0.21p as=0.21p pd=2u ps=2u
XMSBASE_15 NS VDD UBASE_15 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMUBASE_16 UBASE_16 NB VSS VSS sg13_lv_nmos w=0.7u l=4u ng=1 ad=0.21p as=0.21p pd=2u ps=2u
XMSBASE_16 NS VDD UBASE_16 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMUBASE_17 UBASE_17 NB VSS VSS sg13_lv_nmos w=0.7u l=4u ng=1 ad=0.21p as=0.21p pd=2u ps=2u
XMSBASE_17 NS VDD UBASE_17 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMUBASE_18 UBASE_18 NB VSS VSS sg13_lv_nmos w=0.7u l=4u ng=1 ad=0.21p as=0.21p pd=2u ps=2u
XMSBASE_18 NS VDD UBASE_18 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMUBASE_19 UBASE_19 NB VSS VSS sg13_lv_nmos w=0.7u l=4u ng=1 ad=0.21p as=0.21p pd=2u ps=2u
XMSBASE_19 NS VDD UBASE_19 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMUBASE_20 UBASE_20 NB VSS VSS sg13_lv_nmos w=0.7u l=4u ng=1 ad=0.21p as=0.21p pd=2u ps=2u
XMSBASE_20 NS VDD UBASE_20 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u

* PMOS mirror turns the sum up into V1
XMPD NS NS VCC VCC sg13_lv_pmos w=16u l=0.5u ng=4 ad=2.4p as=3.6p pd=20u ps=30u
XMPO V1 NS VCC VCC sg13_lv_pmos w=16u l=0.5u ng=4 ad=2.4p as=3.6p pd=20u ps=30u

* V1 = REF + I x 430 ohm, about 4.2 mV per unit
XRV V1 REF VSS rppd w=1u l=1.45u b=0
* 1.2 pF holds V1 against the steering pairs' base charge, 0.5 ns to settle
XCV V1 VSS cap_cmim w=28u l=28u

* REF, replica of the DRV follower with its coil side off
XQR VCC VCC REF VSS npn13G2 Nx=1
XMR REF NB VSS VSS sg13_lv_nmos w=15u l=0.13u ng=5 ad=2.7p as=2.7p pd=19.8u ps=19.8u
.ends td_dac
