botspark td bench on the candidate circuit: switch current at codes 0, 15, 16 and 31 of both ranges, one trigger each

.param ftrig_ghz=5.0
.param tfirst=60p ntrig=1 code=0 rng=0 offen=1 powerup=0
* tstop is kept off the 0.1 ps grid: ngspice 45 stopped with 'timestep too small' exactly
* at a tstop that the 0.5 ps maximum step divides
.csparam tstop=463.3p
.include benches/fixture.sp
.include cells/botspark.sp

.control
set num_threads=1
set wr_singlescale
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
  * onto the 0.2 ps grid, because breakpoints can leave repeated time points
  linearize v(trig) i(vms)
  set wr_vecnames
  wrdata td_{$setting}.txt v(trig) i(vms)
end
.endc
.end
