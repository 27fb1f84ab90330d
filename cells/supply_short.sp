* supply_short: VCCA to VSS short, cmim banks with rsil de-Q

.subckt supply_short VCCA VSS

* About 217 pF in all. The ff corners' MIM is 10% low and |Z| at 0.5 GHz is set by
* the total, so we keep it above 200 pF.

* bulk bank, 16 x 8.4 pF at the largest MIM per device
* Its 2.8 ohm damps the bond-wire resonance near 0.4 GHz.
XC_BULK bulk VSS cap_cmim w=75u l=75u m=16
XR_BULK VCCA bulk VSS rsil w=10u l=2.7u b=0

* middle bank, 18 x 4.2 pF behind 4 ohm, in six rows as high as the bulk bank's four
* The higher resistance adds capacitance at 0.5 GHz without undoing the bulk bank's damping.
XC_MID mid VSS cap_cmim w=55.8u l=50u m=18
XR_MID VCCA mid VSS rsil w=10u l=4.4u b=0

* small bank, 8 x 0.6 pF behind 1 ohm, holds |Z| down above 30 GHz
XC_SMALL small VSS cap_cmim w=20u l=20u m=8
XR_SMALL VCCA small VSS rsil w=20u l=1.6u b=0

* fine bank, 16 x 0.1 pF behind 0.6 ohm, holds |Z| down near 300 GHz
XC_FINE fine VSS cap_cmim w=8u l=8u m=16
XR_FINE VCCA fine VSS rsil w=30u l=1.3u b=0

.ends supply_short
