# ----------------------------------------------------------------------
# toml_values.toml  Every kind of value the reader takes
# ----------------------------------------------------------------------

title   = "say \"hi\""   # trailing comment
count   = 30
scale   = -1.5e-3
on      = true
off     = false
names   = ["tt", "ss_cold"]
numbers = [0.4, -2, 3]
empty   = []
at      = {iload = ["100u", "10m"], vdd = 3.3}

[[bench]]
name = "dc"

[[bench]]
name = "loop"
