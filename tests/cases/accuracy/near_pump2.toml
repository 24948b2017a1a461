# A sizing close to the signed one: slightly smaller flying units and wider NMOS switches
base = "../../../designs/pump2.toml"

[sizing.nmos_switch]
width = 5.0

[sizing.flying]
width = 24.0
length = 24.0
columns = 2
rows = 2
