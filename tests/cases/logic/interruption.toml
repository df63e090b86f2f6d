# Live traffic after training with a 20 us gap in it
about   = "traffic that is not PRBS7 after training, with a short interruption"
symbols = 1000000
seed    = 105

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
amplitude = 0.0

[[segment]]
start   = 440000
pattern = "random"

[expect]
state          = "MISSION"
flags_clear    = ["trim_timeout", "acquire_timeout", "rail"]
trained_before = 120000
settled_after  = 800000
threshold_mv   = 10
