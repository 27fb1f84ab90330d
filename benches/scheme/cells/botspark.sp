* botspark top level
.subckt botspark TRIG OFF_EN RANGE TD4 TD3 TD2 TD1 TD0 IBIAS ANT VCCA VCC VDD VSS
XCHAIN TRIG TP TN VDD VSS trig_chain
XDRV TP TN OFF_EN V1 NB DRV DRVH DREF VCC VDD VSS onoff_driver
XSW DRV DRVH DREF NB ANT VCCA VDD VSS cascode_switch
XDAC TD4 TD3 TD2 TD1 TD0 RANGE IBIAS NB V1 VCC VDD VSS td_dac
XSHORT VCCA VSS supply_short
.ends botspark
