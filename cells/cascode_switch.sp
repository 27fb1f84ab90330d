* Cascode current switch: impulse and plateau tails steered into ANT through Q2
.subckt cascode_switch DRV DRVH V1 NB ANT VCCA VDD VSS

* cascode, Nx=8 is the smallest that carries I_on below ikf
XQ2 ANT B2 X VSS npn13G2 Nx=8
* base about 0.05 V below VCCA (50 uA sink plus base current through 900 ohm),
* bypassed to VCCA with 1.35 pF and a 2 ohm rsil de-Q
XRB VCCA B2 VSS rppd w=1u l=3.2u b=0
XMBB B2 NB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XCB2 B2 B2D cap_cmim w=30u l=30u
XRDQ B2D VCCA VSS rsil w=4u l=2u b=0

* dumped current returns to VDD, which keeps the dump side under 1 V of Vce and saves 0.8 V x I_on

* impulse tail, steered by DRV against V1
* Nx=4 puts 7.5 mA just under ikf, where fT peaks
XQI1 X DRV EI VSS npn13G2 Nx=4
XQI2 VDD V1 EI VSS npn13G2 Nx=4
* 7.5 mA tail, 75 x the NB unit; it needs 0.25 V, which V1's lowest code leaves it
XMI EI NB VSS VSS sg13_lv_nmos w=75u l=0.13u ng=25 ad=11.7p as=11.7p pd=85.8u ps=85.8u

* plateau tail, steered by DRVH against the same V1
XQP1 X DRVH EP VSS npn13G2 Nx=4
XQP2 VDD V1 EP VSS npn13G2 Nx=4
* 7.5 mA, so the OFF edge drops the current to about half of I_on
XMP EP NB VSS VSS sg13_lv_nmos w=75u l=0.13u ng=25 ad=11.7p as=11.7p pd=85.8u ps=85.8u

* 0.1 mA bleed keeps X defined while both tails are dumped
XMBL X NB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u

* local VDD short for the dumped current: 17 pF damped with 3 ohm, which with the
* chain's 11 pF puts the bond-wire resonance near 0.9 GHz and damps it, plus 2 pF fast
XCDB VDDB VSS cap_cmim w=75u l=75u m=2
XRDB VDD VDDB VSS rsil w=10u l=3.3u b=0
XCDF VDD VSS cap_cmim w=36u l=36u

* wire estimates
CW1 X VSS 6f
CW2 ANT VSS 4f
.ends cascode_switch
