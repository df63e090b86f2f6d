# Levels spread by about 20 mV rms of ISI (boost code 14) and slicer gains
# by 4 % sigma. A data slicer that tracks the level medians on its own codes
# for its alignment ends 14 mV off its midpoint here.
about       = "levels spread by ISI, slicer threshold gains spread by 4 % sigma"
symbols     = 400000
seed        = 123
boost       = 14
step_spread = 0.04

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
