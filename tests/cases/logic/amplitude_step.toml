# Live traffic after training that returns 40% smaller
about   = "traffic after training with a 40% amplitude step re-acquires without false lock"
symbols = 1000000
seed    = 106

[registers]
wait_cm = 1000

[[segment]]
pattern = "prbs7"

[[segment]]
start   = 120000
pattern = "random"

[[segment]]
start     = 400000
pattern   = "random"
amplitude = 0.6

[expect]
state          = "MISSION"
flags_set      = ["lock_lost"]
flags_clear    = ["trim_timeout", "acquire_timeout", "rail"]
trained_before = 120000
settled_after  = 800000
threshold_mv   = 10
