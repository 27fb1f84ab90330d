V1 of the td DAC at all 32 codes of both ranges, whole circuit at rest, the settings stepped in one transient

* supplies through the fixture's bond wires, loop resistance and trigger at rest
VCCS VCCS 0 {vcc}
LBVCC VCCS VCCB 1n
RBVCC VCCB VCC 0.2
VCCAS VCCAS 0 {vcc}
LBVCCA VCCAS VCCAB 1n
RBVCCA VCCAB VCCA 0.2
VDDS VDDS 0 {vdd}
LBVDD VDDS VDDB 1n
RBVDD VDDB VDD 0.2
RA VCCA ANT 10
VTRIG TSRC 0 0
RTRIG TSRC TRIG 50
VOFF OFFS 0 {vdd}
ROFF OFFS OFF_EN 1k
IBIAS VCCS IBIAS 100u
XDUT TRIG OFF_EN RANGE TD4 TD3 TD2 TD1 TD0 IBIAS ANT VCCA VCC VDD 0 botspark
.include $ROOT/cells/botspark.sp

* RANGE and TD[4:0] from PWL sources through 1 kohm, held 2 ns and 1 ns more for each pin that changes
.include settings.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.v1) v(xdut.xdac.ref)
tran 10p $STOP 0 200p
wrdata v1_codes.txt v(xdut.v1) v(xdut.xdac.ref)
.endc
.end
