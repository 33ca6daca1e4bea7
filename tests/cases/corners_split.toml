# ----------------------------------------------------------------------
# corners_split.toml  Corner whose resistors and capacitors part ways
# ----------------------------------------------------------------------

kind = "analog"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27

[[corner]]
name    = "ss_split"
process = "ss"
res     = "wcs"
cap     = "bcs"
vdd     = 3.0
temp    = -40
