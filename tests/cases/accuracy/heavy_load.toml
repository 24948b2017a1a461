# Two and a half times the rated load current
base = "../../../designs/pump2.toml"

[request]
iload = 5e-6
