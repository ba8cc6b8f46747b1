# CI time

`.ci/run` at commit 8cb9d86, on a clean clone with ../shared beside it and an empty HOME, pinned to 2 cores (taskset -c 0,1): 2062 s in all, set-up included
(`CI: ... s in all` as .ci/run printed it).
Machine: an 8-core Intel Xeon at 2.0 GHz, pinned to two of its cores; for its first quarter of an hour another 2-core run shared the machine.
Tables by `python3 -m plankstack.citime` from that run's build/ci_time; written here by `python3 -m plankstack.citime --write --commit 8cb9d86 --seconds 2062 --host "..."`.

CI time of this run (plankstack.citime, from build/ci_time)

| stage | views (make) s | tests s | stage s |
|---|---:|---:|---:|
| central | 632 | 381 | 1013 |
| sequential | 790 | 84 | 874 |
| more | 7 | 94 | 101 |
| all | 1429 | 559 | 1987 |

| test module | stage | tests | setup + call + teardown s |
|---|---|---:|---:|
| tests/test_sleepleak.py | central | 17 | 134.2 |
| tests/test_datasheet.py | central | 124 | 130.3 |
| tests/test_router.py | central | 10 | 119.9 |
| tests/test_new_cell.py | more | 12 | 86.8 |
| tests/test_funcsim.py | central | 152 | 64.1 |
| tests/test_nokit.py | central | 372 | 59.5 |
| tests/test_stale.py | central | 7 | 41.4 |
| tests/test_funcsim.py | sequential | 51 | 41.1 |
| tests/test_margin.py | sequential | 19 | 36.3 |
| tests/test_hd_build.py | central | 26 | 28.1 |
| tests/test_determinism.py | central | 35 | 27.4 |
| tests/test_bench.py | sequential | 14 | 27.2 |
| tests/test_bench.py | central | 73 | 24.3 |
| tests/test_pair.py | sequential | 49 | 23.4 |
| tests/test_models.py | central | 5 | 20.8 |
| tests/test_lvs.py | central | 79 | 17.2 |
| tests/test_drc.py | central | 38 | 12.8 |
| tests/test_block.py | central | 26 | 11.3 |
| tests/test_ci_order.py | central | 7 | 10.9 |
| tests/test_determinism.py | more | 4 | 9.8 |
| tests/test_keeper_cut.py | sequential | 3 | 8.4 |
| tests/test_kitrules.py | central | 32 | 8.1 |
| tests/test_hd_report.py | central | 22 | 7.6 |
| tests/test_determinism.py | sequential | 4 | 6.2 |
| tests/test_lef.py | central | 32 | 5.2 |
| tests/test_sta.py | central | 65 | 3.8 |
| tests/test_seqlib.py | sequential | 15 | 3.5 |
| tests/test_clock_path.py | central | 6 | 3.5 |
| tests/test_xor.py | central | 19 | 3.0 |
| tests/test_bisect.py | central | 3 | 2.6 |
| tests/test_liberty.py | central | 26 | 2.4 |
| tests/test_rtl.py | central | 23 | 1.7 |
| tests/test_lvs.py | sequential | 14 | 1.7 |
| tests/test_steps.py | central | 36 | 1.6 |
| tests/test_libchanges.py | central | 5 | 1.5 |
| tests/test_funcsim.py | more | 2 | 1.5 |
| tests/test_clock_path.py | sequential | 2 | 1.1 |
| tests/test_liberty.py | sequential | 8 | 0.8 |
| tests/test_signoff_spec.py | central | 33 | 0.8 |
| tests/test_steps.py | sequential | 6 | 0.7 |
| tests/test_specify.py | central | 15 | 0.7 |
| tests/test_sta.py | sequential | 2 | 0.6 |
| tests/test_block.py | sequential | 4 | 0.6 |
| tests/test_specify.py | sequential | 11 | 0.5 |
| tests/test_lef.py | more | 4 | 0.5 |
| tests/test_drc.py | more | 2 | 0.5 |
| tests/test_drc.py | sequential | 4 | 0.5 |
| tests/test_lef.py | sequential | 4 | 0.4 |
| tests/test_xor.py | more | 2 | 0.4 |
| tests/test_lvs.py | more | 12 | 0.4 |
| tests/test_scope_status.py | central | 9 | 0.4 |
| tests/test_xor.py | sequential | 2 | 0.3 |
| tests/test_plgen.py | central | 6 | 0.2 |
| tests/test_provenance.py | central | 3 | 0.1 |
| tests/test_liberty.py | more | 8 | 0.1 |
| tests/test_tolerance.py | central | 20 | 0.0 |
| tests/test_citime.py | central | 5 | 0.0 |

| flow (tool runs by run folder) | runs | tool s |
|---|---:|---:|
| characterisation | 15 | 829 |
| characterisation reference (accuracy test) | 15 | 668 |
| pair and margins | 42 | 599 |
| hd build | 11 | 376 |
| sleepleak | 15 | 278 |
| scratch trees (new cell, stale views) | 116 | 273 |
| function check | 44 | 234 |
| bench | 10 | 186 |
| datasheets' independent bench | 18 | 163 |
| kit cells (datasheets) | 9 | 149 |
| datasheets' leakage bench | 23 | 46 |
| block and STA | 9 | 42 |
| other (determinism_test) | 45 | 39 |
| DRC | 7 | 23 |
| other (route_case) | 6 | 20 |
| extraction | 31 | 15 |
| other (lvs_test) | 108 | 8 |
| other (lefcheck) | 7 | 7 |
| other (sta) | 22 | 1 |
| other (.gds.07chdtic) | 1 | 1 |
| LVS | 10 | 1 |
| other (bisect_test) | 2 | 0 |
