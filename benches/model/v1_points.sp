Switch current against V1: the whole circuit at B31 with a bench current lifting V1, one trigger each from the operating point

.param ftrig_ghz=5.0 tfirst=60p ntrig=1 code=31 rng=1 offen=1 powerup=0 iset=0
* kept off the 0.1 ps grid, as in the td bench
.csparam tstop=463.3p
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/model/v1_top.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(trig) i(vms) v(xdut.v1)

* B31 gives the lowest V1, and each point adds the current that the V1 per current of
* the points so far calls for; the record keeps the V1 that was reached. The middle point
* takes the current of the run with the OFF edge disabled, so that the two differ only
* by the OFF edge.
set count = 0
set first = 0
set ratio = 430
foreach target $POINTS
  if $count = 0
    set current = 0
  else
    let lift = ($target - $first) / $ratio
    set current = "$&lift"
  end
  if $count = $MIDDLE_INDEX
    set current = $MIDDLE_LIFT
  end
  alterparam iset = $current
  alterparam offen = 1
  reset
  tran 0.2p $&tstop 0 0.5p
  let reached = v(xdut.v1)[0]
  if $count = 0
    set first = "$&reached"
  else
    let slope = (reached - $first) / $current
    set ratio = "$&slope"
  end
  linearize v(trig) i(vms) v(xdut.v1)
  wrdata v1_point_{$count}.txt v(trig) i(vms) v(xdut.v1)
  let next = $count + 1
  set count = "$&next"
end

.endc
.end
