# ----------------------------------------------------------------------
# toml_garbled.toml  Corner with a line that is no key and value
# ----------------------------------------------------------------------

kit = "ihp-sg13g2"

[[corner]]
name    = "tt"
process   tt
temp    = 27
