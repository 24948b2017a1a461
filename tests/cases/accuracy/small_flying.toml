# Small flying capacitors, so each stage droops further under load
base = "../../../designs/pump2.toml"

[sizing.flying]
width = 15.0
length = 15.0
columns = 2
rows = 2
