botspark train bench: whole circuit from power-up, 64 triggers at 5 GHz from 3 ns, code B16, OFF_EN high

.param ftrig_ghz=5.0
.param tfirst=3n ntrig=64 code=16 rng=1 offen=1 powerup=1
* tstop is kept off the 0.1 ps grid: ngspice 45 stopped with 'timestep too small' exactly
* at a tstop that the 0.5 ps maximum step divides
.csparam tstop={tfirst + 64n/ftrig_ghz + 403.3p}
.include benches/fixture.sp
* the 16 ns train stops with 'timestep too small' at reltol=1e-3
.option reltol=1e-4
.include cells/botspark.sp

.control
set num_threads=1
set wr_singlescale
set numdgt=12
save v(trig) i(vma) i(vms) i(vccs) i(vccas) i(vdds) v(vccs) v(vccas) v(vdds)
tran 0.5p $&tstop 0 1p uic
let psupply = -(v(vccs)*i(vccs) + v(vccas)*i(vccas) + v(vdds)*i(vdds))
* onto a 0.5 ps grid, because the power-up breakpoints leave repeated time points
linearize v(trig) i(vma) i(vms) psupply
set wr_vecnames
wrdata train.txt v(trig) i(vma) i(vms) psupply
.endc
.end
