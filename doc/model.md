# Real-number model

model/botspark_model.sv is botspark as a user's system simulation sees it. It takes the pins TRIG, RANGE, TD[4:0] and OFF_EN and gives the switch current, the antenna current and the far field as `real` outputs. It is one SystemVerilog module, and it runs in Icarus Verilog.

## Equations

A rising TRIG turns the switch current on one trigger latency later, and an OFF step takes it down to the plateau td later. A falling TRIG releases it one release latency later. With τ the time since the ON edge's 50% point,

    i_switch(t) = i_base + g(t − t_release) · [ i_on · s_on(τ) − OFF_EN · (i_on − i_plateau) · s_off(τ − td) ]

s_on, s_off and g are the edge shapes measured on transistors. s_on and s_off rise from 0 to 1 and g falls from 1 to 0, each with its own overshoot and ringing. td comes from the code in two steps: V1 = V1(RANGE, TD) from the DAC table, then td = td(V1) by straight lines between the curve's points.

The switch current drives the fixture's near-field loop, which we write as a second-order low-pass with f0 = 103 GHz and Q = 5:

    i_A'' = ω0² (i_switch − i_A) − (ω0 / Q) i_A'

The voltage across the loop inductance, v_L = L_A · i_A', goes through the fixture's far-field band-pass D(s) v_far = (B s)² v_L, with D(s) = (s² + ω²)² + √2 B s (s² + ω²) + (B s)². The model solves these six states with a classic Runge-Kutta step of 0.1 ps. Between pulses the loop and the band-pass rest, and the model then waits for the next TRIG edge, which saves time in long records.

## Parameters at a corner

python3 -m botspark.model (the `model` bench) makes the parameters at the corner from block runs of its own, through the corner's header and netlist, so the drawn blocks are their extracted netlists. The runs are in benches/model:

| Deck | What it runs | Gives |
|---|---|---|
| v1_codes.sp | whole circuit at rest, RANGE and TD stepped through all 64 settings in one transient, each held 2 ns plus 1 ns for each pin that changes | V1 at every code, checked to settle within 0.5 mV |
| v1_on_only.sp | whole circuit at B31 with a bench current lifting V1 to the middle of its span, OFF_EN low, one trigger | i_on, the ON edge, the release and both latencies, and whether there is a pulse to model at all |
| v1_points.sp | the same at 8 V1 points across every code's V1, OFF_EN high, one trigger each; the middle point takes the current of the run above | td at the V1 points, i_plateau and the OFF step (the middle point less the run above) |
| codes.sp | whole circuit at codes 0, 15, 16 and 31 of both ranges, one trigger each | td on transistors for the agreement |

The V1 points keep the DAC's own output node, so V1 sees the same hold as in the whole circuit. The bench current moves its level only. Each point sets its current from the V1 per current seen so far, and the curve uses the V1 that each run reached.

The edges overlap: at tt the ON edge is still rising when the OFF step begins. The td measured on the model's pulse is then not the delay between its tables. So we fit the curve's delays. The model runs at each V1 point, and each delay moves along the secant of its last two rounds until the model's td matches the V1-point runs within 0.01 ps (at most six rounds, and the best delay of each point is kept). The bench prints the fit's remaining miss.

Where the transistors' td jumps onto later ringing (at ff_hot, the upper V1 points), the model keeps the jump between two points as a straight line, so the codes between them get a td that no transistor gives.

## Figures

The bench runs the model once per code at 5 GHz and measures td with the transistor benches' own code (botspark/figures.py and botspark/measure.py). It prints:

| Figure | Meaning |
|---|---|
| td_a0_ps … td_b31_ps | td at every code |
| a_lo_ps, a_hi_ps, b_lo_ps, b_hi_ps | least and largest td of each range |
| step_max_ps, step_min_ps | largest and smallest of the 62 steps |
| td_err_ps | largest difference to the transistors over the eight codes of the td rows |
| bw10_ghz | least 10-dB bandwidth of the far field over all 64 codes |
| comb_1g_peak_dbv, comb_5g_peak_dbv and their frequencies | largest comb line of a train at 1 and 5 GHz |
| rise_ps, ipeak_ma, fwhm_ps, ringing_db | the transistor benches' figures on the model's pulse at A16 |

The comb lines come from the single pulse's spectrum V(f). A train at rate f_T has lines of amplitude 2 f_T |V(k f_T)|, and the bench writes them to comb_1g.csv and comb_5g.csv in its run folder. The 10-dB bandwidth is the band around the spectrum's peak where the power stays within 10 dB of it.

## The trim search on the model

The `trim` bench makes the same parameters at its corner (without the transistor codes) and runs rtl/trim_search.sv in benches/logic/trim_search_tb.sv with benches/logic/model_env.sv as the test environment. The environment fires one trigger at the asked code and measures td on the model's switch current as the benches do. The model is deterministic, so each code is measured once. It prints trim.misses and trim.residual_ps, the largest residual over targets across each range's span (7.0 to 10.0 ps and 10.0 to 13.0 ps, in 50 fs steps).

The `logic` bench runs the same testbench once, on the parameter files in tests/cases/model, together with the reset test and the table environments of tests/cases/trim. Those parameter files are generated by `make model-cases` and say so in their first line. There are three of them (tt, ff_cold and ff_hot), because at ss_hot and ss_cold the whole circuit gives no pulse and the model bench stops there.
