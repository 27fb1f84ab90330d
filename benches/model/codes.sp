td on transistors at codes 0, 15, 16 and 31 of both ranges, whole circuit, one trigger each

.param ftrig_ghz=5.0 tfirst=60p ntrig=1 code=0 rng=0 offen=1 powerup=0
.csparam tstop=463.3p
.include $ROOT/benches/fixture.sp
.include $ROOT/cells/botspark.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(trig) i(vms)
set ranges = ( 0 0 0 0 1 1 1 1 )
set codes = ( 0 15 16 31 0 15 16 31 )
set index = 0
foreach setting a0 a15 a16 a31 b0 b15 b16 b31
  let index = $index + 1
  set index = "$&index"
  alterparam rng = $ranges[$index]
  alterparam code = $codes[$index]
  reset
  tran 0.2p $&tstop 0 0.5p
  linearize v(trig) i(vms)
  wrdata code_{$setting}.txt v(trig) i(vms)
end
.endc
.end
