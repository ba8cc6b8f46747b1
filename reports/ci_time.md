# CI time

`.ci/run` at commit cf48666, on a clean clone with ../shared beside it and an empty HOME, pinned to 2 cores (taskset -c 0,1): 2303 s in all, set-up included
(`CI: ... s in all` as .ci/run printed it).
Machine: an 8-core Intel Xeon at 2.0 GHz, pinned to two of its cores while other runs used four more (the landed tree's CI on two, the next issue's report targets on the others).
Tables by `python3 -m plankstack.citime` from that run's build/ci_time; written here by `python3 -m plankstack.citime --write --commit cf48666 --seconds 2303 --host "..."`.

CI time of this run (plankstack.citime, from build/ci_time)

| stage | views (make) s | tests s | stage s |
|---|---:|---:|---:|
| central | 646 | 397 | 1043 |
| sequential | 952 | 93 | 1045 |
| more | 8 | 136 | 144 |
| all | 1606 | 626 | 2232 |

| test module | stage | tests | setup + call + teardown s |
|---|---|---:|---:|
| tests/test_datasheet.py | central | 121 | 159.2 |
| tests/test_new_cell.py | more | 12 | 128.6 |
| tests/test_sleepleak.py | central | 11 | 113.5 |
| tests/test_funcsim.py | central | 152 | 83.4 |
| tests/test_nokit.py | central | 372 | 75.2 |
| tests/test_stale.py | central | 7 | 65.8 |
| tests/test_funcsim.py | sequential | 51 | 47.6 |
| tests/test_hd_build.py | central | 26 | 44.2 |
| tests/test_bench.py | central | 72 | 42.3 |
| tests/test_bench.py | sequential | 14 | 34.4 |
| tests/test_margin.py | sequential | 11 | 33.7 |
| tests/test_determinism.py | central | 35 | 30.8 |
| tests/test_router.py | central | 6 | 23.6 |
| tests/test_models.py | central | 4 | 23.5 |
| tests/test_pair.py | sequential | 42 | 21.0 |
| tests/test_drc.py | central | 24 | 16.2 |
| tests/test_lvs.py | central | 66 | 15.8 |
| tests/test_ci_order.py | central | 7 | 15.1 |
| tests/test_kitrules.py | central | 32 | 12.0 |
| tests/test_determinism.py | more | 4 | 10.9 |
| tests/test_keeper_cut.py | sequential | 3 | 10.6 |
| tests/test_hd_report.py | central | 21 | 10.0 |
| tests/test_sta.py | central | 65 | 8.4 |
| tests/test_block.py | central | 26 | 7.7 |
| tests/test_determinism.py | sequential | 4 | 7.5 |
| tests/test_lef.py | central | 27 | 5.0 |
| tests/test_clock_path.py | central | 6 | 4.2 |
| tests/test_seqlib.py | sequential | 15 | 3.9 |
| tests/test_clock_path.py | sequential | 2 | 3.6 |
| tests/test_xor.py | central | 13 | 3.6 |
| tests/test_liberty.py | central | 25 | 3.1 |
| tests/test_funcsim.py | more | 2 | 2.5 |
| tests/test_libchanges.py | central | 5 | 2.4 |
| tests/test_specify.py | central | 15 | 2.1 |
| tests/test_rtl.py | central | 23 | 2.1 |
| tests/test_steps.py | central | 36 | 1.7 |
| tests/test_signoff_spec.py | central | 33 | 1.6 |
| tests/test_liberty.py | sequential | 8 | 1.2 |
| tests/test_steps.py | sequential | 6 | 1.1 |
| tests/test_lvs.py | more | 4 | 1.1 |
| tests/test_lef.py | more | 4 | 1.1 |
| tests/test_scope_status.py | central | 9 | 1.0 |
| tests/test_lvs.py | sequential | 10 | 0.9 |
| tests/test_sta.py | sequential | 2 | 0.9 |
| tests/test_plgen.py | central | 6 | 0.8 |
| tests/test_xor.py | more | 2 | 0.8 |
| tests/test_drc.py | sequential | 4 | 0.8 |
| tests/test_drc.py | more | 2 | 0.7 |
| tests/test_xor.py | sequential | 2 | 0.6 |
| tests/test_block.py | sequential | 4 | 0.6 |
| tests/test_specify.py | sequential | 11 | 0.6 |
| tests/test_lef.py | sequential | 4 | 0.5 |
| tests/test_bisect.py | central | 3 | 0.5 |
| tests/test_liberty.py | more | 8 | 0.1 |
| tests/test_tolerance.py | central | 20 | 0.1 |
| tests/test_citime.py | central | 5 | 0.0 |

| flow (tool runs by run folder) | runs | tool s |
|---|---:|---:|
| characterisation | 15 | 926 |
| pair and margins | 43 | 792 |
| characterisation reference (accuracy test) | 15 | 760 |
| hd build | 11 | 396 |
| scratch trees (new cell, stale views) | 111 | 335 |
| sleepleak | 16 | 281 |
| function check | 44 | 274 |
| datasheets' independent bench | 18 | 205 |
| bench | 10 | 178 |
| kit cells (datasheets) | 9 | 128 |
| other (determinism_test) | 45 | 42 |
| datasheets' leakage bench | 23 | 39 |
| block and STA | 9 | 33 |
| DRC | 7 | 25 |
| other (route_case) | 6 | 23 |
| extraction | 19 | 14 |
| other (lvs_test) | 78 | 10 |
| other (lefcheck) | 7 | 7 |
| other (sta) | 22 | 3 |
| other (.gds.3phtozc6) | 1 | 1 |
| LVS | 10 | 1 |
| other (bisect_test) | 2 | 0 |
