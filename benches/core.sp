botspark core bench: whole circuit with the drawn blocks, four triggers at ftrig_ghz, A0 with OFF_EN high and B31 with OFF_EN low

.param ftrig_ghz=5.2
.param tfirst=100p ntrig=4 code=0 rng=0 offen=1 powerup=0
* tstop is kept off the 0.1 ps grid, as in the pulse bench
.csparam tstop={10p*ceil((tfirst + 4n/ftrig_ghz + 400p)/10p) + 3.3p}
.include benches/fixture.sp
.include cells/botspark.sp
* signoff supplies only the drawn core's blocks here
.include cells/trig_chain.sp
.include cells/td_dac.sp
.include cells/coil_q10.sp
.include benches/stress.inc

.control
set num_threads=1
set wr_singlescale
set numdgt=12
set filetype=binary

* settings a0_on, b31_off
set codes = ( 0 31 )
set ranges = ( 0 1 )
set offs = ( 1 0 )
set index = 0
foreach setting a0_on b31_off
  let index = $index + 1
  set index = "$&index"
  alterparam code = $codes[$index]
  alterparam rng = $ranges[$index]
  alterparam offen = $offs[$index]
  reset
  * saved after the reset, which drops an earlier save command; the stress include's .save lines stay
  save v(trig) i(vma) i(vms)
  tran 0.2p $&tstop 0 0.5p
  write stress_{$setting}.raw

  * onto the 0.2 ps grid, because breakpoints can leave repeated time points
  linearize v(trig) i(vma) i(vms)
  set wr_vecnames
  wrdata core_{$setting}.txt v(trig) i(vma) i(vms)
  unset wr_vecnames
end
.endc
.end
