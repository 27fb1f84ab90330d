td DAC hold: V1 at the ON edge against a switching base-current load at 1.0 and 5.2 GHz

.param ftrig_ghz=5.2 code=16 rng=1
.param period={1n/ftrig_ghz}
VCC VCC 0 {vcc}
VDD VDD 0 {vdd}
VSS VSS 0 0
IBIAS VCC IBIAS 100u

* static pins through 1 kohm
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

XDAC TD4 TD3 TD2 TD1 TD0 RANGE IBIAS NB V1 VCC VDD VSS td_dac

* first-cut steering-pair bases as a lumped load, 50 fF and 0.1 mA each. The plateau
* pair's V1 side is off while the trigger is high, the impulse pair's for 10 ps at the ON
* edge; the ON edges fall at 0.2 ns plus whole periods
IPLAT V1 VSS PULSE(100u 0 0.2n 20p 20p {period/2-20p} {period})
IIMP V1 VSS PULSE(100u 0 0.2n 2p 2p 10p {period})
CBASE V1 VSS 50f

.control
set num_threads=1
save time v(v1)
set rates = ( 1.0 5.2 )
set stops = ( 8.2033n 4.0033n )
set index = 0
foreach rate 1g 5g
  let index = $index + 1
  set index = "$&index"
  alterparam ftrig_ghz = $rates[$index]
  reset
  tran 2p $stops[$index] 0 5p
  * the last ON edge before tstop
  let period = 1e-9/$rates[$index]
  let edges = floor((time[length(time)-1] - 0.2n)/period)
  let ton = 0.2n + edges*period
  let before = (time ge ton - 6p) * (time le ton - 1p)
  let v1on = mean(v(v1)*before)/mean(before)
  let late = time ge ton - period
  * peak to peak over the last period (V1 is positive, so the max can ignore the mask)
  let ripple = 1000*(vecmax(v(v1)*late) - vecmin(v(v1)*late + 10*(1 - late)))
  let v1onmv = 1000*(v(vcc)[0] - v1on)
  echo "drop_on_{$rate}_mv = $&v1onmv"
  echo "ripple_{$rate}_mv = $&ripple"
  set drop_$rate = "$&v1onmv"
end
let shift = $drop_1g - $drop_5g
echo "drop_on_shift_mv = $&shift"
.endc
.end
