* Cascode current switch: impulse and plateau tails steered into ANT through Q2
.subckt cascode_switch DRV DRVH V1 NB ANT VCCA VDD VSS

* cascode, Nx=8 is the smallest that carries I_on below ikf
XQ2 ANT B2 X VSS npn13G2 Nx=8
* base 0.04 V below VCCA from a divider, plus the base current through 860 ohm,
* bypassed to VCCA with 1.35 pF and a 2 ohm rsil de-Q.
* The divider's lower leg is a resistor: an sg13_lv sink there would have its drain on a 1.95 V node.
XRB VCCA B2 VSS rppd w=1u l=3.2u b=0
XRB2 B2 VSS VSS rhigh w=0.5u l=16u b=0
XCB2 B2 B2D cap_cmim w=30u l=30u
XRDQ B2D VCCA VSS rsil w=4u l=2u b=0

* dumped current returns to VDD, which keeps the dump side under 1 V of Vce and saves 0.8 V x I_on

* impulse tail, steered by DRV against V1
* Nx=4 a side puts 7.5 mA just under ikf, where fT peaks
* each side is two Nx=2 halves, so that the layout can place both pairs in common-centroid
XQI1 X DRV EI VSS npn13G2 Nx=2
XQI1B X DRV EI VSS npn13G2 Nx=2
XQI2 VDD V1 EI VSS npn13G2 Nx=2
XQI2B VDD V1 EI VSS npn13G2 Nx=2
* 7.5 mA tail, 75 x the NB unit; it needs 0.25 V, which V1's lowest code leaves it
XMI EI NB VSS VSS sg13_lv_nmos w=75u l=0.13u ng=25 ad=11.7p as=11.7p pd=85.8u ps=85.8u

* plateau tail, steered by DRVH against the same V1
XQP1 X DRVH EP VSS npn13G2 Nx=2
XQP1B X DRVH EP VSS npn13G2 Nx=2
XQP2 VDD V1 EP VSS npn13G2 Nx=2
XQP2B VDD V1 EP VSS npn13G2 Nx=2
* 7.5 mA, so the OFF edge drops the current to about half of I_on
XMP EP NB VSS VSS sg13_lv_nmos w=75u l=0.13u ng=25 ad=11.7p as=11.7p pd=85.8u ps=85.8u

* 0.1 mA bleed keeps X defined while both tails are dumped
XMBL X NB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u

* local VDD short for the dumped current: 17 pF damped with 3 ohm, which with the
* chain's 11 pF puts the bond-wire resonance near 0.9 GHz and damps it, plus 2 pF fast
* The bulk 17 pF is an sg13_lv nMOS capacitor in place of MIM, which keeps the chip's
* MIM area within the kit's recommended total (MIM.gR).
XMCD VSS VDDB VSS VSS sg13_lv_nmos w=680u l=2u ng=68 ad=108p as=108p pd=741.6u ps=741.6u
XRDB VDD VDDB VSS rsil w=10u l=3.3u b=0
XCDF VDD VSS cap_cmim w=36u l=36u
.ends cascode_switch
