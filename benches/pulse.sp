botspark pulse bench: whole circuit, four triggers at ftrig_ghz, A0 and B31 with OFF_EN high, B31 with OFF_EN low

.param ftrig_ghz=5.2
.param tfirst=100p ntrig=4 code=0 rng=0 offen=1 powerup=0
* tstop is kept off the 0.1 ps grid: ngspice 45 stopped with 'timestep too small' exactly
* at a tstop that the 0.5 ps maximum step divides
.csparam tstop={10p*ceil((tfirst + 4n/ftrig_ghz + 400p)/10p) + 3.3p}
.csparam tff0={tfirst + 3n/ftrig_ghz + 100p} tffspan=400p
.include benches/fixture.sp
.include cells/botspark.sp
.include benches/stress.inc

.control
set num_threads=1
set wr_singlescale
set numdgt=12

set filetype=binary

* settings a0_on, b31_on, b31_off
set codes = ( 0 31 31 )
set ranges = ( 0 1 1 )
set offs = ( 1 1 0 )
set index = 0
foreach setting a0_on b31_on b31_off
  let index = $index + 1
  set index = "$&index"
  alterparam code = $codes[$index]
  alterparam rng = $ranges[$index]
  alterparam offen = $offs[$index]
  reset
  * the .save lines of the stress include outlive a reset, a save command does not
  save v(trig) i(vma) i(vms) v(na2) v(na3)
  tran 0.2p $&tstop 0 0.5p
  write stress_{$setting}.raw

  let vla = v(na2) - v(na3)
  * onto the 0.2 ps grid, because breakpoints can leave repeated time points
  linearize v(trig) i(vma) i(vms) vla
  set wr_vecnames
  wrdata pulse_{$setting}.txt v(trig) i(vma) i(vms) vla
  unset wr_vecnames
  wrdata vla_{$setting}.txt vla
end

* far field, filtered in a circuit of its own: an s_xfer in the same circuit as the
* npn13G2 models stops ngspice 45 at the first time step. Only the last trigger's
* response from tff0 is played in, because an idle s_xfer makes ngspice reject
* thousands of steps.
let shift = -tff0
set ffshift = "$&shift"
set ffstart = "$&tff0"
set ffspan = "$&tffspan"
foreach setting a0_on b31_on b31_off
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
