# A marginal channel: 65.5 cm, symbol error rate about 1e-2 at ideal thresholds
about    = "marginal channel near 1e-2 symbol error rate ends in the acquisition time-out"
symbols  = 2200000
seed     = 103
length_m = 0.655

[registers]
wait_cm = 1000

[[segment]]
pattern = "prbs7"

[expect]
state       = "FAIL"
flags_set   = ["acquire_timeout"]
flags_clear = ["trim_timeout"]
never       = "MISSION"
ser_min     = 3e-3
