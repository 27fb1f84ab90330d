td DAC MSB transition: V1 at codes 15 and 16 of both ranges, for the mismatch samples

.param code=0 rng=0
VCC VCC 0 {vcc}
VDD VDD 0 {vdd}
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

XDAC TD4 TD3 TD2 TD1 TD0 RANGE IBIAS NB V1 VCC VDD 0 td_dac

* steering-pair bases as a lumped load: two bases at 0.1 mA and 50 fF
IBASE V1 0 200u
CBASE V1 0 50f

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
  let drop = 1000*(v(vcc) - v(v1))
  set drop_$setting = "$&drop"
end

* the MSB step against the mean LSB of its own range
let lsb_a = ($drop_a31 - $drop_a0)/31
let lsb_b = ($drop_b31 - $drop_b0)/31
let msb_a = $drop_a16 - $drop_a15
let msb_b = $drop_b16 - $drop_b15
let msb_a_lsb = msb_a/lsb_a
let msb_b_lsb = msb_b/lsb_b
echo "lsb_a_mv = $&lsb_a"
echo "lsb_b_mv = $&lsb_b"
echo "msb_a_mv = $&msb_a"
echo "msb_b_mv = $&msb_b"
echo "msb_a_lsb = $&msb_a_lsb"
echo "msb_b_lsb = $&msb_b_lsb"
.endc
.end
