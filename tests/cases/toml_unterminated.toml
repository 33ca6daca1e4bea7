# ----------------------------------------------------------------------
# toml_unterminated.toml  Corner name without its closing quote
# ----------------------------------------------------------------------

kit = "ihp-sg13g2"

[[corner]]
name    = "tt
process = "tt"
temp    = 27
