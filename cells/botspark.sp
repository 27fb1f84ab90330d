* botspark top level
.subckt botspark TRIG OFF_EN RANGE TD4 TD3 TD2 TD1 TD0 IBIAS ANT VCCA VCC VDD VSS
XCHAIN TRIG TP TN VDD VSS trig_chain
XDRV TP TN OFF_EN NB DRV DRVH VCOIL DRVC VCC VSS onoff_driver
* the driver's 1 nH peaking coil, a lumped model beside the drawn driver, because Magic extracts no inductance
XLC VCOIL DRVC VSS coil_q10
XSW DRV DRVH V1 NB ANT VCCA VDD VSS cascode_switch
XDAC TD4 TD3 TD2 TD1 TD0 RANGE IBIAS NB V1 VCC VDD VSS td_dac
XSHORT VCCA VSS supply_short
.ends botspark
