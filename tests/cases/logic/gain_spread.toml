# Slicer gains spread by 3 % sigma: the alignment must place every data
# slicer on its own scale
about       = "slicer threshold gains spread by 3 % sigma"
symbols     = 400000
seed        = 110
step_spread = 0.03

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
