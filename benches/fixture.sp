* botspark test fixture: package, antenna loop, trigger and static pins
* needs .param vcc vdd ftrig_ghz tfirst ntrig code rng offen powerup
* powerup=1 ramps the supplies from zero over 1 ns (with tran uic)

* supplies through 1 nH and 0.2 ohm of bond wire
VCCS VCCS 0 DC {vcc} PWL(0 {vcc*(1-powerup)} 1n {vcc})
LBVCC VCCS VCCB 1n
RBVCC VCCB VCC 0.2
VCCAS VCCAS 0 DC {vcc} PWL(0 {vcc*(1-powerup)} 1n {vcc})
LBVCCA VCCAS VCCAB 1n
RBVCCA VCCAB VCCA 0.2
VDDS VDDS 0 DC {vdd} PWL(0 {vdd*(1-powerup)} 1n {vdd})
LBVDD VDDS VDDB 1n
RBVDD VDDB VDD 0.2

* near-field loop, f0 = 103 GHz and Q = 5, sensed in R_A
RA VCCA NA1 10
VMA NA1 NA2 0
LA NA2 NA3 77.3p
CA NA3 VCCA 30.9f
* switch current into ANT
VMS NA3 ANT 0

* trigger, 50 ohm source with 50 ps 10-90% edges
* ntrig triggers, the first crossing VDD/2 at tfirst
VTRIG TSRC 0 PULSE(0 {vdd} {tfirst-31.25p} 62.5p 62.5p {0.5n/ftrig_ghz-62.5p} {1n/ftrig_ghz} {ntrig})
RTRIG TSRC TRIG 50

* static pins through 1 kohm
VOFF OFFS 0 {offen*vdd}
ROFF OFFS OFF_EN 1k
VRNG RNGS 0 {rng*vdd}
RRNG RNGS RANGE 1k
VTD4 TD4S 0 {vdd*(floor(code/16)-2*floor(code/32))}
RTD4 TD4S TD4 1k
VTD3 TD3S 0 {vdd*(floor(code/8)-2*floor(code/16))}
RTD3 TD3S TD3 1k
VTD2 TD2S 0 {vdd*(floor(code/4)-2*floor(code/8))}
RTD2 TD2S TD2 1k
VTD1 TD1S 0 {vdd*(floor(code/2)-2*floor(code/4))}
RTD1 TD1S TD1 1k
VTD0 TD0S 0 {vdd*(code-2*floor(code/2))}
RTD0 TD0S TD0 1k

* bias current into the pin from the HBT supply
IBIAS VCCS IBIAS 100u

XDUT TRIG OFF_EN RANGE TD4 TD3 TD2 TD1 TD0 IBIAS ANT VCCA VCC VDD 0 botspark
