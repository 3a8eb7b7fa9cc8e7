# 5 % on every cell and net delay: late paths slower, early paths faster.
# write_sdc drops derates, so every timing step applies them again after it reads its SDC.
set_timing_derate -late 1.05
set_timing_derate -early 0.95
