# A channel too lossy to train: 1 m, outer level about 49 mV with ISI beyond it
about    = "channel too lossy to train ends in the acquisition time-out"
symbols  = 2200000
seed     = 102
length_m = 1.0

[registers]
wait_cm = 1000

[[segment]]
pattern = "prbs7"

[expect]
state       = "FAIL"
flags_set   = ["acquire_timeout"]
flags_clear = ["trim_timeout"]
never       = "MISSION"
