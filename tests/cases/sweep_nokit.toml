# ----------------------------------------------------------------------
# sweep_nokit.toml  Limits of a kit that the sweeps do not run
# ----------------------------------------------------------------------

kind = "analog"
kit  = "nokit"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27
