td DAC operating points: V1 above REF at codes 0, 15, 16 and 31 of both ranges

.param code=0 rng=0
VCC VCC 0 {vcc}
VDD VDD 0 {vdd}
IBIAS VCC IBIAS 100u
VTD4 TD4 0 {vdd*(floor(code/16)-2*floor(code/32))}
VTD3 TD3 0 {vdd*(floor(code/8)-2*floor(code/16))}
VTD2 TD2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VTD1 TD1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VTD0 TD0 0 {vdd*(code-2*floor(code/2))}
VRNG RANGE 0 {rng*vdd}
XDAC TD4 TD3 TD2 TD1 TD0 RANGE IBIAS NB V1 VCC VDD 0 td_dac
* base current of the two V1-side pair devices
IV1 V1 0 30u

.control
set num_threads=1
set ranges = ( 0 0 0 0 1 1 1 1 )
set codes = ( 0 15 16 31 0 15 16 31 )
set index = 0
foreach setting a0 a15 a16 a31 b0 b15 b16 b31
  let index = $index + 1
  set index = "$&index"
  alterparam rng = $ranges[$index]
  alterparam code = $codes[$index]
  reset
  op
  let v1_above_ref = v(v1) - v(xdac.ref)
  let v1_mv = 1000*v1_above_ref
  echo "v1_{$setting}_mv = $&v1_mv"
end
.endc
.end
