# CI time

`.ci/run` at commit 582debf, on a clean clone with ../shared beside it and an empty HOME, pinned to 2 cores (taskset -c 0,1): 2466 s in all, set-up included
(`CI: ... s in all` as .ci/run printed it).
Machine: an 8-core Intel Xeon at 2.0 GHz, pinned to two of its cores, nothing else running.
Tables by `python3 -m plankstack.citime` from that run's build/ci_time; written here by `python3 -m plankstack.citime --write --commit 582debf --seconds 2466 --host "..."`.

CI time of this run (plankstack.citime, from build/ci_time)

| stage | views (make) s | tests s | stage s |
|---|---:|---:|---:|
| central | 777 | 477 | 1254 |
| sequential | 905 | 106 | 1010 |
| more | 8 | 129 | 137 |
| all | 1690 | 711 | 2401 |

| test module | stage | tests | setup + call + teardown s |
|---|---|---:|---:|
| tests/test_sleepleak.py | central | 17 | 182.0 |
| tests/test_router.py | central | 10 | 158.3 |
| tests/test_datasheet.py | central | 124 | 138.5 |
| tests/test_new_cell.py | more | 12 | 121.5 |
| tests/test_funcsim.py | central | 152 | 72.7 |
| tests/test_nokit.py | central | 372 | 67.5 |
| tests/test_stale.py | central | 7 | 56.1 |
| tests/test_funcsim.py | sequential | 51 | 54.1 |
| tests/test_margin.py | sequential | 19 | 43.6 |
| tests/test_bench.py | central | 73 | 36.7 |
| tests/test_models.py | central | 5 | 35.4 |
| tests/test_bench.py | sequential | 14 | 32.4 |
| tests/test_pair.py | sequential | 49 | 31.9 |
| tests/test_hd_build.py | central | 26 | 28.4 |
| tests/test_determinism.py | central | 35 | 27.4 |
| tests/test_lvs.py | central | 79 | 22.2 |
| tests/test_ci_order.py | central | 7 | 21.5 |
| tests/test_hd_report.py | central | 22 | 16.5 |
| tests/test_drc.py | central | 38 | 13.7 |
| tests/test_determinism.py | more | 4 | 11.4 |
| tests/test_keeper_cut.py | sequential | 3 | 10.7 |
| tests/test_block.py | central | 26 | 8.9 |
| tests/test_kitrules.py | central | 32 | 8.6 |
| tests/test_determinism.py | sequential | 4 | 7.8 |
| tests/test_bisect.py | central | 3 | 6.2 |
| tests/test_lef.py | central | 32 | 6.2 |
| tests/test_sta.py | central | 65 | 6.1 |
| tests/test_clock_path.py | central | 6 | 4.9 |
| tests/test_liberty.py | central | 26 | 4.2 |
| tests/test_seqlib.py | sequential | 15 | 4.1 |
| tests/test_libchanges.py | central | 5 | 3.3 |
| tests/test_funcsim.py | more | 2 | 2.5 |
| tests/test_xor.py | central | 19 | 2.5 |
| tests/test_steps.py | central | 36 | 2.0 |
| tests/test_clock_path.py | sequential | 2 | 2.0 |
| tests/test_lvs.py | sequential | 14 | 1.9 |
| tests/test_rtl.py | central | 23 | 1.8 |
| tests/test_steps.py | sequential | 6 | 1.3 |
| tests/test_liberty.py | sequential | 8 | 1.2 |
| tests/test_specify.py | central | 15 | 1.1 |
| tests/test_lef.py | more | 4 | 1.0 |
| tests/test_sta.py | sequential | 2 | 1.0 |
| tests/test_block.py | sequential | 4 | 0.9 |
| tests/test_signoff_spec.py | central | 33 | 0.9 |
| tests/test_scope_status.py | central | 9 | 0.8 |
| tests/test_drc.py | more | 2 | 0.8 |
| tests/test_drc.py | sequential | 4 | 0.7 |
| tests/test_plgen.py | central | 6 | 0.7 |
| tests/test_xor.py | more | 2 | 0.7 |
| tests/test_specify.py | sequential | 11 | 0.7 |
| tests/test_lvs.py | more | 12 | 0.6 |
| tests/test_lef.py | sequential | 4 | 0.5 |
| tests/test_xor.py | sequential | 2 | 0.3 |
| tests/test_liberty.py | more | 8 | 0.1 |
| tests/test_provenance.py | central | 3 | 0.1 |
| tests/test_tolerance.py | central | 20 | 0.1 |
| tests/test_citime.py | central | 5 | 0.0 |

| flow (tool runs by run folder) | runs | tool s |
|---|---:|---:|
| characterisation | 15 | 931 |
| characterisation reference (accuracy test) | 15 | 825 |
| pair and margins | 42 | 689 |
| hd build | 11 | 428 |
| sleepleak | 15 | 375 |
| scratch trees (new cell, stale views) | 117 | 373 |
| function check | 44 | 280 |
| bench | 10 | 229 |
| kit cells (datasheets) | 9 | 181 |
| datasheets' independent bench | 18 | 170 |
| datasheets' leakage bench | 23 | 52 |
| other (route_case) | 6 | 43 |
| other (determinism_test) | 45 | 41 |
| block and STA | 9 | 31 |
| DRC | 7 | 20 |
| extraction | 31 | 17 |
| other (lvs_test) | 108 | 10 |
| other (lefcheck) | 7 | 8 |
| other (sta) | 22 | 2 |
| other (.gds.sgthbaxl) | 1 | 1 |
| LVS | 10 | 1 |
| other (bisect_test) | 2 | 0 |
