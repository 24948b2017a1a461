# Wide switches, whose gate and junction capacitance load the flying nodes
base = "../../../designs/pump2.toml"

[sizing.nmos_switch]
width = 8.0

[sizing.pmos_switch]
width = 15.0
fingers = 6
