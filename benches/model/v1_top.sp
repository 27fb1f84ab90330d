* botspark with a bench current into V1 on top of the DAC's, so V1 moves while its node stays the DAC's own
.subckt botspark TRIG OFF_EN RANGE TD4 TD3 TD2 TD1 TD0 IBIAS ANT VCCA VCC VDD VSS
XCHAIN TRIG TP TN VDD VSS trig_chain
XDRV TP TN OFF_EN NB DRV DRVH VCOIL DRVC VCC VSS onoff_driver
XLC VCOIL DRVC VSS coil_q10
XSW DRV DRVH V1 NB ANT VCCA VDD VSS cascode_switch
XDAC TD4 TD3 TD2 TD1 TD0 RANGE IBIAS NB V1 VCC VDD VSS td_dac
IV1 VCC V1 {iset}
XSHORT VCCA VSS supply_short
.ends botspark
