trig_chain_tb: edges, skew, supply droop, power and input load of trig_chain

.param period=200p period_fast={1/5.2e9}
.param edge={50p/0.8}

* 5.0 GHz trigger
Vsupply supply 0 dc {vdd}
Lbond supply bond 1n
Rbond bond vdd_chip 0.2
Vtrig trig_source 0 pulse(0 {vdd} 100p {edge} {edge} {period/2-edge} {period})
Rtrig trig_source trig 50
Xchain trig tp tn vdd_chip 0 trig_chain

* next-stage gate and wire on each output
XMload_tp 0 tp 0 0 sg13_lv_nmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XMload_tn 0 tn 0 0 sg13_lv_nmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
Cwire_tp tp 0 10f
Cwire_tn tn 0 10f

* 5.2 GHz trigger, 20 triggers for droop and ringing
Vsupply_fast supply_fast 0 dc {vdd}
Lbond_fast supply_fast bond_fast 1n
Rbond_fast bond_fast vdd_fast 0.2
Vtrig_fast trig_fast_source 0 pulse(0 {vdd} 100p {edge} {edge} {period_fast/2-edge} {period_fast})
Rtrig_fast trig_fast_source trig_fast 50
Xchain_fast trig_fast tp_fast tn_fast vdd_fast 0 trig_chain
XMload_tp_fast 0 tp_fast 0 0 sg13_lv_nmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XMload_tn_fast 0 tn_fast 0 0 sg13_lv_nmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
Cwire_tp_fast tp_fast 0 10f
Cwire_tn_fast tn_fast 0 10f

.control
set num_threads=1
save supply tp tn vdd_chip vdd_fast i(Vsupply) i(Vtrig)
tran 0.5p 4.0n 0 0.5p

let vdd_nom = v(supply)[0]
let low = 0.1 * vdd_nom
let mid = 0.5 * vdd_nom
let high = 0.9 * vdd_nom

* A failed meas leaves its vector untouched, so every result starts at 1e99.
let tp_rise = 1e99
let tp_fall = 1e99
let tn_rise = 1e99
let tn_fall = 1e99
let tp_up = 1e99
let tp_down = 1e99
let tn_up = 1e99
let tn_down = 1e99
let isupply = 1e99
let qtrig = 1e99
let vdd_min = 1e99
let vdd_fast_min = 1e99
let early_max = 1e99
let early_min = 1e99
let late_max = 1e99
let late_min = 1e99

* crossings, first TP rise after the seventh trigger and its TN partner
meas tran tp_up when v(tp)=$&mid rise=1 td=1.3n
let from_tp_up = tp_up - 90p
meas tran tn_down when v(tn)=$&mid fall=1 td=$&from_tp_up
meas tran tp_down when v(tp)=$&mid fall=1 td=$&tp_up
let from_tp_down = tp_down - 90p
meas tran tn_up when v(tn)=$&mid rise=1 td=$&from_tp_down

* edges around those crossings
let from_tn_down = tn_down - 90p
let from_tn_up = tn_up - 90p
meas tran tp_rise trig v(tp) val=$&low rise=1 td=$&from_tp_up targ v(tp) val=$&high rise=1 td=$&from_tp_up
meas tran tp_fall trig v(tp) val=$&high fall=1 td=$&from_tp_down targ v(tp) val=$&low fall=1 td=$&from_tp_down
meas tran tn_rise trig v(tn) val=$&low rise=1 td=$&from_tn_up targ v(tn) val=$&high rise=1 td=$&from_tn_up
meas tran tn_fall trig v(tn) val=$&high fall=1 td=$&from_tn_down targ v(tn) val=$&low fall=1 td=$&from_tn_down

* power over triggers four to seven
meas tran isupply avg i(Vsupply) from=0.7n to=1.5n

* input charge on the seventh rising edge
meas tran qtrig integ i(Vtrig) from=1.3n to=1.4n

* droop over the whole run
meas tran vdd_min min v(vdd_chip) from=0 to=4.0n
meas tran vdd_fast_min min v(vdd_fast) from=0 to=4.0n

* ripple, 5.2 GHz triggers 6 to 10 against 16 to 20
meas tran early_max max v(vdd_fast) from=1.0615n to=2.0231n
meas tran early_min min v(vdd_fast) from=1.0615n to=2.0231n
meas tran late_max max v(vdd_fast) from=2.9846n to=3.9462n
meas tran late_min min v(vdd_fast) from=2.9846n to=3.9462n

let results = vector(16)
let results[0] = tp_rise
let results[1] = tp_fall
let results[2] = tn_rise
let results[3] = tn_fall
let results[4] = tp_up
let results[5] = tn_down
let results[6] = tp_down
let results[7] = tn_up
let results[8] = isupply
let results[9] = qtrig
let results[10] = vdd_min
let results[11] = vdd_fast_min
let results[12] = early_max
let results[13] = early_min
let results[14] = late_max
let results[15] = late_min
let failed = mean(results ge 1e98) * length(results)

let tp_rise_ps = tp_rise * 1e12
let tp_fall_ps = tp_fall * 1e12
let tn_rise_ps = tn_rise * 1e12
let tn_fall_ps = tn_fall * 1e12
let skew_rise_ps = (tp_up - tn_down) * 1e12
let skew_fall_ps = (tp_down - tn_up) * 1e12
let skew_ps = max(abs(skew_rise_ps), abs(skew_fall_ps))
let vdd_droop_mv = (vdd_nom - vdd_fast_min) * 1e3
let vdd_droop_5ghz_mv = (vdd_nom - vdd_min) * 1e3
let ripple_early_mv = (early_max - early_min) * 1e3
let ripple_late_mv = (late_max - late_min) * 1e3
let power_mw = -isupply * vdd_nom * 1e3
let cin_ff = -qtrig / vdd_nom * 1e15

echo "tp_rise_ps = $&tp_rise_ps"
echo "tp_fall_ps = $&tp_fall_ps"
echo "tn_rise_ps = $&tn_rise_ps"
echo "tn_fall_ps = $&tn_fall_ps"
echo "skew_rise_ps = $&skew_rise_ps"
echo "skew_fall_ps = $&skew_fall_ps"
echo "skew_ps = $&skew_ps"
echo "vdd_droop_mv = $&vdd_droop_mv"
echo "vdd_droop_5ghz_mv = $&vdd_droop_5ghz_mv"
echo "ripple_early_mv = $&ripple_early_mv"
echo "ripple_late_mv = $&ripple_late_mv"
echo "power_mw = $&power_mw"
echo "cin_ff = $&cin_ff"
echo "meas_failed = $&failed"
.endc

.end
