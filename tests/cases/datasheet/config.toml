include = "limits.toml"

[[spec]]
name = "line_own"
figure = "line.change_pct"
max = 4
unit = "%"
about = "the line row with its own limit"
