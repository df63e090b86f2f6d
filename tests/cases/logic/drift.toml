# Short drift after training: levels down 10%, slicer offsets by 2 mV and
# DAC steps up 1% over 0.3 ms
about   = "short drift of levels, slicer offsets and DAC steps"
symbols = 600000
seed    = 108

[registers]
wait_cm = 1000

[[segment]]
pattern = "prbs7"

[drift]
level  = -0.10
offset = 0.002
step   = 0.01

[expect]
state          = "MISSION"
flags_clear    = ["trim_timeout", "acquire_timeout", "reacquire_timeout", "rail", "lock_lost", "trim_rail"]
trained_before = 100000
settled_after  = 100000
threshold_mv   = 10
