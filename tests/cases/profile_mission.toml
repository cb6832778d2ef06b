# ------------------------------------------------------------------------------
# profile_mission.toml    Test mission profile of four segments
# ------------------------------------------------------------------------------

# Every value differs from the defaults, and one segment has no stress.
name     = "mission"
A_n      = 0.01
A_p      = 0.013
n        = 0.25
m        = 8
Ea       = 0.08
T_ref    = 25
mobility = 0.9

[[segment]]
years = 2.0
vdd   = 0.77
temp  = 85
duty  = 0.3

[[segment]]
years = 6.0
vdd   = 0.7
temp  = 60
duty  = 0.5

[[segment]]
years = 2.0
vdd   = 0.63
temp  = -10
duty  = 0.0

[[segment]]
years = 0.5
vdd   = 0.7
temp  = 25
duty  = 1.0
