* Cascode current switch: impulse and plateau tails steered into ANT through Q2
.subckt cascode_switch DRV DRVH DREF NB ANT VCCA VDD VSS

* cascode, Nx=8 is the smallest that carries I_on below ikf
XQ2 ANT B2 X VSS npn13G2 Nx=8
* base 0.04 V below VCCA from a divider, plus the base current through 860 ohm,
* bypassed to VCCA with 1.35 pF and a 2 ohm rsil de-Q.
* A resistor replaces the first cut's MOS sink, whose drain sat on a 1.95 V node.
XRB VCCA B2 VSS rppd w=1u l=3.2u b=0
XRB2 B2 VSS VSS rhigh w=0.5u l=16u b=0
XCB2 B2 B2D cap_cmim w=30u l=30u
XRDQ B2D VCCA VSS rsil w=4u l=2u b=0

* dumped current returns to VDD, which keeps the dump side under 1 V of Vce and saves 0.8 V x I_on

* impulse tail, DRV against DREF
* Nx=4 puts 8 mA near the fT peak
XQI1 X DRV EI VSS npn13G2 Nx=4
XQI2 VDD DREF EI VSS npn13G2 Nx=4
* 8 mA, 80 x the NB unit, so I_on stays above 14 mA with the pair 95% steered
XMI EI NB VSS VSS sg13_lv_nmos w=80u l=0.13u ng=20 ad=13.6p as=14.5p pd=90u ps=99u

* plateau tail, DRVH against DREF, same size so the OFF edge drops to half of I_on
XQP1 X DRVH EP VSS npn13G2 Nx=4
XQP2 VDD DREF EP VSS npn13G2 Nx=4
XMP EP NB VSS VSS sg13_lv_nmos w=80u l=0.13u ng=20 ad=13.6p as=14.5p pd=90u ps=99u

* 0.1 mA bleed keeps X defined while both tails are dumped
XMBL X NB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u

* local VDD short for the dumped current: 17 pF damped with 3 ohm plus 2 pF fast
XCDB VDDB VSS cap_cmim w=75u l=75u m=2
XRDB VDD VDDB VSS rsil w=10u l=3.3u b=0
XCDF VDD VSS cap_cmim w=36u l=36u

* wire estimates
CW1 X VSS 6f
CW2 ANT VSS 4f
.ends cascode_switch
