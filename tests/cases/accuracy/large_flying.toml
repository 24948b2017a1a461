# The largest flying units the MIM generator draws
base = "../../../designs/pump2.toml"

[sizing.flying]
width = 30.0
length = 30.0
columns = 2
rows = 2
