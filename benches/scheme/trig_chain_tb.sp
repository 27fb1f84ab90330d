trig_chain_tb: edges, skew, duty, swing, droop, power and input load of trig_chain at 5.0 and 5.2 GHz

.param period_slow={1/5.0e9}
.param period_fast={1/5.2e9}
.param edge={50p/0.8}

* 5.0 GHz trigger
Vsupply_slow supply_slow 0 dc {vdd}
Lbond_slow supply_slow bond_slow 1n
Rbond_slow bond_slow vdd_slow 0.2
Vtrig_slow trig_source_slow 0 pulse(0 {vdd} 100p {edge} {edge} {period_slow/2-edge} {period_slow})
Rtrig_slow trig_source_slow trig_slow 50
Xchain_slow trig_slow tp_slow tn_slow vdd_slow 0 trig_chain

* level-shift gate and wire of the driver on each output
XMload_tp_slow 0 tp_slow 0 0 sg13_lv_nmos w=20u l=0.13u ng=4 ad=1.9p as=3.4p pd=11u ps=21u
XMload_tn_slow 0 tn_slow 0 0 sg13_lv_nmos w=20u l=0.13u ng=4 ad=1.9p as=3.4p pd=11u ps=21u
Cwire_tp_slow tp_slow 0 10f
Cwire_tn_slow tn_slow 0 10f

* 5.2 GHz trigger, 20 triggers for droop and ringing
Vsupply_fast supply_fast 0 dc {vdd}
Lbond_fast supply_fast bond_fast 1n
Rbond_fast bond_fast vdd_fast 0.2
Vtrig_fast trig_source_fast 0 pulse(0 {vdd} 100p {edge} {edge} {period_fast/2-edge} {period_fast})
Rtrig_fast trig_source_fast trig_fast 50
Xchain_fast trig_fast tp_fast tn_fast vdd_fast 0 trig_chain
XMload_tp_fast 0 tp_fast 0 0 sg13_lv_nmos w=20u l=0.13u ng=4 ad=1.9p as=3.4p pd=11u ps=21u
XMload_tn_fast 0 tn_fast 0 0 sg13_lv_nmos w=20u l=0.13u ng=4 ad=1.9p as=3.4p pd=11u ps=21u
Cwire_tp_fast tp_fast 0 10f
Cwire_tn_fast tn_fast 0 10f

.control
set num_threads=1
save supply_slow vdd_slow vdd_fast tp_slow tn_slow tp_fast tn_fast i(Vsupply_slow) i(Vtrig_slow)
save trig_slow trig_fast xchain_fast.trig_n xchain_fast.trig_buf xchain_fast.tp_1 xchain_fast.tp_2 xchain_fast.tp_3 xchain_fast.tn_1 xchain_fast.tn_2
tran 0.5p 4.0013n 0 0.5p

let vdd_nom = v(supply_slow)[0]
let low = 0.1 * vdd_nom
let mid = 0.5 * vdd_nom
let high = 0.9 * vdd_nom
let half_slow = 0.5 / 5.0e9
let half_fast = 0.5 / 5.2e9

* Every crossing is looked for within half a period of the TP crossing it
* belongs to, and is then checked to lie in that window. A wave that does not
* cross 10%, 50% or 90% there leaves the figure at 1e99, so it fails plainly
* rather than picking an edge of the next trigger.
let failed = 0
foreach rate slow fast
  let half = half_$rate

  * Measure late in the run. A stage with no margin left can lose its swing
  * slowly, a little more on every trigger, and still look fine at 2 ns.
  let settled = 3.3n

  * mid crossings of one settled trigger
  let tp_up = 1e99
  let tn_down = 1e99
  let tp_down = 1e99
  let tn_up = 1e99
  let tp_next = 1e99
  meas tran tp_up when v(tp_$rate)=$&mid rise=1 td=$&settled
  let from = tp_up - half
  meas tran tn_down when v(tn_$rate)=$&mid fall=1 td=$&from
  meas tran tp_down when v(tp_$rate)=$&mid fall=1 td=$&tp_up
  let from = tp_down - half
  meas tran tn_up when v(tn_$rate)=$&mid rise=1 td=$&from
  meas tran tp_next when v(tp_$rate)=$&mid rise=1 td=$&tp_down
  let tn_next = 1e99
  meas tran tn_next when v(tn_$rate)=$&mid fall=1 td=$&tn_up
  let ok_cross = (abs(tn_down - tp_up) lt half) & (abs(tn_up - tp_down) lt half) & (tp_next lt 1e98) & (tn_next lt 1e98)

  * 10% and 90% points of the four edges
  let t_from = tp_up - half
  let tp_r10 = 1e99
  let tp_r90 = 1e99
  meas tran tp_r10 when v(tp_$rate)=$&low rise=1 td=$&t_from
  meas tran tp_r90 when v(tp_$rate)=$&high rise=1 td=$&tp_up
  let tp_f90 = 1e99
  let tp_f10 = 1e99
  let t_from = tp_down - half
  meas tran tp_f90 when v(tp_$rate)=$&high fall=1 td=$&t_from
  meas tran tp_f10 when v(tp_$rate)=$&low fall=1 td=$&tp_down
  let tn_f90 = 1e99
  let tn_f10 = 1e99
  let t_from = tn_down - half
  meas tran tn_f90 when v(tn_$rate)=$&high fall=1 td=$&t_from
  meas tran tn_f10 when v(tn_$rate)=$&low fall=1 td=$&tn_down
  let tn_r10 = 1e99
  let tn_r90 = 1e99
  let t_from = tn_up - half
  meas tran tn_r10 when v(tn_$rate)=$&low rise=1 td=$&t_from
  meas tran tn_r90 when v(tn_$rate)=$&high rise=1 td=$&tn_up
  let ok_tp = (tp_r10 lt tp_up) & (tp_r90 lt tp_down) & (tp_f90 lt tp_down) & (tp_f10 lt tp_next)
  let ok_tn = (tn_f90 lt tn_down) & (tn_f10 lt tn_up) & (tn_r10 lt tn_up) & (tn_r90 lt tn_next)
  let ok = ok_cross & ok_tp & ok_tn

  * latency of the first trigger, TP starts low from the operating point
  let trig_first = 1e99
  let tp_first = 1e99
  meas tran trig_first when v(trig_$rate)=$&mid rise=1
  meas tran tp_first when v(tp_$rate)=$&mid rise=1
  let latency_ps = (tp_first - trig_first) * 1e12

  * swing over one settled trigger
  let tp_max = 1e99
  let tp_min = 1e99
  let tn_max = 1e99
  let tn_min = 1e99
  let swing_to = settled + 2 * half
  meas tran tp_max max v(tp_$rate) from=$&settled to=$&swing_to
  meas tran tp_min min v(tp_$rate) from=$&settled to=$&swing_to
  meas tran tn_max max v(tn_$rate) from=$&settled to=$&swing_to
  meas tran tn_min min v(tn_$rate) from=$&settled to=$&swing_to

  if ok
    let tp_rise_ps = (tp_r90 - tp_r10) * 1e12
    let tp_fall_ps = (tp_f10 - tp_f90) * 1e12
    let tn_rise_ps = (tn_r90 - tn_r10) * 1e12
    let tn_fall_ps = (tn_f10 - tn_f90) * 1e12
    let skew_rise_ps = (tp_up - tn_down) * 1e12
    let skew_fall_ps = (tp_down - tn_up) * 1e12
    let tp_duty_pct = (tp_down - tp_up) / (tp_next - tp_up) * 100
    let tn_duty_pct = (tn_up - tn_down) / (tn_next - tn_down) * 100
  else
    let tp_rise_ps = 1e99
    let tp_fall_ps = 1e99
    let tn_rise_ps = 1e99
    let tn_fall_ps = 1e99
    let skew_rise_ps = 1e99
    let skew_fall_ps = 1e99
    let tp_duty_pct = 1e99
    let tn_duty_pct = 1e99
    let failed = failed + 1
  end
  let edge_ps = max(tp_rise_ps, tp_fall_ps)
  let edge_ps = max(edge_ps, max(tn_rise_ps, tn_fall_ps))
  let skew_ps = max(abs(skew_rise_ps), abs(skew_fall_ps))
  let duty_error_pct = max(abs(tp_duty_pct - 50), abs(tn_duty_pct - 50))
  let swing_low_v = max(tp_min, tn_min)
  let swing_high_v = min(tp_max, tn_max)
  let overshoot_v = max(max(tp_max, tn_max) - vdd_nom, -min(tp_min, tn_min))

  echo "tp_rise_ps_$rate = $&tp_rise_ps"
  echo "tp_fall_ps_$rate = $&tp_fall_ps"
  echo "tn_rise_ps_$rate = $&tn_rise_ps"
  echo "tn_fall_ps_$rate = $&tn_fall_ps"
  echo "edge_ps_$rate = $&edge_ps"
  echo "skew_rise_ps_$rate = $&skew_rise_ps"
  echo "skew_fall_ps_$rate = $&skew_fall_ps"
  echo "skew_ps_$rate = $&skew_ps"
  echo "tp_duty_pct_$rate = $&tp_duty_pct"
  echo "tn_duty_pct_$rate = $&tn_duty_pct"
  echo "duty_error_pct_$rate = $&duty_error_pct"
  echo "swing_low_v_$rate = $&swing_low_v"
  echo "swing_high_v_$rate = $&swing_high_v"
  echo "overshoot_v_$rate = $&overshoot_v"
  echo "latency_ps_$rate = $&latency_ps"
end

* power over ten 5.0 GHz triggers
let isupply = 1e99
meas tran isupply avg i(Vsupply_slow) from=1.9n to=3.9n

* input charge on a settled rising edge, 90 ps from its start
let qtrig = 1e99
meas tran qtrig integ i(Vtrig_slow) from=2.1n to=2.19n

* droop and largest sg13_lv terminal voltage over the whole run
let vdd_slow_min = 1e99
let vdd_fast_min = 1e99
let vdd_slow_max = 1e99
let vdd_fast_max = 1e99
meas tran vdd_slow_min min v(vdd_slow) from=0 to=4.0n
meas tran vdd_fast_min min v(vdd_fast) from=0 to=4.0n
meas tran vdd_slow_max max v(vdd_slow) from=0 to=4.0n
meas tran vdd_fast_max max v(vdd_fast) from=0 to=4.0n

* Largest voltage between any two chain nodes at the same instant, rails included,
* which bounds every terminal pair of every sg13_lv device in the chain.
let node_top = v(vdd_fast)
let node_bottom = 0 * v(vdd_fast)
foreach node trig_fast tp_fast tn_fast xchain_fast.trig_n xchain_fast.trig_buf xchain_fast.tp_1 xchain_fast.tp_2 xchain_fast.tp_3 xchain_fast.tn_1 xchain_fast.tn_2
  let node_top = node_top + (v($node) - node_top) * (v($node) gt node_top)
  let node_bottom = node_bottom + (v($node) - node_bottom) * (v($node) lt node_bottom)
end
let vmax_lv = max(vecmax(node_top - node_bottom), vdd_slow_max)

let vdd_droop_mv = (vdd_nom - vdd_fast_min) * 1e3
let vdd_droop_5ghz_mv = (vdd_nom - vdd_slow_min) * 1e3
let power_mw = -isupply * vdd_nom * 1e3
let cin_ff = -qtrig / vdd_nom * 1e15
if (isupply gt 1e98) | (qtrig gt 1e98) | (vdd_fast_min gt 1e98) | (vdd_slow_min gt 1e98)
  let failed = failed + 1
end

echo "vdd_droop_mv = $&vdd_droop_mv"
echo "vdd_droop_5ghz_mv = $&vdd_droop_5ghz_mv"
echo "vmax_lv = $&vmax_lv"
echo "power_mw = $&power_mw"
echo "cin_ff = $&cin_ff"
echo "meas_failed = $&failed"
.endc

.end
