* trig_chain: trigger squarer with complementary outputs TP and TN

.subckt trig_chain TRIG TP TN VDD VSS

* The stages taper by about 1.5 instead of 3. At ss_hot a fanout-3 stage
* cannot finish its swing within half a 5.2 GHz period.

* TP and TN come from two legs that end in identical stages. The extra inverter
* of the TP leg is matched by the heavily loaded single inverter of the TN leg,
* and the P/N ratios of the two split inverters trim the rising and falling
* crossings separately.

* input buffer, 4u sets 24 fF at TRIG
XMIN1N trig_inv TRIG VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMIN1P trig_inv TRIG VDD VDD sg13_lv_pmos w=9.2u l=0.13u ng=2 ad=1.748p as=3.128p pd=9.96u ps=19.76u
* second buffer, drives both split inverters
XMIN2N trig_buf trig_inv VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
XMIN2P trig_buf trig_inv VDD VDD sg13_lv_pmos w=13.8u l=0.13u ng=3 ad=3.312p as=3.312p pd=19.84u ps=19.84u

* split, TN leg: fanout 2.5 stands in for one inverter delay
XMSN1N tn_leg1 trig_buf VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u
XMSN1P tn_leg1 trig_buf VDD VDD sg13_lv_pmos w=3.8u l=0.13u ng=1 ad=1.292p as=1.292p pd=8.28u ps=8.28u

* split, TP leg: two fast inverters, widths tuned for crossing skew
XMSP1N tp_leg1 trig_buf VSS VSS sg13_lv_nmos w=4.4u l=0.13u ng=1 ad=1.496p as=1.496p pd=9.48u ps=9.48u
XMSP1P tp_leg1 trig_buf VDD VDD sg13_lv_pmos w=11.4u l=0.13u ng=3 ad=2.736p as=2.736p pd=16.64u ps=16.64u
XMSP2N tp_leg2 tp_leg1 VSS VSS sg13_lv_nmos w=4.36u l=0.13u ng=1 ad=1.482p as=1.482p pd=9.4u ps=9.4u
XMSP2P tp_leg2 tp_leg1 VDD VDD sg13_lv_pmos w=7.4u l=0.13u ng=2 ad=1.406p as=2.516p pd=8.16u ps=16.16u

* TN leg taper
XMTN2N tn_leg2 tn_leg1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMTN2P tn_leg2 tn_leg1 VDD VDD sg13_lv_pmos w=9.2u l=0.13u ng=2 ad=1.748p as=3.128p pd=9.96u ps=19.76u
XMTN3N tn_leg3 tn_leg2 VSS VSS sg13_lv_nmos w=6.5u l=0.13u ng=2 ad=1.235p as=2.21p pd=7.26u ps=14.36u
XMTN3P tn_leg3 tn_leg2 VDD VDD sg13_lv_pmos w=15u l=0.13u ng=4 ad=2.85p as=3.975p pd=16.52u ps=24.62u
XMTN4N tn_leg4 tn_leg3 VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMTN4P tn_leg4 tn_leg3 VDD VDD sg13_lv_pmos w=23u l=0.13u ng=6 ad=4.37p as=5.52p pd=25.28u ps=33.55u

* TP leg taper, same sizes as the TN leg
XMTP3N tp_leg3 tp_leg2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMTP3P tp_leg3 tp_leg2 VDD VDD sg13_lv_pmos w=9.2u l=0.13u ng=2 ad=1.748p as=3.128p pd=9.96u ps=19.76u
XMTP4N tp_leg4 tp_leg3 VSS VSS sg13_lv_nmos w=6.5u l=0.13u ng=2 ad=1.235p as=2.21p pd=7.26u ps=14.36u
XMTP4P tp_leg4 tp_leg3 VDD VDD sg13_lv_pmos w=15u l=0.13u ng=4 ad=2.85p as=3.975p pd=16.52u ps=24.62u
XMTP5N tp_leg5 tp_leg4 VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMTP5P tp_leg5 tp_leg4 VDD VDD sg13_lv_pmos w=23u l=0.13u ng=6 ad=4.37p as=5.52p pd=25.28u ps=33.55u

* output drivers, 15u for 20 ps edges into 35 fF at tt
XMTNDN TN tn_leg4 VSS VSS sg13_lv_nmos w=15u l=0.13u ng=4 ad=2.85p as=3.975p pd=16.52u ps=24.62u
XMTNDP TN tn_leg4 VDD VDD sg13_lv_pmos w=34.5u l=0.13u ng=9 ad=7.13p as=7.13p pd=42.05u ps=42.05u
XMTPDN TP tp_leg5 VSS VSS sg13_lv_nmos w=15u l=0.13u ng=4 ad=2.85p as=3.975p pd=16.52u ps=24.62u
XMTPDP TP tp_leg5 VDD VDD sg13_lv_pmos w=34.5u l=0.13u ng=9 ad=7.13p as=7.13p pd=42.05u ps=42.05u

* VDD short, 2 x 5.4 pF
* The 1.5 ohm rsil damps the bond-wire ring near 1.5 GHz. A larger value lets the
* per-edge current spikes through and raises the droop.
XCSHORT vdd_short VSS cap_cmim w=60u l=60u m=2
XRSHORT VDD vdd_short VSS rsil w=10u l=0.8u b=0

.ends trig_chain
