include = "tests/cases/datasheet/lna/limits.toml"

[[cell]]
name = "lna"
ports = "VDD VSS EN RFIN RFOUT"
parasitics = "rc"
