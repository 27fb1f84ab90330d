botspark ring bench: far-field ringing with the OFF edge on and off, eight codes across both ranges, best code kept

.param ftrig_ghz=5.0
.param tfirst=60p ntrig=1 code=0 rng=0 offen=1 powerup=0
* tstop is kept off the 0.1 ps grid: ngspice 45 stopped with 'timestep too small' exactly
* at a tstop that the 0.5 ps maximum step divides
.csparam tstop=463.3p
.csparam tff0={tfirst + 100p} tffspan=360p
.include benches/fixture.sp
.include cells/botspark.sp

.control
set num_threads=1
set wr_singlescale
set numdgt=12
save v(trig) i(vms) v(na2) v(na3)

set ranges = ( 0 0 0 0 1 1 1 1 0 0 0 0 1 1 1 1 )
set codes = ( 0 10 20 31 0 10 20 31 0 10 20 31 0 10 20 31 )
set offs = ( 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 )
set index = 0
foreach setting a0_on a10_on a20_on a31_on b0_on b10_on b20_on b31_on a0_off a10_off a20_off a31_off b0_off b10_off b20_off b31_off
  let index = $index + 1
  set index = "$&index"
  alterparam rng = $ranges[$index]
  alterparam code = $codes[$index]
  alterparam offen = $offs[$index]
  reset
  tran 0.2p $&tstop 0 0.5p
  let vla = v(na2) - v(na3)
  * onto the 0.2 ps grid, because breakpoints can leave repeated time points
  linearize v(trig) i(vms) vla
  set wr_vecnames
  wrdata ring_{$setting}.txt v(trig) i(vms)
  unset wr_vecnames
  wrdata vla_{$setting}.txt vla
end

* far field, filtered in a circuit of its own: an s_xfer in the same circuit as the
* npn13G2 models stops ngspice 45 at the first time step. Only the response from
* tff0 is played in, because an idle s_xfer makes ngspice reject thousands of steps.
let shift = -tff0
set ffshift = "$&shift"
set ffstart = "$&tff0"
set ffspan = "$&tffspan"
foreach setting a0_on a10_on a20_on a31_on b0_on b10_on b20_on b31_on a0_off a10_off a20_off a31_off b0_off b10_off b20_off b31_off
  set recorded = vla_{$setting}.txt
  circbyline far field
  circbyline ala %vd([vin 0]) recorded
  circbyline .model recorded filesource (file="$recorded" amploffset=[0] amplscale=[1] timeoffset=$ffshift timescale=1 timerelative=false amplstep=false)
  circbyline rin vin 0 1
  circbyline aff %v(vin) %v(vff) bandpass
  circbyline .model bandpass s_xfer(num_coeff=[6.4516 0 0] den_coeff=[1 3.5921 8.4516 3.5921 1] int_ic=[0 0 0 0] denormalized_freq=5.4413e11)
  circbyline .end
  tran 0.2p $ffspan 0 0.5p
  linearize v(vff)
  let shifted = time + $ffstart
  setscale shifted
  let time = shifted
  setscale time
  set wr_vecnames
  wrdata ff_{$setting}.txt v(vff)
end
.endc
.end
