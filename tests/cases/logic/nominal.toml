# Training on the nominal channel: 25 cm at boost code 11, PRBS7 throughout
about   = "training on the nominal channel"
symbols = 400000
seed    = 101

[registers]
wait_cm = 1000

[[segment]]
pattern = "prbs7"

[expect]
state          = "MISSION"
flags_clear    = ["trim_timeout", "acquire_timeout", "reacquire_timeout", "rail", "lock_lost", "trim_rail"]
trained_before = 100000
settled_after  = 100000
threshold_mv   = 10
