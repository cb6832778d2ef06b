# ------------------------------------------------------------------------------
# netlist_library_unbuilt_aged.toml    Library with an aged corner not yet built
# ------------------------------------------------------------------------------

flavours = ["R"]
corners  = ["tt", "tt_aged"]
profile  = "profiles/test_eol.toml"

[corner.tt]
process = "tt"
vdd     = 0.7
temp    = 25
aged    = false

[corner.tt_aged]
process = "tt"
vdd     = 0.7
temp    = 25
aged    = true

# Left out of corners, so never built, but its supply still sets the tail limit.
[corner.ss_aged]
process = "ss"
vdd     = 0.63
temp    = 25
aged    = true

[library]
cells = ["INVx1"]
