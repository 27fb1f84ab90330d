botspark rate bench: td of the last pulse at 1.0 and 5.2 GHz, A0 and B31 with OFF_EN high, switch current only

.param ftrig_ghz=5.2
.param tfirst=100p ntrig=4 code=0 rng=0 offen=1 powerup=0
.include benches/fixture.sp
.include cells/botspark.sp

.control
set num_threads=1
set wr_singlescale
set numdgt=12
save v(trig) i(vms)

* two triggers at 1.0 GHz, four at 5.2 GHz; the last one is measured
set codes = ( 0 0 31 31 )
set ranges = ( 0 0 1 1 )
set rates = ( 1.0 5.2 1.0 5.2 )
set counts = ( 2 4 2 4 )
set index = 0
foreach setting a0_1g a0_5g b31_1g b31_5g
  let index = $index + 1
  set index = "$&index"
  alterparam code = $codes[$index]
  alterparam rng = $ranges[$index]
  alterparam ftrig_ghz = $rates[$index]
  alterparam ntrig = $counts[$index]
  reset
  * tstop off the 0.1 ps grid, as in the pulse bench
  let stop = 10p * ceil((100p + $counts[$index] * 1n / $rates[$index] + 300p) / 10p) + 3.3p
  tran 0.2p $&stop 0 0.5p
  linearize v(trig) i(vms)
  set wr_vecnames
  wrdata rate_{$setting}.txt v(trig) i(vms)
end
.endc
.end
