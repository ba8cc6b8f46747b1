# On-chip-variation derates for every STA run; compared with signoff.yaml by the tests.
set_timing_derate -late 1.05
set_timing_derate -early 0.95
