# ----------------------------------------------------------------------
# toml_duplicate.toml  Second corner that gives its temperature twice
# ----------------------------------------------------------------------

kit = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
temp    = 27

[[corner]]
name    = "ss_cold"
process = "ss"
temp    = -40
temp    = 85
