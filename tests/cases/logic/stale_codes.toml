# Codes at the worst slot timing: SETTLE is set so that every slot change
# comes in the cycle in which the code pipeline reads the error slicer of
# phase 180, which then waits a whole round for its next code. An eye limit
# of zero makes a single sample decided on a code before the change fail
# the inner-eye check and lose the lock on this clean channel.
about   = "worst slot timing of the code pipeline, no inner-eye count allowed"
symbols = 400000
seed    = 141

[registers]
wait_cm   = 1000
settle    = 1029
eye_limit = 0

[[segment]]
pattern = "prbs7"

[expect]
state          = "MISSION"
flags_clear    = ["trim_timeout", "acquire_timeout", "reacquire_timeout", "rail", "lock_lost", "trim_rail"]
trained_before = 100000
settled_after  = 100000
threshold_mv   = 10
