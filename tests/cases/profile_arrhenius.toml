# ------------------------------------------------------------------------------
# profile_arrhenius.toml    Test profile with an activation energy
# ------------------------------------------------------------------------------

name  = "arrhenius"
A_n   = 0.00935
A_p   = 0.0125
Ea    = 0.1
T_ref = 25

[[segment]]
years = 10.0
vdd   = 0.7
temp  = 100
duty  = 0.5
