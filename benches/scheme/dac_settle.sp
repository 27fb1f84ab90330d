td DAC settling: power-up, then code changes A15 to A16, A16 to B31 and B31 to A0

* supplies ramp from zero over 1 ns, as in the whole-circuit power-up
VCC VCC 0 PWL(0 0 1n {vcc})
VDD VDD 0 PWL(0 0 1n {vdd})
VSS VSS 0 0
IBIAS VCC IBIAS 100u

* pins through 1 kohm with 50 ps edges: A15 from power-up, A16 at 5 ns, B31 at 8 ns, A0 at 11 ns
VRNG RNGS 0 PWL(0 0 8n 0 8.05n {vdd} 11n {vdd} 11.05n 0)
RRNG RNGS RANGE 1k
VTD4 TD4S 0 PWL(0 0 5n 0 5.05n {vdd} 11n {vdd} 11.05n 0)
RTD4 TD4S TD4 1k
VTD3 TD3S 0 PWL(0 0 1n {vdd} 5n {vdd} 5.05n 0 8n 0 8.05n {vdd} 11n {vdd} 11.05n 0)
RTD3 TD3S TD3 1k
VTD2 TD2S 0 PWL(0 0 1n {vdd} 5n {vdd} 5.05n 0 8n 0 8.05n {vdd} 11n {vdd} 11.05n 0)
RTD2 TD2S TD2 1k
VTD1 TD1S 0 PWL(0 0 1n {vdd} 5n {vdd} 5.05n 0 8n 0 8.05n {vdd} 11n {vdd} 11.05n 0)
RTD1 TD1S TD1 1k
VTD0 TD0S 0 PWL(0 0 1n {vdd} 5n {vdd} 5.05n 0 8n 0 8.05n {vdd} 11n {vdd} 11.05n 0)
RTD0 TD0S TD0 1k

XDAC TD4 TD3 TD2 TD1 TD0 RANGE IBIAS NB V1 VCC VDD VSS td_dac

* steering-pair bases as a lumped load, their current rising with the supply
IBASE V1 VSS PWL(0 0 1n 200u)
CBASE V1 VSS 50f

.control
set num_threads=1
save time v(v1) v(vcc) v(ibias) v(nb) v(range) v(td0) v(td1) v(td2) v(td3) v(td4)
+ v(vdd) v(vss) v(xdac.bnd0) v(xdac.bnd1) v(xdac.bnd2) v(xdac.bnd3) v(xdac.bnd4) v(xdac.bnd5) v(xdac.bnd6)
+ v(xdac.bnd7) v(xdac.bnd8) v(xdac.boa) v(xdac.bob) v(xdac.btd0) v(xdac.btd1) v(xdac.btd2) v(xdac.btd3)
+ v(xdac.btd4) v(xdac.ena) v(xdac.enb) v(xdac.entd0) v(xdac.entd1) v(xdac.entd2) v(xdac.entd3) v(xdac.entd4)
+ v(xdac.nbp) v(xdac.nrp) v(xdac.ntd0) v(xdac.ntd1) v(xdac.ntd2) v(xdac.ntd3) v(xdac.ntd4) v(xdac.strt)
tran 5p 14.0033n 0 10p

* settling: the last time in each window at which V1 is more than half an LSB (3.5 mV)
* away from its value at the end of the window
set starts = ( 0 5n 8n 11n )
set ends = ( 4.9n 7.9n 10.9n 13.9n )
set index = 0
foreach step powerup a15_a16 a16_b31 b31_a0
  let index = $index + 1
  set index = "$&index"
  let last = (time ge $ends[$index] - 20p) * (time le $ends[$index])
  let final = mean(v(v1)*last)/mean(last)
  let inside = (time ge $starts[$index]) * (time le $ends[$index])
  let off = inside * (abs(v(v1) - final) gt 3.5m)
  let settle = 1e9*(vecmax(off*time) - $starts[$index])
  echo "settle_{$step}_ns = $&settle"
end

* NB within 2 mV of its value at 4.9 ns
let last = (time ge 4.88n) * (time le 4.9n)
let nbfinal = mean(v(nb)*last)/mean(last)
let offnb = (time le 4.9n) * (abs(v(nb) - nbfinal) gt 2m)
let settlenb = 1e9*vecmax(offnb*time)
echo "settle_nb_ns = $&settlenb"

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
let k = 0
repeat 54
  let k = k + 1
  set k = "$&k"
  let vd = v($dn[$k])
  let vg = v($gn[$k])
  let vs = v($sn[$k])
  let vb = v($bn[$k])
  let pm = vecmax(abs(vd - vs))
  let pm = (pm + vecmax(abs(vg - vs)) + abs(pm - vecmax(abs(vg - vs))))/2
  let pm = (pm + vecmax(abs(vg - vd)) + abs(pm - vecmax(abs(vg - vd))))/2
  let pm = (pm + vecmax(abs(vd - vb)) + abs(pm - vecmax(abs(vd - vb))))/2
  let pm = (pm + vecmax(abs(vs - vb)) + abs(pm - vecmax(abs(vs - vb))))/2
  let pm = (pm + vecmax(abs(vg - vb)) + abs(pm - vecmax(abs(vg - vb))))/2
  let newmax = (pm + $mosmax + abs(pm - $mosmax))/2
  set mosmax = "$&newmax"
end
echo "mos_v = $mosmax"
.endc
.end
