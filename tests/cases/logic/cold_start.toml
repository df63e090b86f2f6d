# Cold start at the reset value of WAIT_CM, with the pad common mode still
# settling from discharged coupling capacitors at the worst time constant
about      = "cold start at the reset value of WAIT_CM"
symbols    = 2100000
seed       = 107
cm_offset  = 0.05

[[segment]]
pattern = "prbs7"

[expect]
state          = "MISSION"
flags_clear    = ["trim_timeout", "acquire_timeout", "reacquire_timeout", "rail", "lock_lost", "trim_rail"]
trim_after     = 1920000
trained_before = 2050000
settled_after  = 2050000
threshold_mv   = 10
