* trig_chain: trigger squarer with complementary outputs TP and TN

.subckt trig_chain TRIG TP TN VDD VSS

* No stage runs above fanout 2.1, because at ss a stage at fanout 2.5 cannot
* finish its swing within half a 5.2 GHz period. After the split TP passes four
* inverters and TN three. The TN leg runs at fanout 2 and the TP leg at 1.2 to 1.5,
* which takes up most of the extra inverter at tt and ff but not at ss, where TN
* leads TP by about 20 ps.

* input, 14 um sets about 24 fF at TRIG
XMINN trig_n TRIG VSS VSS sg13_lv_nmos w=4.4u l=0.13u ng=2 ad=0.836p as=1.5p pd=5.16u ps=10.2u
XMINP trig_n TRIG VDD VDD sg13_lv_pmos w=9.6u l=0.13u ng=4 ad=1.82p as=2.54p pd=11.1u ps=16.5u

* buffer, fanout 1.3, drives both legs at fanout 1.6
XMBUFN trig_buf trig_n VSS VSS sg13_lv_nmos w=5.6u l=0.13u ng=3 ad=1.34p as=1.34p pd=8.91u ps=8.91u
XMBUFP trig_buf trig_n VDD VDD sg13_lv_pmos w=12.3u l=0.13u ng=5 ad=2.71p as=2.71p pd=17u ps=17u

* TP leg
* fanout 1.2, so the leg's extra inverter costs as little as it can
XMP1N tp_1 trig_buf VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u
XMP1P tp_1 trig_buf VDD VDD sg13_lv_pmos w=13.2u l=0.13u ng=6 ad=2.51p as=3.17p pd=15.5u ps=20.5u
* fanout 1.3
XMP2N tp_2 tp_1 VSS VSS sg13_lv_nmos w=7.2u l=0.13u ng=3 ad=1.73p as=1.73p pd=11u ps=11u
XMP2P tp_2 tp_1 VDD VDD sg13_lv_pmos w=15.8u l=0.13u ng=7 ad=3.34p as=3.34p pd=21u ps=21u
* fanout 1.4, pMOS 2.5x so that TP falls as early after the trigger as it rises
XMP3N tp_3 tp_2 VSS VSS sg13_lv_nmos w=8.5u l=0.13u ng=4 ad=1.61p as=2.25p pd=10u ps=14.9u
XMP3P tp_3 tp_2 VDD VDD sg13_lv_pmos w=21u l=0.13u ng=9 ad=4.34p as=4.34p pd=27.1u ps=27.1u
* driver into about 40 fF, nMOS 2 um above the TN driver for the same duty trim
XMPDN TP tp_3 VSS VSS sg13_lv_nmos w=14u l=0.13u ng=6 ad=2.66p as=3.36p pd=16.3u ps=21.5u
XMPDP TP tp_3 VDD VDD sg13_lv_pmos w=28u l=0.13u ng=12 ad=5.32p as=6.02p pd=32.6u ps=37.8u

* TN leg
* fanout 2.1, the slowest first stage that still swings at ss_hot
XMN1N tn_1 trig_buf VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
XMN1P tn_1 trig_buf VDD VDD sg13_lv_pmos w=6.6u l=0.13u ng=3 ad=1.58p as=1.58p pd=10.2u ps=10.2u
* fanout 2.0, tn_2 only falls to 0.19 V at ss, so this leg has no margin left
* for more delay
XMN2N tn_2 tn_1 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u
XMN2P tn_2 tn_1 VDD VDD sg13_lv_pmos w=14u l=0.13u ng=6 ad=2.66p as=3.36p pd=16.3u ps=21.5u
* driver, pMOS as the TP driver for equal rising edges
XMNDN TN tn_2 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=5 ad=2.64p as=2.64p pd=16.6u ps=16.6u
XMNDP TN tn_2 VDD VDD sg13_lv_pmos w=28u l=0.13u ng=12 ad=5.32p as=6.02p pd=32.6u ps=37.8u

* wire estimates
CW1 trig_n VSS 1f
CW2 trig_buf VSS 3f
CW3 tp_1 VSS 1f
CW4 tp_2 VSS 1f
CW5 tp_3 VSS 2f
CW6 tn_1 VSS 1f
CW7 tn_2 VSS 2f

* VDD short, 2 x 5.4 pF
* The 1.5 ohm rsil damps the bond-wire ring near 1.5 GHz. A larger value lets the
* per-edge current spikes through and raises the droop.
XCSHORT vdd_short VSS cap_cmim w=60u l=60u m=2
XRSHORT VDD vdd_short VSS rsil w=10u l=0.8u b=0

.ends trig_chain
