td DAC operating points: V1 below VCC at codes 0, 15, 16 and 31 of both ranges

.param code=0 rng=0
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

* steering-pair bases as a lumped load: two bases at 0.1 mA and 50 fF
IBASE V1 VSS 200u
CBASE V1 VSS 50f

.control
set num_threads=1
set ranges = ( 0 0 0 0 1 1 1 1 )
set codes = ( 0 15 16 31 0 15 16 31 )

* drain, gate, source and bulk of every sg13_lv device in td_dac, in its device order;
* a device added to the cell must be added here, or mos_v will not see it
set dn = ( ibias xdac.nbp nb xdac.strt xdac.strt xdac.nrp xdac.bnd0 xdac.bnd1 xdac.bnd2 xdac.bnd3 xdac.bnd4
+ xdac.bnd5 xdac.bnd6 xdac.bnd7 xdac.bnd7 xdac.bnd8 xdac.bnd8 xdac.btd4 xdac.btd4 xdac.btd3 xdac.btd3 xdac.btd2
+ xdac.btd2 xdac.btd1 xdac.btd1 xdac.btd0 xdac.btd0 xdac.boa xdac.bob xdac.bob xdac.ntd4 xdac.ntd4 xdac.entd4
+ xdac.entd4 xdac.ntd3 xdac.ntd3 xdac.entd3 xdac.entd3 xdac.ntd2 xdac.ntd2 xdac.entd2 xdac.entd2 xdac.ntd1
+ xdac.ntd1 xdac.entd1 xdac.entd1 xdac.ntd0 xdac.ntd0 xdac.entd0 xdac.entd0 xdac.ena xdac.ena xdac.enb xdac.enb )
set gn = ( ibias ibias nb nb nb ibias vdd vdd vdd vdd vdd vdd vdd xdac.ena xdac.ena xdac.ena xdac.ena
+ xdac.entd4 xdac.entd4 xdac.entd3 xdac.entd3 xdac.entd2 xdac.entd2 xdac.entd1 xdac.entd1 xdac.entd0 xdac.entd0
+ vdd xdac.enb xdac.enb td4 td4 xdac.ntd4 xdac.ntd4 td3 td3 xdac.ntd3 xdac.ntd3 td2 td2 xdac.ntd2 xdac.ntd2 td1
+ td1 xdac.ntd1 xdac.ntd1 td0 td0 xdac.ntd0 xdac.ntd0 range range xdac.ena xdac.ena )
set sn = ( vss vss vss vdd vss vss vss vss vss vss vss vss vss vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd
+ vss vdd vss vss vdd vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss
+ vdd vss )
set bn = ( vss vss vss vdd vss vss vss vss vss vss vss vss vss vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd
+ vss vdd vss vss vdd vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss
+ vdd vss )

set mosmax = 0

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
  echo "v1_{$setting}_v = $&v(v1)"
  echo "drop_{$setting}_mv = $&drop"

  * the base current belongs to the switch, so it is taken out of the DAC's power
  let power = -1000*(v(vcc)*i(vcc) + v(vdd)*i(vdd)) - 1000*200u*v(vcc)
  echo "power_{$setting}_mw = $&power"

  let k = 0
  repeat 54
    let k = k + 1
    set k = "$&k"
    let vd = v($dn[$k])
    let vg = v($gn[$k])
    let vs = v($sn[$k])
    let vb = v($bn[$k])
    * largest of the six pairs, with max(a, b) = (a + b + |a - b|)/2
    let p1 = abs(vd - vs)
    let p2 = abs(vg - vs)
    let p3 = abs(vg - vd)
    let p4 = abs(vd - vb)
    let p5 = abs(vs - vb)
    let p6 = abs(vg - vb)
    let pa = (p1 + p2 + abs(p1 - p2))/2
    let pb = (p3 + p4 + abs(p3 - p4))/2
    let pc = (p5 + p6 + abs(p5 - p6))/2
    let pab = (pa + pb + abs(pa - pb))/2
    let pm = (pab + pc + abs(pab - pc))/2
    let newmax = (pm + $mosmax + abs(pm - $mosmax))/2
    set mosmax = "$&newmax"
  end
end

let lsb_a = ($drop_a31 - $drop_a0)/31
let lsb_b = ($drop_b31 - $drop_b0)/31
let msb_a = $drop_a16 - $drop_a15
let msb_b = $drop_b16 - $drop_b15
echo "lsb_a_mv = $&lsb_a"
echo "lsb_b_mv = $&lsb_b"
echo "msb_a_mv = $&msb_a"
echo "msb_b_mv = $&msb_b"
echo "mos_v = $mosmax"
.endc
.end
