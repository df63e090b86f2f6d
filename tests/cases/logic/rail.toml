# Outer level scaled to 300 mV, beyond the error slicer's reach after trim
about    = "300 mV outer level raises the rail flag"
symbols  = 400000
seed     = 104
outer_mv = 300

[registers]
wait_cm = 1000

[[segment]]
pattern = "prbs7"

[expect]
flags_set   = ["rail"]
flags_clear = ["trim_timeout"]
