Switch current with the OFF edge disabled: the whole circuit at B31 with a bench current lifting V1 to the middle point, one trigger from the operating point

.param ftrig_ghz=5.0 tfirst=60p ntrig=1 code=31 rng=1 offen=0 powerup=0 iset=$MIDDLE_LIFT
* The release comes one latency after the falling trigger edge, so the record is longer than the
* td bench's at the slow corners; it is kept off the 0.1 ps grid, as there
.csparam tstop=663.3p
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/model/v1_top.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(trig) i(vms) v(xdut.v1)
tran 0.2p $&tstop 0 0.5p
linearize v(trig) i(vms) v(xdut.v1)
wrdata v1_on_only.txt v(trig) i(vms) v(xdut.v1)
.endc
.end
