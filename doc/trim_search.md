# Trim search

The trim search picks the TD code for a td target at test. It knows nothing about the pulse itself. It asks the test environment to measure td at one code after another and keeps the code whose td came back nearest the target. The range (A or B) is chosen outside the search, so one search covers the 32 codes of whichever range the environment measures.

We scan all 32 codes instead of bisecting. On silicon td can fold over in code at some corners (the td_monotonic row of the sign-off results is negative at ss_hot), and a binary search that meets a fold ends up on the wrong side of it. A full scan costs 32 measurements and finds the nearest code whatever the shape of td.

## Operation

A one-cycle pulse on `start` latches `target_fs` and raises `busy` on the next clock edge. The search then asks for codes 0, 1, ... 31 in turn. For each code it raises `meas_req` for one cycle with the code on `meas_code`, and waits for the environment's one-cycle `meas_valid` with the measured td on `meas_fs`. After the answer for code 31, `busy` falls and `done` rises. `code` and `residual_fs` then hold the result until the next search ends, and `done` stays high until the next `start`.

The code kept is the one with the smallest |td - target|, and a tie keeps the lower code. `residual_fs` is td(code) - target_fs, so a positive residual means that the chosen code gives a longer td than asked for. For example, with the monotonic test table (range A) a target of 9,000 fs gives code 20, whose td is 8,983 fs, and a residual of -17 fs.

A `start` while `busy` is high is ignored, and so is a `meas_valid` outside a search. Reset is asynchronous and active low, and every output is 0 after it.

| Port | Direction | Width | Description |
|---|---|---|---|
| `clk` | in | 1 | clock |
| `rst_n` | in | 1 | asynchronous reset, active low |
| `start` | in | 1 | one-cycle pulse starts a search, ignored while busy |
| `target_fs` | in | 16 | td target in fs, unsigned, latched at start |
| `meas_req` | out | 1 | one-cycle pulse: the environment must measure td at `meas_code` |
| `meas_code` | out | 5 | code to measure |
| `meas_valid` | in | 1 | one-cycle pulse with `meas_fs`, any number of cycles after `meas_req` |
| `meas_fs` | in | 16 | td measured at `meas_code` in fs, unsigned |
| `busy` | out | 1 | high during a search |
| `done` | out | 1 | high from the end of a search until the next start |
| `code` | out | 5 | chosen code |
| `residual_fs` | out | 17, signed | td(code) - target_fs in fs |

## Timing

If `meas_valid` rises L cycles after `meas_req` (L of 1 or more), each code takes L + 1 cycles. A search then takes 32 (L + 1) cycles from the clock edge that samples `start` to the edge that sets `done`. With L = 2 that is 96 cycles, or 0.96 us at the 10 ns test clock of the flow below.

## Benches

Both benches run in Icarus Verilog 13 (`iverilog -g2012`). `python3 -m botspark.logic` (the `logic` bench) compiles and runs them in `$SIGNOFF_DIR` (or `build/logic`): the reset test, then the search testbench with the table environment on each file of `tests/cases/trim` and with the model environment on each corner's model parameters in `tests/cases/model`. It prints a line per bench run and then `failures = N` summed over all runs and `targets = N`. It exits non-zero when a compile or a run fails or a bench prints no `failures` line.

| Bench | Checks |
|---|---|
| `benches/logic/trim_search_tb.sv` | For each range, first sweeps all 32 codes through the environment to build a reference table. Then it runs targets from 7.0 to 10.0 ps (range A) and 10.0 to 13.0 ps (range B) in 50 fs steps, 200 fs beyond each end of what the table spans, every code's own td, the midpoints between neighbouring codes and one search with a second start while busy. Each search must end with the nearest code (a tie within 1 fs accepts either), `residual_fs` = td(code) - target, exactly 32 requests for codes 0 to 31 in order, `meas_req` never high for two cycles, `done` low while `busy`, and `done` held afterwards. |
| `benches/logic/reset_tb.sv` | Drives unknown and random inputs before and during reset, then checks that no output is x or z during reset, for eight idle cycles after it (with the data inputs still unknown) and through one whole search with random answers. |

The environment is a module with the ports `clk, rst_n, range_sel, req, code, valid, td_fs`. The testbench instantiates the module named by the define `TD_ENV` (default `td_table_env`), and the environment reads its data file from the plusarg `+env_file=PATH`. `td_table_env` answers from a table after a random latency of 2 to 5 cycles. Its file has one row per code (code, range A td, range B td, all in fs), and lines starting with `#` are comments. `model_env` (`benches/logic/model_env.sv`) has the same ports and reads the model's parameters from the same file (`+params`). It fires one trigger on the real-number model at the asked code and measures td on the model's switch current as the transistor benches do, once per code, since the model is deterministic (doc/model.md). `python3 -m botspark.logic --env model --params FILE...` runs it alone. The testbench also counts the targets where the search missed the nearest code (`misses`) and the largest |residual| over the targets inside each range's span (`residual_max_fs`), which the `trim` bench prints at every corner.

The test tables are in `tests/cases/trim/`. `monotonic.txt` rises in uneven steps over both ranges. In `folded.txt`, range A falls by 162 fs from code 15 to 16, and range B rises to code 24 and then folds back down, so code 31 of range B gives a shorter td than code 13. Both give targets whose nearest code is 31.

| Run | Targets | Failures |
|---|---|---|
| reset_tb | | 0 |
| trim_search_tb, `folded.txt` | 254 | 0 |
| trim_search_tb, `monotonic.txt` | 254 | 0 |

`tests/faults/trim_last_code_skipped.patch` plants an off-by-one in the end-of-scan comparison, so the scan stops after code 30. Applied to a copy of the tree, it gives 521 failures over the 508 targets: every search makes 31 requests, and the targets nearest code 31 get the wrong code (5 in `monotonic.txt`, 8 in `folded.txt`).

`tests/test_logic.py` tests the parsing of the bench output and runs the real benches, and `tests/test_flow.py` tests the parsing of the flow's reports.

## Flow

`python3 -m botspark.flow` takes `rtl/trim_search.sv` through the stock OpenROAD-flow-scripts in `$FLOW_HOME` for ihp-sg13g2, from synthesis (yosys with `read_slang`) to the routed and filled design. It works in `$SIGNOFF_DIR/flow` (or `build/flow`), which it empties first, and writes nothing in `$FLOW_HOME` or `flow/`. The design's settings are in `flow/trim_search/`.

| Setting | Value |
|---|---|
| Clock | 10 ns, uncertainty 0.2 ns setup and 0.05 ns hold |
| Derate | 0.95 early, 1.05 late, cells and nets |
| Ports | driven by sg13g2_buf_4, 10 fF load, input delay 0.5 to 2.0 ns, output delay 0 to 2.0 ns |
| Corners | slow (1.08 V, 125 C) and fast (1.32 V, -40 C), repaired together, with 0.1 ns setup and hold margin |
| Floorplan | 200 um x 200 um die, 140 um x 140 um core, placement density 0.6 |
| Clock tree | at most 8 sinks per cluster, buffers every 100 um |
| Tracks | 0.48 um in x and 0.42 um in y on Metal1 to Metal5, global routing layer adjustment 0.3 |
| Fill | sg13g2_fill_1 and sg13g2_fill_2 only |

The port delays count from the register nearest the mean clock arrival (`at_mean_arrival` from signoff's `sdc.tcl`), so they follow the clock tree once it is built. The flow's own timing repair after CTS is therefore switched off (`SKIP_CTS_REPAIR_TIMING`), and `post_cts.tcl` reads the SDC again and repairs timing there.

The script takes the route violations from the route step's metrics (DRC violations plus nets with antenna violations). It then times the final database in one openroad session per corner, each with only that corner's Liberty loaded, the SDC above and the flow's extracted parasitics. Note that the kit's flow has one set of RC rules, so both corners use nominal RC.

The run of `python3 -m botspark.flow` for this version took 4.8 minutes of wall time with `NUM_CORES=2` (350 s of CPU time).

| Figure | Slow | Fast | Worst |
|---|---|---|---|
| setup_slack_ns | 2.694 | 5.640 | 2.694 |
| hold_slack_ns | 0.329 | 0.109 | 0.109 |
| violations | | | 0 |

The design has 726 cells (68 flip-flops), 9,130 um² of cell area and 48% utilisation. The worst setup path runs from `meas_fs` through the subtractor and the comparison into `code`.
