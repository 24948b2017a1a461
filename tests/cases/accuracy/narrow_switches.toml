# Narrow switches, whose on-resistance limits the charge transfer
base = "../../../designs/pump2.toml"

[sizing.nmos_switch]
width = 2.0

[sizing.pmos_switch]
width = 8.0
fingers = 2
